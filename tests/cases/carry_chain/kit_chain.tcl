# Kit ripple arrivals in OpenSTA
read_liberty $liberty
read_verilog $netlist
link_design kit_chain
set_cmd_units -time ps -capacitance fF

# launch carry 0 through the driver, from an input edge like the bench's ramp
create_clock -name virtual -period 10000
set_input_delay 0 -clock virtual [get_ports kit_launch]
set_input_transition $transition [get_ports kit_launch]
report_units

# report both launches through bit 6; the driver inverts, so a falling input launches a rising carry 0
puts "launch: rise"
report_checks -unconstrained -fall_from [get_ports kit_launch] -through [get_pins xkit_bit6/A1] -fields {input_pins} -digits 2
puts "launch: fall"
report_checks -unconstrained -rise_from [get_ports kit_launch] -through [get_pins xkit_bit6/A1] -fields {input_pins} -digits 2

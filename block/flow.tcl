# dp12t block place and route
#
# Run from the project's root: openroad -exit -no_init block/flow.tcl
# BLOCK_OUT, BLOCK_LEF and BLOCK_LIB override the output folder, the folder
# of the cell LEFs and the Liberty file, and PYTHON the interpreter that
# checks the Liberty file. BLOCK_VERILOG and BLOCK_TOP name another netlist
# and its top module, whose outputs are named after it, and BLOCK_FLOORPLAN
# a Tcl file that makes the floorplan and its tracks, and may place pins, in
# place of the block's own. BLOCK_ANTENNA_ROUNDS bounds the rounds of antenna
# repair (default 3).

source [file join [file dirname [info script]] checks.tcl]

proc step {text} {
  puts "block: $text"
}

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

set out [setting BLOCK_OUT build/block]
set lef_dir [setting BLOCK_LEF build/lef]
set liberty [setting BLOCK_LIB lib/dp12t_tt_1p20V_25C.lib]
set python [setting PYTHON build/venv/bin/python]
set netlist [setting BLOCK_VERILOG block/dp12t_block.v]
set top [setting BLOCK_TOP dp12t_block]
set floorplan [setting BLOCK_FLOORPLAN ""]
set tap TAP
set fillers {FILL1 FILL2}
set diode ANTENNA
# rounds of antenna repair and detailed routing after the first detailed route
set antenna_rounds [setting BLOCK_ANTENNA_ROUNDS 3]
set threads 2
set start [clock seconds]

# start from an empty output folder
file delete -force $out/$top.odb $out/$top.def $out/$top.v $out/${top}_drc.rpt $out/${top}_antenna.rpt \
  $out/${top}_antenna_repaired.rpt

# check the Liberty file before anything reads it
if {[auto_execok $python] eq ""} {
  error "block: PYTHON names no interpreter: $python"
}
if {![file isfile $liberty]} {
  error "block: BLOCK_LIB names no file: $liberty"
}
if {![file isfile $netlist]} {
  error "block: BLOCK_VERILOG names no file: $netlist"
}
if {![regexp {^[1-9][0-9]?$} $antenna_rounds]} {
  error "block: BLOCK_ANTENNA_ROUNDS is \"$antenna_rounds\", not a whole number from 1 to 99"
}
if {$floorplan ne "" && ![file isfile $floorplan]} {
  error "block: BLOCK_FLOORPLAN names no file: $floorplan"
}
step "checking $liberty"
require_good_liberty $python $liberty
file mkdir $out

# technology, library and netlist
step "reading the kit's technology LEF, $lef_dir and $liberty"
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $lef_dir/dp12t_site.lef
foreach lef [lsort [glob -directory $lef_dir *.lef]] {
  if {[file tail $lef] ne "dp12t_site.lef"} {
    read_lef $lef
  }
}
read_liberty $liberty
read_verilog $netlist
link_design $top

# Require a Liberty cell for every instance and for the taps, fillers and
# diode, because link_design only warns of a LEF master without one.
set masters [list $tap {*}$fillers $diode]
foreach inst [[loaded_block] getInsts] {
  lappend masters [[$inst getMaster] getName]
}
require_liberty_cells $liberty $masters

# check the repair's diode and the antenna areas of the cells
require_diode $diode $lef_dir
require_antenna_areas

# floorplan on the 12-track site
step "floorplan"
if {$floorplan eq ""} {
  initialize_floorplan -site dp12t_site -utilization 60 -aspect_ratio 1.0 -core_space {5.04 5.04 2.40 2.40}
  source $lef_dir/dp12t_tracks.tcl
} else {
  source $floorplan
}

# taps every 17 um and at both row ends
step "taps"
tapcell -distance 17 -tapcell_master $tap -endcap_master $tap

# Metal1 follow-pins on the rails, TopMetal1 straps above the signal layers
step "power grid"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {TopMetal1}
add_pdn_stripe -grid core -layer Metal1 -width 0.60 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 1.80 -pitch 20.0 -offset 5.0
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# placement
step "placement"
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement
detailed_placement
optimize_mirroring
check_placement -verbose

require_placed

# routing on Metal2 to Metal5
step "global route"
set_routing_layers -signal Metal2-Metal5
global_route -verbose

# detailed routing that fails on any violation it leaves, and returns their count
proc route {report} {
  detailed_route -output_drc $report -verbose 1
  set violations [detailed_route_num_drvs]
  require_no_violations $violations $report
  return $violations
}

step "detailed route on $threads threads"
set_thread_count $threads
set violations [route $out/${top}_drc.rpt]

# Antenna repair: diodes where check_antennas finds a violating net, then
# detailed routing again, until no net violates or the rounds run out. The
# first check's report stays; each later check writes the second report.
set antenna_report $out/${top}_antenna.rpt
set nets [require_antenna_count [check_antennas -report_file $antenna_report]]
step "antenna check: $nets violating nets, listed in $antenna_report"
set round 0
while {$nets > 0} {
  if {$round == $antenna_rounds} {
    error "block: $nets nets still violate the antenna rules after $antenna_rounds rounds of repair, listed in $antenna_report"
  }
  incr round
  set before [instances_of $diode]
  repair_antennas $diode -diode_only
  set inserted [expr {[instances_of $diode] - $before}]
  step "antenna repair round $round: $inserted $diode inserted"
  if {$inserted == 0} {
    error "block: repair_antennas inserted no $diode for $nets violating nets, listed in $antenna_report"
  }
  # the new diodes' rails
  global_connect
  set violations [route $out/${top}_drc.rpt]
  set antenna_report $out/${top}_antenna_repaired.rpt
  set nets [require_antenna_count [check_antennas -report_file $antenna_report]]
  step "antenna check after round $round: $nets violating nets"
}

# fill the gaps
step "fillers"
filler_placement $fillers
check_placement -verbose
require_placed

# results
step "writing $out/$top.odb and .def"
report_design_area
write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/$top.v
step "done: [llength [[ord::get_db_block] getInsts]] instances, [instances_of $diode] $diode, $violations violations, [expr {[clock seconds] - $start}] s"

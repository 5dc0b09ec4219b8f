// dp12t block gate-level testbench
`timescale 1ns/1ps
module dp12t_block_tb;
  // The slowest path takes the larger of rise and fall at every arc, from a[0]
  // or ci through FA_X2 CO, six FAI_X2 CI to CON, FAI_X2 CI to SN, INV_X4,
  // MUX2_X4 D0 and EINV_X4 A to bus[7]:
  // 0.296 + 6 * 0.310 + 0.589 + 0.206 + 0.344 + 0.197 = 3.492 ns.
  // An output that still moves after BOUND_NS fails, and every vector is
  // sampled WAIT_NS after it is applied.
  localparam real BOUND_NS = 4.0;
  localparam real WAIT_NS = 10.0;
  localparam integer RANDOM_VECTORS = 4000;
  localparam integer PROGRESS = 1000;
  localparam integer REPORTED = 10;

  reg  [7:0] a;
  reg  [7:0] b;
  reg        ci;
  reg        bypass;
  reg        oe_y;
  reg        oe_a;
  wire [7:0] y;
  wire       co;
  wire [7:0] bus;
  wire [7:0] model_y;
  wire       model_co;
  wire [7:0] model_bus;

  reg  [7:0] a_random;
  reg  [7:0] b_random;
  integer seed = 1;
  integer checked = 0;
  integer failed = 0;
  integer index;
  integer state;
  realtime applied = 0;
  realtime last_change = 0;
  realtime slowest = 0;

  dp12t_block dut (.a(a), .b(b), .ci(ci), .bypass(bypass), .oe_y(oe_y), .oe_a(oe_a), .y(y), .co(co), .bus(bus));
  dp12t_block_model model (.a(a), .b(b), .ci(ci), .bypass(bypass), .oe_y(oe_y), .oe_a(oe_a),
                           .y(model_y), .co(model_co), .bus(model_bus));

  // note the netlist's last output change
  always @(y or co or bus)
    last_change = $realtime;

  // Reduce rather than call $isunknown, which Icarus 13 gets wrong on a concatenation.
  function unknown(input [8:0] value);
    unknown = (^value) === 1'bx;
  endfunction

  task report(input [8*14-1:0] kind);
    begin
      failed = failed + 1;
      if (failed <= REPORTED)
        $display("gate-level: %0s vector %0d at %.3f ns: a=%h b=%h ci=%b bypass=%b oe_y=%b oe_a=%b: netlist y=%h co=%b bus=%h, model y=%h co=%b bus=%h",
                 kind, checked, $realtime, a, b, ci, bypass, oe_y, oe_a, y, co, bus, model_y, model_co, model_bus);
    end
  endtask

  task check;
    begin
      checked = checked + 1;
      if (last_change > applied && last_change - applied > slowest)
        slowest = last_change - applied;

      // compare the netlist with the model
      if (unknown({y, co}) || ((oe_y || oe_a) && unknown(bus)))
        report("UNKNOWN");
      else if (!oe_y && !oe_a && bus !== 8'bz)
        report("NOT RELEASED");
      else if (y !== model_y || co !== model_co || bus !== model_bus)
        report("MISMATCH");
      else if (last_change - applied > BOUND_NS)
        report("SLOW");

      if (checked % PROGRESS == 0)
        $display("gate-level: %0d vectors checked", checked);
    end
  endtask

  task apply(input [7:0] a_value, input [7:0] b_value, input ci_value, input bypass_value, input oe_y_value, input oe_a_value);
    begin
      if (oe_y_value && oe_a_value)
        $fatal(1, "gate-level: testbench asks for both enables");

      // Release the bus before the other driver takes it, because a handover on
      // one edge contends for a few tens of picoseconds.
      if ((oe_y && oe_a_value) || (oe_a && oe_y_value)) begin
        oe_y = 0;
        oe_a = 0;
        #(WAIT_NS);
      end

      // apply and wait for the slowest path
      a = a_value;
      b = b_value;
      ci = ci_value;
      bypass = bypass_value;
      oe_y = oe_y_value;
      oe_a = oe_a_value;
      applied = $realtime;
      #(WAIT_NS);
      check;
    end
  endtask

  initial begin
    $display("gate-level: directed vectors");

    // drive all zero and all one
    apply(8'h00, 8'h00, 0, 0, 0, 0);
    apply(8'hff, 8'hff, 1, 0, 0, 0);
    apply(8'h00, 8'h00, 0, 0, 1, 0);
    apply(8'hff, 8'hff, 1, 0, 1, 0);

    // run a carry through all eight bits, rising then falling, from ci and from bit 0
    apply(8'hff, 8'h00, 0, 0, 1, 0);
    apply(8'hff, 8'h00, 1, 0, 1, 0);
    apply(8'hff, 8'h00, 0, 0, 1, 0);
    apply(8'h00, 8'hff, 0, 0, 1, 0);
    apply(8'h00, 8'hff, 1, 0, 1, 0);
    apply(8'h00, 8'hff, 0, 0, 1, 0);
    apply(8'h55, 8'haa, 0, 0, 1, 0);
    apply(8'h55, 8'haa, 1, 0, 1, 0);
    apply(8'h55, 8'haa, 0, 0, 1, 0);
    apply(8'h01, 8'hff, 0, 0, 1, 0);
    apply(8'h00, 8'hff, 0, 0, 1, 0);
    apply(8'h01, 8'hff, 0, 0, 1, 0);

    // step through each enable state, with a handover both ways
    apply(8'h3c, 8'h5a, 0, 0, 1, 0);
    apply(8'h3c, 8'h5a, 0, 0, 0, 1);
    apply(8'h3c, 8'h5a, 0, 0, 1, 0);
    apply(8'h3c, 8'h5a, 0, 0, 0, 0);
    apply(8'h3c, 8'h5a, 0, 0, 0, 1);
    apply(8'h3c, 8'h5a, 0, 0, 0, 0);
    apply(8'hc3, 8'ha5, 1, 0, 0, 0);

    // switch the bypass both ways, with b away from the sum
    apply(8'h0f, 8'h33, 0, 1, 1, 0);
    apply(8'h0f, 8'h33, 0, 0, 1, 0);
    apply(8'h0f, 8'h33, 0, 1, 1, 0);
    apply(8'hff, 8'h00, 1, 1, 0, 1);
    apply(8'hff, 8'h00, 1, 0, 0, 1);
    apply(8'hff, 8'h00, 1, 1, 0, 0);
    $display("gate-level: %0d directed vectors checked", checked);

    // Random vectors from a fixed seed. Every fourth one takes b = ~a, so that
    // the carry runs through the whole chain more often.
    $display("gate-level: %0d random vectors, seed %0d", RANDOM_VECTORS, seed);
    for (index = 0; index < RANDOM_VECTORS; index = index + 1) begin
      a_random = $urandom(seed);
      b_random = index % 4 == 3 ? ~a_random : $urandom(seed);
      state = $urandom(seed) % 3;
      apply(a_random, b_random, $urandom(seed), $urandom(seed), state == 1, state == 2);
    end

    // report the summary
    $display("gate-level: longest settle %.3f ns, bound %.3f ns, sampled at %.3f ns", slowest, BOUND_NS, WAIT_NS);
    if (slowest == 0)
      $display("gate-level: NO DELAY: every output moved with its inputs, so the path delays were not applied");
    if (failed || slowest == 0) begin
      $display("gate-level: FAILED, %0d of %0d vectors wrong", failed, checked);
      $fatal(1, "gate-level: failed");
    end
    $display("gate-level: PASSED, %0d vectors checked", checked);
    $finish;
  end
endmodule

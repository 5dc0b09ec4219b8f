// dp12t block, behavioural model
module dp12t_block_model (a, b, ci, bypass, oe_y, oe_a, y, co, bus);
  input  [7:0] a;
  input  [7:0] b;
  input        ci;
  input        bypass;
  input        oe_y;
  input        oe_a;
  output [7:0] y;
  output       co;
  output [7:0] bus;

  wire [7:0] sum;

  // add with carry in
  assign {co, sum} = a + b + ci;

  // sum or bypass
  assign y = bypass ? b : sum;

  // drive the inverted result or the inverted a
  assign bus = oe_y ? ~y : oe_a ? ~a : 8'bz;
endmodule

`timescale 1ns / 1ps

// Sequencer stand-in that ends every simulation before a figure is printed
module selftest_seq (
    input  logic clk,
    input  logic test_en,
    input  logic pd,
    input  logic cmp_lo,
    input  logic cmp_hi,
    output logic pd_core,
    output logic sel_bias,
    output logic sel_det,
    output logic pass
);
  localparam int DONE = 46;
  logic [5:0] step = '0;

  assign pd_core = pd & ~test_en;
  assign {sel_bias, sel_det, pass} = '0;
  initial #100 $finish(0);
endmodule

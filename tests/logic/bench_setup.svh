// Tester clock, the macro's clock gate and the sequencer, shared by the logic testbenches

localparam real PERIOD = 10.0;

logic clk_pin = 1'b0;
logic clk_run = 1'b1;
logic test_en;
logic pd = 1'b0;
logic cmp_lo = 1'b0;
logic cmp_hi = 1'b0;
logic gate_enable;
wire  gclk;
wire  pd_core, sel_bias, sel_det, pass;

// Tester clock, held low while clk_run is low
always begin
  #(PERIOD / 2);
  clk_pin = clk_run ? ~clk_pin : 1'b0;
end

// Kit clock gate: the enable is latched while the clock is low
always_latch if (!clk_pin) gate_enable = test_en;
assign gclk = clk_pin & gate_enable;

selftest_seq dut (
    .clk(gclk),
    .test_en(test_en),
    .pd(pd),
    .cmp_lo(cmp_lo),
    .cmp_hi(cmp_hi),
    .pd_core(pd_core),
    .sel_bias(sel_bias),
    .sel_det(sel_det),
    .pass(pass)
);

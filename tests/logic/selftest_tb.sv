`timescale 1ns / 1ps

// Self-checking testbench of selftest_seq around a model of the bias replica, the
// detector and the two window comparators
module selftest_tb;

  `include "bench_setup.svh"

  localparam int MAX_CYCLES = 64;
  localparam int READ_CYCLE = 48;
  localparam int STARTUP_CYCLES = 24;

  // Analog model
  // Levels are in volts at the comparator inputs. The bias window is centred on the
  // healthy replica. The detector shift follows the output power (square law), so a
  // 6 dB gain loss divides it by four and falls below the lower edge.
  localparam real BIAS_HEALTHY = 0.60;
  localparam real BIAS_LO = 0.50;
  localparam real BIAS_HI = 0.70;
  localparam real DET_HEALTHY = 0.060;
  localparam real DET_LO = 0.030;
  localparam real DET_HI = 0.120;
  localparam real GAIN_LOSS_DB = 6.0;

  // A channel is trusted five time constants after it is selected, at the slowest
  // corner: 8 ns for the mux and dividers, 16 ns for the detector filter.
  localparam real BIAS_SETTLE_NS = 40.0;
  localparam real DET_SETTLE_NS = 80.0;

  real  bias_level;
  real  det_level;
  real  bias_selected_at;
  real  det_selected_at;
  int   bias_evaluation;
  int   det_evaluation;
  int   bias_glitch;
  int   det_glitch;

  int   failures = 0;
  int   cycle = 0;

  always @(posedge clk_pin) cycle++;

  always @(posedge sel_bias) begin
    bias_selected_at = $realtime;
    bias_evaluation = 0;
  end

  always @(posedge sel_det) begin
    det_selected_at = $realtime;
    det_evaluation = 0;
  end

  // Window comparators
  // They evaluate at the rising edge of the gated clock and their latches hold while
  // it is low. A decision taken before the channel has settled reads out of window,
  // and a glitch number forces one evaluation of a channel out of window.
  always @(posedge gclk) begin
    real sig, lo, hi;
    logic settled;
    if (sel_bias && !sel_det) begin
      bias_evaluation++;
      sig = bias_level;
      lo = BIAS_LO;
      hi = BIAS_HI;
      settled = $realtime - bias_selected_at >= BIAS_SETTLE_NS && bias_evaluation != bias_glitch;
    end else if (sel_det && !sel_bias) begin
      det_evaluation++;
      sig = det_level;
      lo = DET_LO;
      hi = DET_HI;
      settled = $realtime - det_selected_at >= DET_SETTLE_NS && det_evaluation != det_glitch;
    end else begin
      sig = 0.0;
      lo = DET_LO;
      hi = DET_HI;
      settled = 1'b1;
    end
    cmp_lo <= #0.2 settled && sig > lo;
    cmp_hi <= #0.2 hi > sig;
  end

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // Continuous checks
  always @(sel_bias or sel_det) begin
    #0.01;
    check(!(sel_bias && sel_det), "both channels selected");
  end

  always @(test_en or pd or pd_core) begin
    #0.01;
    check(pd_core === (pd && !test_en), "pd_core does not follow pd and test_en");
  end

  // Part under test: bias replica, tone and gain loss, and forced glitches
  task automatic set_part(input real bias, input logic tone, input real loss_db,
                          input int bias_bad = 0, input int det_bad = 0);
    bias_level = bias;
    det_level = tone ? DET_HEALTHY * 10.0 ** (-loss_db / 10.0) : 0.0;
    bias_glitch = bias_bad;
    det_glitch = det_bad;
  endtask

  task automatic check_idle(input string name);
    check(sel_bias === 1'b0 && sel_det === 1'b0, {name, ": a channel is selected with test_en low"});
    check(pass === 1'b0, {name, ": pass is not low with test_en low"});
  endtask

  // test_en rises with the clock held low, then the clock starts
  task automatic start_test(output int start);
    clk_run = 1'b0;
    #(2 * PERIOD);
    test_en = 1'b1;
    #(2 * PERIOD);
    clk_run = 1'b1;
    @(posedge clk_pin);
    #0.1 start = cycle - 1;
  endtask

  // Runs from the start to the hold state, where the bias channel must stay selected
  // Cycles count the tester's clock edges, so a stopped clock does not add to them.
  task automatic finish_test(input string name, input int start, input logic expect_pass);
    int bias_cycle, done_cycle;
    bias_cycle = -1;
    done_cycle = -1;
    while (cycle - start < MAX_CYCLES + 8) begin
      @(negedge clk_pin);
      #1;
      if (sel_bias && bias_cycle < 0) bias_cycle = cycle - start;
      if (dut.step == dut.DONE && done_cycle < 0) done_cycle = cycle - start;
      if (done_cycle < 0) check(pass === 1'b0, {name, ": pass before the sequence is done"});
      if (cycle - start == READ_CYCLE)
        check(pass === expect_pass, {name, ": wrong pass when the tester reads it"});
    end
    check(bias_cycle >= STARTUP_CYCLES, {name, ": bias channel selected before core start-up"});
    check(done_cycle > 0 && done_cycle <= MAX_CYCLES, {name, ": sequence not done within 64 cycles"});
    check(pass === expect_pass, {name, ": wrong pass"});
    check(sel_bias === 1'b1 && sel_det === 1'b0, {name, ": bias channel not held after the sequence"});
    $display("%s: done after %0d cycles, pass %b", name, done_cycle, pass);
  endtask

  task automatic end_test(input string name);
    test_en = 1'b0;
    #0.5;
    check_idle(name);
    #(3 * PERIOD);
  endtask

  task automatic run_case(input string name, input logic expect_pass);
    int start;
    check_idle(name);
    start_test(start);
    finish_test(name, start, expect_pass);
    end_test(name);
  endtask

  initial begin
    int start;

    set_part(BIAS_HEALTHY, 1, 0.0);
    #1 test_en = 1'b0;
    #(4 * PERIOD);
    check_idle("power-on");
    pd = 1'b1;
    #(2 * PERIOD);
    pd = 1'b0;

    // Parts
    run_case("healthy", 1'b1);

    set_part(BIAS_HEALTHY, 0, 0.0);
    run_case("no tone", 1'b0);

    set_part(0.45, 1, 0.0);
    run_case("bias below window", 1'b0);

    set_part(0.75, 1, 0.0);
    run_case("bias above window", 1'b0);

    set_part(BIAS_HEALTHY, 1, GAIN_LOSS_DB);
    run_case("gain loss step", 1'b0);

    set_part(BIAS_HEALTHY, 1, 2.0);
    run_case("gain 2 dB low", 1'b1);

    // Single bad samples: the bias channel is sampled at its evaluations 5 to 8,
    // the detector at 9 to 12
    set_part(BIAS_HEALTHY, 1, 0.0, 5, 0);
    run_case("bias first sample bad", 1'b0);

    set_part(BIAS_HEALTHY, 1, 0.0, 8, 0);
    run_case("bias last sample bad", 1'b0);

    set_part(BIAS_HEALTHY, 1, 0.0, 0, 9);
    run_case("detector first sample bad", 1'b0);

    set_part(BIAS_HEALTHY, 1, 0.0, 0, 12);
    run_case("detector last sample bad", 1'b0);

    set_part(BIAS_HEALTHY, 1, 0.0, 4, 8);
    run_case("glitches before the samples", 1'b1);

    // test_en falls in the detector phase and rises again
    set_part(BIAS_HEALTHY, 1, 0.0);
    start_test(start);
    repeat (38) @(negedge clk_pin);
    check(sel_det === 1'b1, "dropped: detector channel not selected at cycle 38");
    test_en = 1'b0;
    #0.5;
    check_idle("dropped");
    repeat (3) @(negedge clk_pin);
    check(dut.step === '0, "dropped: step counter not reset");
    #1 check_idle("dropped, clock running");
    start_test(start);
    finish_test("restart after drop", start, 1'b1);
    end_test("restart after drop");

    // The tester's clock stops for 30 cycles in the detector's settling time
    set_part(BIAS_HEALTHY, 1, 0.0);
    start_test(start);
    repeat (35) @(negedge clk_pin);
    clk_run = 1'b0;
    #(30 * PERIOD);
    check(sel_det === 1'b1 && pass === 1'b0, "clock stopped: state not held");
    clk_run = 1'b1;
    finish_test("clock stopped and restarted", start, 1'b1);
    end_test("clock stopped and restarted");

    // The clock stops in the bias samples of a part that fails there
    set_part(BIAS_HEALTHY, 1, 0.0, 6, 0);
    start_test(start);
    repeat (29) @(negedge clk_pin);
    clk_run = 1'b0;
    #(12 * PERIOD);
    clk_run = 1'b1;
    finish_test("clock stopped in the bias samples", start, 1'b0);
    end_test("clock stopped in the bias samples");

    // Hold after the last sample: the bias channel stays selected for atest, and a
    // later change at the comparators must not move pass
    set_part(BIAS_HEALTHY, 1, 0.0);
    start_test(start);
    finish_test("hold", start, 1'b1);
    set_part(0.45, 0, 0.0);
    repeat (200) begin
      @(negedge clk_pin);
      #1;
      check(sel_bias === 1'b1 && sel_det === 1'b0, "hold: bias channel not held");
      check(pass === 1'b1, "hold: pass moved");
      check(pd_core === 1'b0, "hold: core not held awake");
    end
    end_test("hold");

    pd = 1'b1;
    set_part(BIAS_HEALTHY, 1, 0.0);
    run_case("pd high during test", 1'b1);
    check(pd_core === 1'b1, "pd high: core not powered down after the test");
    pd = 1'b0;

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

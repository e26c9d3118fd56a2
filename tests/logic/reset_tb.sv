`timescale 1ns / 1ps

// Reset test: counts every output that is x or z at each check once test_en has been low
module reset_tb;

  `include "bench_setup.svh"

  int unknown_outputs = 0;

  task automatic check_outputs(input string when);
    logic [3:0] now;
    int count;
    now = {pd_core, sel_bias, sel_det, pass};
    count = 0;
    foreach (now[i]) if (now[i] === 1'bx || now[i] === 1'bz) count++;
    if (count > 0)
      $display("%0d unknown at %0t ns (%s): pd_core sel_bias sel_det pass = %b", count, $time, when, now);
    unknown_outputs += count;
  endtask

  initial begin
    // Flops power up unknown with the clock running
    cmp_lo = 1'b1;
    cmp_hi = 1'b1;
    #23 test_en = 1'b0;
    #1 check_outputs("test_en low");
    repeat (5) @(negedge clk_pin) check_outputs("test_en low, clock running");

    // A whole sequence, then test_en low again
    #2 test_en = 1'b1;
    repeat (80) begin
      @(negedge clk_pin);
      #1 check_outputs("test running");
    end
    test_en = 1'b0;
    #1 check_outputs("test_en low");
    repeat (5) @(negedge clk_pin) check_outputs("test_en low, clock running");

    // The same with the clock stopped
    clk_run = 1'b0;
    #(3 * PERIOD) check_outputs("clock stopped");
    pd = 1'b1;
    #1 check_outputs("clock stopped, pd high");

    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule

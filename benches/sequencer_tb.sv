// Self-checking testbench of the sequencer inside the real-number model.
`timescale 1ns / 1fs

// Parameter files come in as macros, because Icarus cannot pass a string parameter of
// this module on to the model's own.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model_ideal.params"
`endif
`ifndef SLOW_PARAMS
`define SLOW_PARAMS "model_slow_comparator.params"
`endif

module sequencer_tb;

  parameter int SEED = 1;
  parameter int RANDOM_CONVERSIONS = 300;

  localparam real PERIOD = 7.8125;  // ns, 128 MHz
  localparam real LSB = 0.8 / 256.0;  // V
  localparam real VTH = 0.85;  // V
  localparam real GUARD = 0.001;  // LSB either side of a transition where both codes pass
  localparam int TRACK_CLOCKS = 64;
  localparam int CONVERSION_CLOCKS = 159;
  localparam int WAIT_LIMIT = 400;  // clocks

  // DEVICE UNDER TEST
  real vin = VTH;
  real vth = VTH;
  real iref = 1.6e-6;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [4:0] gain_code = 5'd16;
  logic [3:0] ratio_code = 4'd8;
  logic [7:0] code;
  logic done, busy;

  snap_pulse_model #(.PARAMS(`MODEL_PARAMS)) model (
      .vin(vin),
      .vth(vth),
      .iref(iref),
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .gain_code(gain_code),
      .ratio_code(ratio_code),
      .code(code),
      .done(done),
      .busy(busy)
  );

  // A second converter whose comparator is still undecided at the read near a transition
  real slow_vin = VTH;
  logic slow_rst_n = 1'b0;
  logic slow_start = 1'b0;
  logic [7:0] slow_code;
  logic slow_done, slow_busy;

  snap_pulse_model #(.PARAMS(`SLOW_PARAMS)) slow_model (
      .vin(slow_vin),
      .vth(vth),
      .iref(iref),
      .clk(clk),
      .rst_n(slow_rst_n),
      .start(slow_start),
      .gain_code(gain_code),
      .ratio_code(ratio_code),
      .code(slow_code),
      .done(slow_done),
      .busy(slow_busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECK COUNTS
  int checks = 0;
  int failures = 0;
  int seed = SEED;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // TRANSFER
  function automatic int ideal_code(input real x);
    real level;
    level = $floor(x + 128.0);
    if (level < 0.0) return 0;
    if (level > 255.0) return 255;
    return $rtoi(level);
  endfunction

  // Code of the nearest transition when x lies within the guard of one, else -1
  function automatic int nearby_transition(input real x);
    real nearest;
    nearest = $floor(x + 0.5);
    if (nearest < -127.0 || nearest > 127.0) return -1;
    if ($abs(x - nearest) >= GUARD) return -1;
    return $rtoi(nearest) + 128;
  endfunction

  function automatic bit code_fits(input logic [7:0] value, input real x);
    int transition;
    if ($isunknown(value)) return 0;
    transition = nearby_transition(x);
    if (transition < 0) return value == ideal_code(x);
    return value == transition || value == transition - 1;
  endfunction

  // All waits are counted in clocks and sampled at the falling edge.
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_busy_low(output bit ok);
    int count;
    count = 0;
    while (busy !== 1'b0 && count < WAIT_LIMIT) begin
      @(negedge clk);
      count++;
    end
    ok = busy === 1'b0;
    check(ok, "busy never fell");
  endtask

  // Clocks from now until done is seen, or -1
  task automatic wait_done(output int count);
    count = 0;
    while (done !== 1'b1 && count < WAIT_LIMIT) begin
      @(negedge clk);
      count++;
    end
    if (done !== 1'b1) count = -1;
    check(count >= 0, "done never rose");
  endtask

  // Clocks from now until busy is seen low, or -1
  task automatic count_busy(output int count);
    count = 0;
    while (busy !== 1'b0 && count < WAIT_LIMIT) begin
      check(done !== 1'b1 || count == 0, "done rose while busy was tracking");
      @(negedge clk);
      count++;
    end
    if (busy !== 1'b0) count = -1;
  endtask

  // Checks that a start taken while busy left the converter idle
  task automatic check_idle(input int count, input string after);
    repeat (count) begin
      @(negedge clk);
      if (busy !== 1'b0 || done !== 1'b0) begin
        check(0, $sformatf("a start %s was taken while busy was high", after));
        return;
      end
    end
    check(1, "");
  endtask

  // ONE CONVERSION
  // The input is applied while busy tracks, then start is pulsed for one clock. With
  // start_again, start is pulsed once more on the first clock after done.
  task automatic convert(input real x, input string what, input bit start_again = 0);
    bit ok;
    int length;
    vin = VTH + x * LSB;
    wait_busy_low(ok);
    if (!ok) return;

    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(busy === 1'b1, {what, ": busy did not rise on the start edge"});
    wait_done(length);
    if (length < 0) return;
    check(length == CONVERSION_CLOCKS, $sformatf("%s: conversion took %0d clocks", what,
                                                  length));
    check(code_fits(code, x), $sformatf("%s: x = %.4f LSB gave code %b, expected %0d", what, x,
                                        code, ideal_code(x)));
    if (start_again) start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(done === 1'b0, {what, ": done stayed high for more than one clock"});
  endtask

  // SEQUENCES
  task automatic edge_cases();
    int targets[6] = '{0, 1, 127, 128, 254, 255};
    int transitions[6] = '{1, 127, 128, 129, 254, 255};
    foreach (targets[index]) convert(targets[index] - 127.5, $sformatf("centre of code %0d",
                                                                       targets[index]));
    foreach (transitions[index]) begin
      convert(transitions[index] - 128 - 0.01, $sformatf("just below T%0d", transitions[index]));
      convert(transitions[index] - 128 + 0.01, $sformatf("just above T%0d", transitions[index]));
      convert(transitions[index] - 128, $sformatf("exactly at T%0d", transitions[index]));
    end
    convert(-128.0, "span low end");
    convert(128.0, "span high end");
    convert(-200.0, "below the span");
    convert(200.0, "above the span");
  endtask

  task automatic random_inputs();
    real x;
    repeat (RANDOM_CONVERSIONS) begin
      x = -150.0 + 300.0 * ($unsigned($random(seed)) % 1000000) / 1000000.0;
      convert(x, "random input");
    end
  endtask

  task automatic start_after_reset();
    int count;
    rst_n = 1'b0;
    clocks(3);
    rst_n = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    count_busy(count);
    check(count + 1 == TRACK_CLOCKS, $sformatf("busy fell %0d clocks after reset", count + 1));
    check_idle(8, "right after reset");
    convert(10.3, "first conversion after reset");
  endtask

  task automatic start_after_done();
    int count;
    convert(40.7, "conversion before a start right after done", 1);
    count_busy(count);
    check(count + 1 == TRACK_CLOCKS, $sformatf("busy fell %0d clocks after done", count + 1));
    check_idle(8, "right after done");
    convert(-40.7, "conversion after a start right after done");
  endtask

  // Back-to-back conversions: each input is applied as the last one finishes.
  task automatic start_held();
    real inputs[4] = '{-100.2, 3.6, 99.9, -0.4};
    int length;
    bit ok;
    vin = VTH + inputs[0] * LSB;
    wait_busy_low(ok);
    if (!ok) return;
    start = 1'b1;
    foreach (inputs[index]) begin
      wait_done(length);
      if (length < 0) break;
      if (index > 0)
        check(length + 1 == CONVERSION_CLOCKS + TRACK_CLOCKS + 1, $sformatf(
              "start held: done to done took %0d clocks", length + 1));
      check(code_fits(code, inputs[index]), $sformatf(
            "start held: x = %.4f LSB gave code %b", inputs[index], code));
      if (index + 1 < 4) vin = VTH + inputs[index+1] * LSB;
      @(negedge clk);
    end
    start = 1'b0;
    wait_busy_low(ok);
  endtask

  // Reset at a given clock of a conversion, off the clock edges, then a clean conversion
  task automatic reset_during(input int after_clocks);
    bit ok;
    int count;
    vin = VTH + 77.7 * LSB;
    wait_busy_low(ok);
    if (!ok) return;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    clocks(after_clocks);
    #(PERIOD / 5);
    rst_n = 1'b0;
    #(PERIOD / 10);
    check(busy === 1'b1 && done === 1'b0 && code === 8'd0, $sformatf(
          "reset %0d clocks into a conversion left busy %b, done %b, code %b", after_clocks,
          busy, done, code));
    clocks(2);
    rst_n = 1'b1;
    count_busy(count);
    check(count == TRACK_CLOCKS, $sformatf(
          "after a reset %0d clocks into a conversion, busy fell %0d clocks after release",
          after_clocks, count));
    convert(-77.7, $sformatf("conversion after a reset %0d clocks into one", after_clocks));
  endtask

  // The slow comparator misses the read at small overdrives, so its output latch keeps
  // the previous decision; the code must still be whole and next to the transition.
  task automatic undecided_reads();
    real offsets[5] = '{0.0, 0.0005, -0.0005, 0.002, -0.002};
    int transitions[4] = '{128, 129, 192, 1};
    int count, missed;
    missed = 0;
    slow_rst_n = 1'b1;
    foreach (transitions[index]) foreach (offsets[position]) begin
      real x;
      x = transitions[index] - 128 + offsets[position];
      slow_vin = VTH + x * LSB;
      count = 0;
      while (slow_busy !== 1'b0 && count < WAIT_LIMIT) begin
        @(negedge clk);
        count++;
      end
      slow_start = 1'b1;
      @(negedge clk);
      slow_start = 1'b0;
      count = 0;
      while (slow_done !== 1'b1 && count < WAIT_LIMIT) begin
        @(negedge clk);
        count++;
      end
      check(slow_done === 1'b1, "slow comparator: done never rose");
      check(!$isunknown(slow_code) && (slow_code == transitions[index]
            || slow_code == transitions[index] - 1), $sformatf(
            "slow comparator at x = %.4f LSB gave code %b", x, slow_code));
      if (nearby_transition(x) < 0 && slow_code !== ideal_code(x)) missed++;
    end
    check(missed > 0, "the slow comparator never missed a read, so the case did not run");
  endtask

  // MAIN
  int reset_clocks[5] = '{1, 3, 40, 100, 150};

  initial begin
    clocks(3);
    start_after_reset();
    edge_cases();
    random_inputs();
    start_after_done();
    start_held();
    foreach (reset_clocks[index]) reset_during(reset_clocks[index]);
    undecided_reads();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung sequence is a failure, never a pass.
  initial begin
    #(PERIOD * (RANDOM_CONVERSIONS + 200) * (CONVERSION_CLOCKS + TRACK_CLOCKS + 4));
    $display("FAIL: the bench timed out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule

// Reset test of the sequencer: every flip-flop starts unknown, then reset must define every output.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 7.8125;  // ns, 128 MHz

  // Inputs start unknown as well, and the clock stays still until reset is asserted.
  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic cmp;
  logic track, src_en, snk_en, strobe, done, busy;
  logic [7:0] code;

  snap_pulse_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .track(track),
      .src_en(src_en),
      .snk_en(snk_en),
      .strobe(strobe),
      .code(code),
      .done(done),
      .busy(busy)
  );

  wire [13:0] outputs = {track, src_en, snk_en, strobe, code, done, busy};
  string names[14] = '{"busy", "done", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]",
                       "code[5]", "code[6]", "code[7]", "strobe", "snk_en", "src_en", "track"};
  logic [13:0] ever_unknown = '0;
  bit running = 0;

  always #(PERIOD / 2) if (running) clk = ~clk;

  task automatic look(input string when);
    for (int bit_number = 0; bit_number < 14; bit_number++)
      if ($isunknown(outputs[bit_number])) begin
        if (!ever_unknown[bit_number])
          $display("%s unknown %s", names[bit_number], when);
        ever_unknown[bit_number] = 1'b1;
      end
  endtask

  int initialised;

  initial begin
    // NOTHING INITIALISED
    // A register with a value before reset would hide a missing reset term.
    #1;
    initialised = 0;
    if (!$isunknown(sequencer.state)) initialised++;
    if (!$isunknown(sequencer.timer)) initialised++;
    if (!$isunknown(sequencer.bit_index)) initialised++;
    if (!$isunknown(sequencer.decisions)) initialised++;
    for (int bit_number = 0; bit_number < 14; bit_number++)
      if (!$isunknown(outputs[bit_number])) initialised++;
    $display("initialised = %0d", initialised);

    // RESET WITH THE CLOCK STILL
    #2 rst_n = 1'b0;
    #1 look("with reset asserted and the clock still");

    // RESET HELD WHILE THE CLOCK RUNS
    running = 1;
    repeat (4) begin
      @(negedge clk);
      look("with reset held and the clock running");
    end

    // RELEASED, TRACKING
    start = 1'b0;
    rst_n = 1'b1;
    repeat (70) begin
      @(negedge clk);
      look("while tracking after reset");
    end

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule

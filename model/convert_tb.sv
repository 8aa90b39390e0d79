// Conversions of a list of input voltages through the snap-pulse model, one after another.
`timescale 1ns / 1fs

module convert_tb;

  localparam real PERIOD = 7.8125;  // ns, 128 MHz
  localparam int WAIT_LIMIT = 400;  // clocks

  real vin = 0.85;
  real vth = 0.85;
  real iref = 1.6e-6;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [4:0] gain_code;
  logic [3:0] ratio_code;
  logic [7:0] code;
  logic done, busy;

  snap_pulse_model model (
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

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    string volts_file;
    int handle, index, gain, ratio, clocks;
    real volts;

    if (!$value$plusargs("volts=%s", volts_file)) $fatal(1, "convert_tb: no +volts=FILE");
    if (!$value$plusargs("gain=%d", gain)) $fatal(1, "convert_tb: no +gain=CODE");
    if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "convert_tb: no +ratio=CODE");
    gain_code = gain;
    ratio_code = ratio;
    handle = $fopen(volts_file, "r");
    if (handle == 0) $fatal(1, "convert_tb: no file %s", volts_file);

    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    index = 0;
    while ($fscanf(handle, "%f", volts) == 1) begin
      clocks = 0;
      while (busy !== 1'b0 && clocks < WAIT_LIMIT) begin
        @(negedge clk);
        clocks++;
      end
      if (busy !== 1'b0) begin
        $display("@@timeout %0d busy", index);
        $finish;
      end

      vin = volts;
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;

      clocks = 0;
      while (done !== 1'b1 && clocks < WAIT_LIMIT) begin
        @(negedge clk);
        clocks++;
      end
      if (done !== 1'b1) begin
        $display("@@timeout %0d done", index);
        $finish;
      end
      $display("@@code %0d %b", index, code);
      index++;
    end
    $display("@@end %0d", index);
    $finish;
  end

endmodule

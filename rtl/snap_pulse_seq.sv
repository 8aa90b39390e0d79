// Sequencer of the snap-pulse pulse-width SAR converter.
`timescale 1ns / 1ps

module snap_pulse_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       track,
    output logic       src_en,
    output logic       snk_en,
    output logic       strobe,
    output logic [7:0] code,
    output logic       done,
    output logic       busy
);

  localparam logic [5:0] TRACK_LAST = 6'd63;  // 64 tracking clocks before busy falls
  localparam logic [5:0] HOLD_LAST = 6'd1;  // 2 clocks from the start edge to the strobe

  typedef enum logic [2:0] {
    TRACK,
    SETTLE,
    STROBE,
    READ,
    GAP,
    PULSE
  } state_t;

  state_t     state;
  logic [5:0] timer;  // clocks left in the current phase, minus one
  logic [2:0] bit_index;  // bit decided at the next read
  logic [6:0] decisions;  // earlier bits, MSB first

  // Last timer value of the 2^(index - 1) period pulse that follows the read of bit index
  function automatic logic [5:0] pulse_last(input logic [2:0] index);
    logic [6:0] last;
    last = (7'd1 << (index - 3'd1)) - 7'd1;
    pulse_last = last[5:0];
  endfunction

  // CONVERSION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= TRACK;
      timer     <= TRACK_LAST;
      bit_index <= 3'd7;
      decisions <= '0;
      track     <= 1'b1;
      busy      <= 1'b1;
      src_en    <= 1'b0;
      snk_en    <= 1'b0;
      strobe    <= 1'b0;
      code      <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      case (state)
        TRACK: begin
          if (busy) begin
            if (timer == 6'd0) busy <= 1'b0;
            else timer <= timer - 6'd1;
          end else if (start) begin
            track     <= 1'b0;
            busy      <= 1'b1;
            timer     <= HOLD_LAST;
            bit_index <= 3'd7;
            state     <= SETTLE;
          end
        end

        SETTLE: begin
          if (timer == 6'd0) begin
            strobe <= 1'b1;
            state  <= STROBE;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        STROBE: begin
          strobe <= 1'b0;
          state  <= READ;
        end

        // The comparator gets two periods from the strobe edge to this read. An unknown
        // cmp is passed on to the enables and the code, never taken as a 0.
        READ: begin
          decisions <= {decisions[5:0], cmp};
          if (bit_index == 3'd0) begin
            code  <= {decisions, cmp};
            done  <= 1'b1;
            track <= 1'b1;
            timer <= TRACK_LAST;
            state <= TRACK;
          end else begin
            state <= GAP;
          end
        end

        // One clock between the read and the next pulse, so that the strobe's release has
        // settled on the dump node before a mirror turns on.
        GAP: begin
          snk_en    <= decisions[0];
          src_en    <= ~decisions[0];
          timer     <= pulse_last(bit_index);
          bit_index <= bit_index - 3'd1;
          state     <= PULSE;
        end

        PULSE: begin
          if (timer == 6'd0) begin
            src_en <= 1'b0;
            snk_en <= 1'b0;
            state  <= SETTLE;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        default: state <= TRACK;
      endcase
    end
  end

`ifndef SYNTHESIS
  // UNKNOWN DECISION CHECK
  always @(posedge clk)
    if (rst_n === 1'b1 && state == READ && $isunknown(cmp))
      $error("snap_pulse_seq: cmp is unknown at the read at %0t", $time);
`endif

endmodule

// Successive-approximation search of the offset code at power-up.

`timescale 1ns / 1ns

module gg_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,       // static; low is power-down and holds the logic in reset
    input  logic       cmp_q,    // 1 when OUT is above MID
    output logic [6:0] code,
    output logic       cmp_clk,
    output logic       done,
    output logic       cal_err
);

  localparam logic [2:0] WaitLast = 3'd7;  // eight cycles of bias settling

  // RESET SYNCHRONISER
  // EN low resets exactly as rst_n does, so EN rising releases a full calibration through the same two
  // flip-flops and the eight settle cycles cover the bias's start-up after power-down.
  logic       rst_any_n;
  logic [1:0] rst_pipe;
  logic       rst_sync_n;

  assign rst_any_n = rst_n & en;

  always_ff @(posedge clk or negedge rst_any_n)
    if (!rst_any_n) rst_pipe <= 2'b00;
    else            rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // SEQUENCER
  typedef enum logic [1:0] {SETTLE, SEARCH, HOLD} state_t;

  state_t     state;
  logic [2:0] count;     // wait cycles, then the bit under trial
  logic       phase;     // second cycle of a bit
  logic       strobe;    // armed on the falling edge

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state   <= SETTLE;
      count   <= '0;
      phase   <= 1'b0;
      code    <= 7'd64;
      done    <= 1'b0;
      cal_err <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          count <= count + 3'd1;
          if (count == WaitLast) begin
            state <= SEARCH;
            count <= 3'd6;
          end
        end

        SEARCH: begin
          phase <= ~phase;
          if (phase) begin
            // Q = 1 means the trial code put OUT above MID, so the bit is dropped.
            if (cmp_q) code[count] <= 1'b0;
            if (count == 3'd0) begin
              state   <= HOLD;
              done    <= 1'b1;
              cal_err <= (code == 7'd127 && !cmp_q) || (code == 7'd1 && cmp_q);
            end else begin
              code[count - 3'd1] <= 1'b1;
              count <= count - 3'd1;
            end
          end
        end

        default: ;
      endcase
    end

  // COMPARATOR CLOCK
  // The strobe is armed on the falling edge and gated by phase, which drops on the next rising edge,
  // so cmp_clk is high for the second half of each bit's second cycle and never glitches.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) strobe <= 1'b0;
    else             strobe <= (state == SEARCH) && phase;

  assign cmp_clk = strobe && phase;

endmodule

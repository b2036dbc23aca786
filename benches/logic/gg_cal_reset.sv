// Reset test of the calibration logic: no output may stay unknown once reset has been applied.

`timescale 1ns / 1ps

module gg_cal_reset;

  localparam real PeriodNs = 1.0e9 / 32768.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       cmp_q = 1'bx;  // the comparator's latch powers up undecided
  logic [6:0] code;
  logic       cmp_clk, done, cal_err;

  gg_cal dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .cmp_q  (cmp_q),
      .code   (code),
      .cmp_clk(cmp_clk),
      .done   (done),
      .cal_err(cal_err)
  );

  always #(PeriodNs / 2.0) clk = ~clk;

  // COMPARATOR
  // Q is known only once a strobe has decided it; a fixed pattern then.
  logic [7:0] pattern = 8'b1011_0010;
  always @(posedge cmp_clk) begin
    cmp_q   <= pattern[0];
    pattern <= {pattern[0], pattern[7:1]};
  end

  // SAMPLES
  // A quarter and three quarters into every cycle, from the end of two cycles of reset to well after done.
  logic [9:0] unknown = '0;
  string names[10] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]", "code[6]",
                       "cmp_clk", "done", "cal_err"};

  task automatic sample();
    logic [9:0] outputs;
    outputs = {cal_err, done, cmp_clk, code};
    for (int i = 0; i < 10; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #(PeriodNs / 4.0);
    sample();
    #(PeriodNs / 2.0);
    sample();
    rst_n = 1'b1;
    repeat (32) begin
      @(posedge clk);
      #(PeriodNs / 4.0);
      sample();
      #(PeriodNs / 2.0);
      sample();
    end

    for (int i = 0; i < 10; i++) if (unknown[i]) $display("unknown after reset: %s", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

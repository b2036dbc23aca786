// Power-up calibration of the real-number model with the cal deck's supply, bridge, clock and reset.

`timescale 1ns / 1ps

module gg_macro_cal;

  // BENCH SETTINGS
  // The cal deck's timing: a 100 us ramp, reset released 100 us after the supply crosses 1.1 V, 1.3 ms.
  real vdd_final = 1.2;
  real vexc      = 0.3;
  real mismatch  = 1.5e-3;  // arms +,-,-,+
  localparam real RampNs    = 100.0e3;
  localparam real StopNs    = 1.3e6;
  localparam real PeriodNs  = 1.0e9 / 32768.0;
  localparam real SampleNs  = 100.0;

  real  vdd = 0.0, inp = 0.0, inn = 0.0, out;
  logic clk = 1'b0, rst_n = 1'b0;
  logic done, cal_err;

  real idd;  // A

  gg_macro dut (
      .vdd    (vdd),
      .inp    (inp),
      .inn    (inn),
      .gt     (3'b100),
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (1'b1),
      .out    (out),
      .idd    (idd),
      .done   (done),
      .cal_err(cal_err)
  );

  initial begin
    void'($value$plusargs("cal_vdd=%f", vdd_final));
    void'($value$plusargs("cal_vexc=%f", vexc));
    void'($value$plusargs("cal_mismatch=%f", mismatch));
  end

  // CLOCK
  // Rises at 0, as the deck's pulse source does
  always begin
    clk = 1'b1;
    #(PeriodNs / 2.0);
    clk = 1'b0;
    #(PeriodNs / 2.0);
  end

  // SUPPLY AND BRIDGE
  // No strain: each input is the lower arm's share of vexc.
  initial begin
    #1;
    inp = vexc * (1.0 + mismatch) / 2.0;
    inn = vexc * (1.0 - mismatch) / 2.0;
    while ($realtime < RampNs) begin
      vdd = vdd_final * $realtime / RampNs;
      #(SampleNs);
    end
    vdd = vdd_final;
  end

  // RESET
  real t_cross_ns;
  initial begin
    #1;
    t_cross_ns = RampNs * 1.1 / vdd_final;
    #(t_cross_ns + 100.0e3 - 1.0);
    rst_n = 1'b1;
  end

  // FIGURES
  // As the cal deck: done's rise from the 1.1 V crossing, OUT's mean from 50 us after done to the end,
  // code and cal_err 50 us after done.
  real    t_ready_ns = -1.0, out_sum = 0.0;
  integer out_count = 0;
  logic [6:0] code_read;
  logic       err_read;

  initial begin
    @(posedge done);
    t_ready_ns = $realtime;
    #(50.0e3);
    code_read = dut.u_cal.code;
    err_read  = cal_err;
    while ($realtime < StopNs) begin
      out_sum += out;
      out_count += 1;
      #(SampleNs);
    end
  end

  initial begin
    #(StopNs + 1.0);
    if (t_ready_ns < 0.0) begin
      $display("done never rose: no calibration figures");
      $finish;
    end
    $display("done_ms = %.6f", (t_ready_ns - t_cross_ns) * 1.0e-6);
    $display("code = %0d", code_read);
    $display("cal_err = %0d", err_read);
    if (out_count > 0) $display("vos_in_mv = %.6f", (out_sum / out_count - vdd_final / 2.0) / 30.0 * 1.0e3);
    $finish;
  end

endmodule

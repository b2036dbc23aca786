// Calibration and linearity of the real-number model over offset and bridge draws.

`timescale 1ns / 1ps

module gg_macro_sweep;

  // SWEEP SETTINGS
  // Offsets and MID's ratio are normal with the block runs' mean and sigma; each bridge arm is uniform within
  // +-arm_limit. Every draw powers up from zero with the cal deck's timing.
  integer draws      = 1000;
  integer seed       = 1;
  real    vdd_final  = 1.2;
  real    vexc       = 0.3;
  real    amp_mean   = 0.0;   // V
  real    amp_sigma  = 0.0;   // V
  real    cmp_mean   = 0.0;   // V
  real    cmp_sigma  = 0.0;   // V
  real    mid_mean   = 0.5 + 1.0 / 320.0;  // over VDD
  real    mid_sigma  = 0.0;
  real    arm_limit  = 1.5e-3;

  localparam real RampNs    = 100.0e3;
  localparam real CalNs     = 1.3e6;    // the cal deck's stop time
  localparam real PeriodNs  = 1.0e9 / 32768.0;
  localparam real StepNs    = 100.0;    // supply ramp
  localparam real SampleNs  = 1.0e3;    // averages
  localparam real HoldNs    = 100.0e3;  // each strain point
  localparam real SettleNs  = 50.0e3;
  localparam integer Points = 13;       // -15,000 to +15,000 microstrain
  localparam real StrainMax = 15.0e-3;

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

  // CLOCK
  always begin
    clk = 1'b1;
    #(PeriodNs / 2.0);
    clk = 1'b0;
    #(PeriodNs / 2.0);
  end

  // BRIDGE
  // Arms as in the cal deck: INP's lower arm and INN's upper arm grow with strain, the others shrink.
  real arm_inp_low, arm_inp_high, arm_inn_low, arm_inn_high;

  task automatic set_strain(input real strain);
    real r_inp_low, r_inp_high, r_inn_low, r_inn_high;
    r_inp_low  = (1.0 + arm_inp_low) * (1.0 + 2.0 * strain);
    r_inp_high = (1.0 + arm_inp_high) * (1.0 - 2.0 * strain);
    r_inn_low  = (1.0 + arm_inn_low) * (1.0 - 2.0 * strain);
    r_inn_high = (1.0 + arm_inn_high) * (1.0 + 2.0 * strain);
    inp = vexc * r_inp_low / (r_inp_low + r_inp_high);
    inn = vexc * r_inn_low / (r_inn_low + r_inn_high);
  endtask

  // Mean of OUT over a window, sampled every SampleNs
  task automatic mean_out(input real window_ns, output real mean);
    real sum;
    integer count;
    sum = 0.0;
    count = 0;
    while (count * SampleNs < window_ns) begin
      sum += out;
      count += 1;
      #(SampleNs);
    end
    mean = sum / count;
  endtask

  function automatic real normal(input real mean, input real sigma);
    return mean + sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  function automatic real uniform(input real limit);
    return limit * $itor($dist_uniform(seed, -1000000, 1000000)) / 1.0e6;
  endfunction

  // DRAWS
  // The linearity is static: the model's input noise is off while the strain points are read.
  initial begin
    real start_ns, t_cross_ns, t_ready_ns, mean, amp_vos, cmp_vos, mid_ratio, strain, noise_density;
    logic [6:0] code_read;
    logic err_read;

    void'($value$plusargs("sweep_draws=%d", draws));
    void'($value$plusargs("sweep_seed=%d", seed));
    void'($value$plusargs("sweep_vdd=%f", vdd_final));
    void'($value$plusargs("sweep_vexc=%f", vexc));
    void'($value$plusargs("sweep_amp_mean=%f", amp_mean));
    void'($value$plusargs("sweep_amp_sigma=%f", amp_sigma));
    void'($value$plusargs("sweep_cmp_mean=%f", cmp_mean));
    void'($value$plusargs("sweep_cmp_sigma=%f", cmp_sigma));
    void'($value$plusargs("sweep_mid_mean=%f", mid_mean));
    void'($value$plusargs("sweep_mid_sigma=%f", mid_sigma));
    void'($value$plusargs("sweep_arm_limit=%f", arm_limit));
    #1;
    noise_density = dut.vn;

    for (int draw = 0; draw < draws; draw++) begin
      // Off, then the next clock period's start, so every draw sees the cal deck's clock phase
      vdd   = 0.0;
      rst_n = 1'b0;
      #(SampleNs);
      start_ns = PeriodNs * $ceil($realtime / PeriodNs);
      #(start_ns - $realtime);

      amp_vos      = normal(amp_mean, amp_sigma);
      cmp_vos      = normal(cmp_mean, cmp_sigma);
      mid_ratio    = normal(mid_mean, mid_sigma);
      arm_inp_low  = uniform(arm_limit);
      arm_inp_high = uniform(arm_limit);
      arm_inn_low  = uniform(arm_limit);
      arm_inn_high = uniform(arm_limit);
      dut.vos      = amp_vos;
      dut.cmp_vos  = cmp_vos;
      dut.mid      = mid_ratio;
      dut.vn       = noise_density;
      set_strain(0.0);

      // POWER-UP AND CALIBRATION
      t_cross_ns = start_ns + RampNs * 1.1 / vdd_final;
      fork
        begin
          while ($realtime - start_ns < RampNs) begin
            vdd = vdd_final * ($realtime - start_ns) / RampNs;
            #(StepNs);
          end
          vdd = vdd_final;
        end
        begin
          #(t_cross_ns + 100.0e3 - $realtime);
          rst_n = 1'b1;
        end
      join

      t_ready_ns = -1.0;
      fork : wait_done
        begin
          @(posedge done);
          t_ready_ns = $realtime;
          disable wait_done;
        end
        begin
          #(start_ns + 2.0 * CalNs - $realtime);
          disable wait_done;
        end
      join

      if (t_ready_ns < 0.0) begin
        $display("draw %0d amp_mv %.6f cmp_mv %.6f arms %.6f %.6f %.6f %.6f done never rose", draw,
                 amp_vos * 1e3, cmp_vos * 1e3, arm_inp_low, arm_inp_high, arm_inn_low, arm_inn_high);
        continue;
      end

      // RESIDUAL
      // OUT's mean from 50 us after done to the cal deck's stop time, at least 50 us
      #(50.0e3);
      code_read = dut.u_cal.code;
      err_read  = cal_err;
      mean_out((start_ns + CalNs > $realtime + 50.0e3) ? start_ns + CalNs - $realtime : 50.0e3, mean);
      $display("draw %0d amp_mv %.6f cmp_mv %.6f arms %.6f %.6f %.6f %.6f code %0d cal_err %0d done_ms %.6f residual_mv %.6f",
               draw, amp_vos * 1e3, cmp_vos * 1e3, arm_inp_low, arm_inp_high, arm_inn_low, arm_inn_high,
               code_read, err_read, (t_ready_ns - t_cross_ns) * 1.0e-6,
               (mean - vdd_final / 2.0) / 30.0 * 1.0e3);

      // LINEARITY
      dut.vn = 0.0;
      for (int point = 0; point < Points; point++) begin
        strain = -StrainMax + 2.0 * StrainMax * point / (Points - 1);
        set_strain(strain);
        #(SettleNs);
        mean_out(HoldNs - SettleNs, mean);
        $display("point %0d %0d strain_ue %.1f in_mv %.6f out_v %.7f", draw, point, strain * 1e6,
                 (inp - inn) * 1e3, mean);
      end
    end
    $display("sweep end: %0d draws", draws);
    $finish;
  end

endmodule

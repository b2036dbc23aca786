// gimgauge as real numbers: the behavioural view of the whole macro, calibration included.
//
//   L    = G(tap) (V(INP) - V(INN) + REF - Vos + vn[k])                the linear output
//   OUT  = L + nl2 (L - MID)^2 + nl3 (L - MID)^3, through one pole at the closed-loop bandwidth
//   REF  = VDD (ref0 + code (ref127 - ref0)/127)                      the offset DAC, a tap of VDD
//   MID  = VDD mid                                                   the comparator's threshold, a tap of VDD
//   Q    = (OUT - MID > Vos_cmp + vn_cmp[k]) at each rising edge of cmp_clk
//   G(k) = G_ideal(k) T(k)/(1 + T(k)),  G_ideal(k) = G_ideal(4) beta(4)/beta(k),  T(k) = T0 beta(k)/beta(4)
//
// The logic is rtl/gg_cal.sv itself. Every analog figure is a plusarg, so one compiled model serves every
// corner. The model bench (scripts/model_bench.tcl) measures each one at its corner in block runs and
// writes them to a plusargs file; the defaults are its typical-corner figures on the extracted core
// (signoff sim of the model bench, 2026-12-23 08:46, tt). +gg_NAME=value sets one:
//   gg_gain      closed-loop gain at tap 4 and 1 kHz, V/V  (offset.inc, at the REF that puts OUT at MID)
//   gg_t0        loop gain at 1 Hz, V/V                    (parameters.inc, injection at the FB gate)
//   gg_bw_hz     closed-loop -3 dB bandwidth, Hz           (offset.inc)
//   gg_vos       DDA input offset, V: the REF that puts OUT at MID with the bridge balanced, less MID/G
//   gg_vn        input-referred noise density at 1 kHz, V/rtHz (parameters.inc, .noise)
//   gg_nl2       second-order output term, 1/V            (cubic fit of the DC transfer over +-9 mV)
//   gg_nl3       third-order output term, 1/V^2           (the same fit)
//   gg_ref0      REF at code 0 over VDD                    (parameters.inc)
//   gg_ref127    REF at code 127 over VDD                  (parameters.inc)
//   gg_mid       MID over VDD                              (parameters.inc)
//   gg_cmp_vos   comparator input offset, V                (the comp bench's search, one nominal run)
//   gg_cmp_vn    comparator input noise, V rms a decision  (an estimate: ngspice's devices are silent in
//                                                           transient; comparator_noise.inc)
//   gg_idd_ua    supply current with EN high, uA, bridge excluded (the cal deck's idd_ua)
//   gg_idd_standby_ua  supply current with EN low, uA (the enable deck's idd_standby_ua)
// The model bench reads neither current: their defaults are the supply's operating point at tt (28.9 uA)
// and the standby bound of 0.1 uA, which a bench's figure replaces through the plusarg.
//   gg_seed      seed of both noise sequences
// The noise is white at the 1 kHz density; flicker noise is not modelled.
// Outside the supply's working range (below gg_vdd_min), or with EN low, the output rests at VSS and Q at 0.
// EN low is standby: the logic is held in reset and idd is the standby figure. EN rising is a power-up, and
// the logic's own reset release and eight settle cycles then run a full calibration.

`timescale 1ns / 1ps

module gg_macro (
    input  real        vdd,      // supply, V
    input  real        inp,      // V++ (bridge output), V
    input  real        inn,      // V+- (bridge output), V
    input  logic [2:0] gt,       // static gain trim; 3'b100 is the nominal gain of 30
    input  logic       clk,      // 32.768 kHz
    input  logic       rst_n,
    input  logic       en,       // static; low is standby
    output real        out,      // V
    output real        idd,      // supply current, A
    output logic       done,
    output logic       cal_err
);

  // FIGURES
  real gain    = 29.9774;
  real t0      = 33.6592;
  real bw_hz   = 36.7232e3;
  real vos     = -0.686938e-3;
  real vn      = 50.6206e-9;
  real nl2     = -0.0075016;
  real nl3     = -0.010137;
  real ref0    = 0.00333333;
  real ref127  = 0.0297916;
  real mid     = 0.503125;
  real cmp_vos = -0.107381e-3;
  real cmp_vn  = 0.125e-3;
  real vdd_min = 0.9;
  real idd_ua = 28.9;
  real idd_standby_ua = 0.1;
  integer seed = 1;

  // The feedback string: tap k sits (7 - k) steps above the bottom resistor (gg_fbstring).
  localparam real RBottom = 7.56e3;
  localparam real RStep   = 59.0;

  // Time step of the output's pole and of the noise sequence
  localparam real DtNs = 250.0;

  initial begin
    void'($value$plusargs("gg_gain=%f", gain));
    void'($value$plusargs("gg_t0=%f", t0));
    void'($value$plusargs("gg_bw_hz=%f", bw_hz));
    void'($value$plusargs("gg_vos=%f", vos));
    void'($value$plusargs("gg_vn=%f", vn));
    void'($value$plusargs("gg_nl2=%f", nl2));
    void'($value$plusargs("gg_nl3=%f", nl3));
    void'($value$plusargs("gg_ref0=%f", ref0));
    void'($value$plusargs("gg_ref127=%f", ref127));
    void'($value$plusargs("gg_mid=%f", mid));
    void'($value$plusargs("gg_cmp_vos=%f", cmp_vos));
    void'($value$plusargs("gg_cmp_vn=%f", cmp_vn));
    void'($value$plusargs("gg_vdd_min=%f", vdd_min));
    void'($value$plusargs("gg_idd_ua=%f", idd_ua));
    void'($value$plusargs("gg_idd_standby_ua=%f", idd_standby_ua));
    void'($value$plusargs("gg_seed=%d", seed));
  end

  // CALIBRATION LOGIC
  logic [6:0] code;
  logic       cmp_clk;
  logic       cmp_q;

  gg_cal u_cal (
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .cmp_q  (cmp_q),
      .code   (code),
      .cmp_clk(cmp_clk),
      .done   (done),
      .cal_err(cal_err)
  );

  // DAC
  real v_ref, v_mid;
  always @* begin
    v_ref = vdd * (ref0 + $itor(code) * (ref127 - ref0) / 127.0);
    v_mid = vdd * mid;
  end

  // GAIN TRIM
  function automatic real beta_rel(input int tap);  // beta(tap)/beta(4)
    return (RBottom + (7 - tap) * RStep) / (RBottom + 3 * RStep);
  endfunction

  function automatic real closed_gain(input int tap);
    real g_ideal, t;
    g_ideal = gain * (1.0 + t0) / t0 / beta_rel(tap);
    t = t0 * beta_rel(tap);
    return g_ideal * t / (1.0 + t);
  endfunction

  // SUPPLY CURRENT
  logic powered;
  assign powered = (en === 1'b1) && (vdd >= vdd_min);
  assign idd = (powered ? idd_ua : idd_standby_ua) * 1.0e-6;

  // AMPLIFIER
  // With EN low the output stage is off and the feedback string pulls OUT to VSS, within the same pole.
  // White input noise over the step's Nyquist band: sigma = vn sqrt(1/(2 dt)). The pole is stepped exactly:
  // out += (target - out)(1 - exp(-2 pi bw dt)).
  real linear, deviation, target, noise_in;
  initial out = 0.0;

  always #(DtNs) begin
    real alpha, sigma;
    sigma    = vn * $sqrt(1.0e9 / (2.0 * DtNs));
    noise_in = sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    alpha    = 1.0 - $exp(-2.0 * 3.14159265358979 * bw_hz * DtNs * 1.0e-9);
    if (vdd < vdd_min) begin
      out = 0.0;
    end else if (!powered) begin
      out = out * (1.0 - alpha);
    end else begin
      linear = closed_gain(gt) * (inp - inn + v_ref - vos + noise_in);
      deviation = linear - v_mid;
      target = linear + nl2 * deviation * deviation + nl3 * deviation * deviation * deviation;
      if (target < 0.0) target = 0.0;
      if (target > vdd) target = vdd;
      out = out + (target - out) * alpha;
    end
  end

  // COMPARATOR
  // StrongARM and SR latch: decides on the rising edge and holds Q until the next one.
  initial cmp_q = 1'b0;

  always @(posedge cmp_clk) begin
    real noise_cmp;
    noise_cmp = cmp_vn * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
    if (!powered) cmp_q <= 1'b0;
    else               cmp_q <= (out - v_mid) > (cmp_vos + noise_cmp);
  end

endmodule

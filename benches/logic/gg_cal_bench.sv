// Self-checking bench of the calibration logic inside the real-number model of the macro.

`timescale 1ns / 1ps

module gg_cal_bench;

  localparam real PeriodNs = 1.0e9 / 32768.0;
  localparam int  DoneEdge = 24;         // rising edges from the release of rst_n to done
  localparam int  FirstStrobeEdge = 11;  // bit 6's second cycle starts on this edge
  localparam int  WatchEdges = 32;       // edges watched after a release
  localparam real MarginMin = 1.0e-3;    // V at OUT; a closer decision is no test of the logic
  localparam real StandbyOutMax = 1.0e-3;  // V at OUT after three cycles with en low

  // MACRO
  real        vdd = 1.2;
  real        inp = 0.15;
  real        inn = 0.15;
  logic [2:0] gt = 3'b100;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  real        idd;
  real        out;
  logic       done, cal_err;

  gg_macro dut (
      .vdd    (vdd),
      .inp    (inp),
      .inn    (inn),
      .gt     (gt),
      .clk    (clk),
      .rst_n  (rst_n),
      .en     (en),
      .out    (out),
      .idd    (idd),
      .done   (done),
      .cal_err(cal_err)
  );

  always #(PeriodNs / 2.0) clk = ~clk;

  // EVENT TIMES
  realtime clk_rises[$], clk_falls[$], strobe_rises[$], strobe_falls[$], done_rises[$];
  logic [6:0] code_at_done;

  always @(posedge clk) clk_rises.push_back($realtime);
  always @(negedge clk) clk_falls.push_back($realtime);
  always @(posedge dut.cmp_clk) strobe_rises.push_back($realtime);
  always @(negedge dut.cmp_clk) if (strobe_falls.size() < strobe_rises.size()) strobe_falls.push_back($realtime);
  always @(posedge done) begin
    done_rises.push_back($realtime);
    #1 code_at_done = dut.u_cal.code;
  end

  int failures = 0;

  task automatic fail(input string name, input string message);
    failures++;
    $display("FAIL %s: %s", name, message);
  endtask

  // REFERENCE SEARCH
  // The same equations as the macro at tap 4, from the model's own figures: OUT = G (imbalance + REF - Vos),
  // clipped to the rails, against MID plus the comparator's offset.
  function automatic real settled_out(input real imbalance, input int code);
    real v_ref, target;
    v_ref  = vdd * (dut.ref0 + code * (dut.ref127 - dut.ref0) / 127.0);
    target = dut.gain * (imbalance + v_ref - dut.vos);
    if (target < 0.0) target = 0.0;
    if (target > vdd) target = vdd;
    return target;
  endfunction

  task automatic reference_search(input real imbalance, output int code, output logic error,
                                  output real margin);
    real  difference;
    logic q;
    code   = 0;
    margin = 1.0;
    for (int bit_index = 6; bit_index >= 0; bit_index--) begin
      difference = settled_out(imbalance, code | (1 << bit_index)) - vdd * dut.mid - dut.cmp_vos;
      q = difference > 0.0;
      if (!q) code = code | (1 << bit_index);
      if ((difference < 0.0 ? -difference : difference) < margin)
        margin = (difference < 0.0 ? -difference : difference);
    end
    error = (code == 127 && !q) || (code == 0 && q);
  endtask

  // The imbalance that puts MID halfway between the outputs at code and code + 1
  function automatic real centred_imbalance(input int code);
    real v_ref;
    v_ref = vdd * (dut.ref0 + (code + 0.5) * (dut.ref127 - dut.ref0) / 127.0);
    return (vdd * dut.mid + dut.cmp_vos) / dut.gain - v_ref + dut.vos;
  endfunction

  // EDGES AFTER A RELEASE
  // Edge n is the n-th rising edge of clk after rst_n rose.
  function automatic realtime edge_time(input realtime release_time, input int n);
    int count = 0;
    foreach (clk_rises[i])
      if (clk_rises[i] > release_time) begin
        count++;
        if (count == n) return clk_rises[i];
      end
    return -1.0;
  endfunction

  function automatic realtime fall_after(input realtime moment);
    foreach (clk_falls[i]) if (clk_falls[i] > moment) return clk_falls[i];
    return -1.0;
  endfunction

  function automatic int edges_until(input realtime release_time, input realtime moment);
    int count = 0;
    foreach (clk_rises[i]) if (clk_rises[i] > release_time && clk_rises[i] <= moment) count++;
    return count;
  endfunction

  // RESET
  // Pull rst_n low a third of a cycle after a rising edge and hold it for three cycles.
  // The flags must fall, the code return to 64 and the comparator rest.
  task automatic hold_reset(input string name);
    realtime start;
    int      strobes;
    @(posedge clk);
    #(PeriodNs / 3.0);
    rst_n   = 1'b0;
    start   = $realtime;
    strobes = strobe_rises.size();
    repeat (3) @(posedge clk);
    #(PeriodNs * 0.7);
    if (dut.u_cal.code !== 7'd64 || done !== 1'b0 || cal_err !== 1'b0)
      fail(name, $sformatf("in reset code %0d, done %b, cal_err %b; expected 64, 0, 0",
                           dut.u_cal.code, done, cal_err));
    else if (strobe_rises.size() != strobes)
      fail(name, $sformatf("cmp_clk pulsed %0d times in reset", strobe_rises.size() - strobes));
  endtask

  // POWER-DOWN
  // Pull en low a third of a cycle after a rising edge, rst_n high, and hold it for three cycles. The search
  // under way must be abandoned: the code back at 64, the flags low, the comparator resting.
  task automatic hold_enable_low(input string name);
    int strobes;
    @(posedge clk);
    #(PeriodNs / 3.0);
    if (dut.u_cal.code === 7'd64 || done !== 1'b0)
      fail(name, $sformatf("code %0d, done %b before en fell: no search under way to abandon",
                           dut.u_cal.code, done));
    en      = 1'b0;
    strobes = strobe_rises.size();
    repeat (3) @(posedge clk);
    #(PeriodNs * 0.7);
    if (dut.u_cal.code !== 7'd64 || done !== 1'b0 || cal_err !== 1'b0 || dut.cmp_clk !== 1'b0)
      fail(name, $sformatf("with en low code %0d, done %b, cal_err %b, cmp_clk %b; expected 64, 0, 0, 0",
                           dut.u_cal.code, done, cal_err, dut.cmp_clk));
    else if (strobe_rises.size() != strobes)
      fail(name, $sformatf("cmp_clk pulsed %0d times with en low", strobe_rises.size() - strobes));

    // The model in standby: OUT pulled low, the standby current drawn
    if (out > StandbyOutMax || idd != dut.idd_standby_ua * 1.0e-6)
      fail(name, $sformatf("with en low OUT %.4f V, idd %.4g A; expected under %.3f V and %.4g A", out, idd,
                           StandbyOutMax, dut.idd_standby_ua * 1.0e-6));
  endtask

  // ONE CALIBRATION
  // Release rst_n, or raise en, 0.7 cycle after a rising edge, watch 32 edges, then hold every check.
  task automatic calibrate(input string name, input real imbalance, input logic by_enable = 1'b0);
    realtime release_time, done_time, slot_start, slot_end;
    int      expected_code, strobes_before, strobes_in_search, strobes_after, done_edge;
    logic    expected_error;
    real     margin;
    int      first_strobe;

    inp = inn + imbalance;
    reference_search(imbalance, expected_code, expected_error, margin);
    if (margin < MarginMin)
      fail(name, $sformatf("a decision lies %.3f mV from MID, closer than %.1f mV", margin * 1e3,
                           MarginMin * 1e3));

    release_time = $realtime;
    if (by_enable) en = 1'b1;
    else           rst_n = 1'b1;
    first_strobe = strobe_rises.size();
    repeat (WatchEdges) @(posedge clk);
    #(PeriodNs / 4.0);

    // done
    done_time = -1.0;
    foreach (done_rises[i]) if (done_rises[i] > release_time && done_time < 0.0) done_time = done_rises[i];
    if (done_time < 0.0) begin
      fail(name, $sformatf("done never rose in %0d cycles", WatchEdges));
      done_time = $realtime;
    end else begin
      done_edge = edges_until(release_time, done_time);
      if (done_edge != DoneEdge || edge_time(release_time, done_edge) != done_time)
        fail(name, $sformatf("done rose %0.3f cycles after the release, on edge %0d; expected edge %0d",
                             (done_time - release_time) / PeriodNs, done_edge, DoneEdge));
    end

    // code and error flag
    if (dut.u_cal.code !== expected_code[6:0])
      fail(name, $sformatf("code %0d; the reference search gives %0d", dut.u_cal.code, expected_code));
    if (cal_err !== expected_error)
      fail(name, $sformatf("cal_err %b at code %0d; expected %b", cal_err, dut.u_cal.code, expected_error));

    // one strobe a bit, in the second half of the bit's second cycle
    strobes_in_search = 0;
    strobes_after = 0;
    for (int i = first_strobe; i < strobe_rises.size(); i++)
      if (strobe_rises[i] < done_time) strobes_in_search++;
      else strobes_after++;
    if (strobes_in_search != 7) begin
      fail(name, $sformatf("%0d cmp_clk pulses before done; expected 7", strobes_in_search));
    end else begin
      for (int bit_step = 0; bit_step < 7; bit_step++) begin
        slot_start = fall_after(edge_time(release_time, FirstStrobeEdge + 2 * bit_step));
        slot_end   = edge_time(release_time, FirstStrobeEdge + 2 * bit_step + 1);
        if (strobe_rises[first_strobe + bit_step] < slot_start
            || first_strobe + bit_step >= strobe_falls.size()
            || strobe_falls[first_strobe + bit_step] > slot_end
            || strobe_falls[first_strobe + bit_step] < strobe_rises[first_strobe + bit_step]) begin
          fail(name, $sformatf("cmp_clk pulse for bit %0d lies outside the second half of its second cycle",
                               6 - bit_step));
          break;
        end
      end
    end
    if (strobes_after != 0)
      fail(name, $sformatf("%0d cmp_clk pulses after done", strobes_after));

    // powered
    if (idd != dut.idd_ua * 1.0e-6)
      fail(name, $sformatf("idd %.4g A after done; expected %.4g A", idd, dut.idd_ua * 1.0e-6));

    // nothing moves after done
    if (done !== 1'b1 || dut.u_cal.code !== code_at_done)
      fail(name, $sformatf("after done: done %b, code %0d, %0d at done", done, dut.u_cal.code, code_at_done));

    $display("%s: code %0d (reference %0d), cal_err %b, done on edge %0d, %0d cmp_clk pulses", name,
             dut.u_cal.code, expected_code, cal_err, done_edge, strobes_in_search + strobes_after);
  endtask

  // CASES
  // Imbalances centred on codes from one end of the range to the other, and 4 mV beyond each end
  int codes[8] = '{126, 120, 100, 75, 60, 50, 25, 1};

  initial begin
    real imbalances[10];
    string name;

    imbalances[0] = centred_imbalance(127) - 4.0e-3;
    foreach (codes[i]) imbalances[i + 1] = centred_imbalance(codes[i]);
    imbalances[9] = centred_imbalance(-1) + 4.0e-3;

    foreach (imbalances[i]) begin
      name = $sformatf("imbalance %+.2f mV", imbalances[i] * 1e3);
      hold_reset(name);
      calibrate(name, imbalances[i]);
    end

    // reset in mid-search, after bit 3's decision
    hold_reset("first release before the mid-search reset");
    inp = inn + imbalances[6];
    rst_n = 1'b1;
    repeat (17) @(posedge clk);
    hold_reset("mid-search reset");
    calibrate("after mid-search reset", imbalances[6]);

    // power-down in mid-search, after bit 5's decision, then a power-up by en alone
    hold_reset("first release before the mid-search power-down");
    inp = inn + imbalances[3];
    rst_n = 1'b1;
    repeat (15) @(posedge clk);
    hold_enable_low("mid-search power-down");
    calibrate("after mid-search power-down", imbalances[3], 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

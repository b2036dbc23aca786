# Calibration logic: bench, reset test and flow

The calibration logic `gg_cal` releases its reset through a two-stage synchroniser, waits eight cycles for
the bias, then tries bits 6 to 0 for two cycles each and raises `done` on the 24th rising edge after `rst_n`.
EN low (the macro's power-down) resets it exactly as `rst_n` does, through the same synchroniser, so EN's
rise starts a full calibration and `done` rises on the 24th rising edge after it.
We check it in three ways: a self-checking bench around the real-number model of the macro, a reset test of
the RTL alone, and the stock OpenROAD flow on sky130hd. `make logic` runs the first two and `make flow` the
third. In `signoff/gimgauge.toml` they are the command benches `logic` and `flow`.

## Logic bench

`benches/logic/gg_cal_bench.sv` drives the model `gg_macro` (with `gg_cal` inside it) at 1.2 V, tap 4 and
the model's typical figures, with its noise off. For each case the bench computes the expected code by its
own successive-approximation search over the macro's equations (OUT = G (imbalance + REF - Vos), clipped to
the rails, against MID plus the comparator's offset), reading G, Vos, the DAC's end points, MID and the
comparator's offset from the model. Each imbalance is chosen to put MID halfway between two codes' outputs,
so every decision is at least 1 mV from MID at OUT, and the bench fails a case that is not.

| case | imbalance at tt figures | code |
|---|---|---|
| beyond the range, high code | -20.42 mV | 127, cal_err |
| in range | -16.17, -14.67, -9.67, -3.42, +0.33, +2.83, +9.08, +15.08 mV | 126, 120, 100, 75, 60, 50, 25, 1 |
| beyond the range, low code | +19.58 mV | 0, cal_err |
| reset after bit 3's decision, then a full search | +2.83 mV | 50 |
| EN low after bit 5's decision for three cycles, then a full search from EN's rise alone | -9.67 mV | 100 |

Each calibration is held to these checks, and each miss prints a line and adds one to `failures`:

- in reset (three cycles, released 0.7 cycle after a rising edge): code 64, `done` and `cal_err` low, no
  `cmp_clk` pulse;
- `done` rises on the 24th rising edge after the release, not before or after;
- the final code equals the reference search's, and `cal_err` is set exactly when the reference ends at
  code 0 or 127;
- seven `cmp_clk` pulses before `done`, each rising after the falling edge of its bit's second cycle and
  falling by the next rising edge;
- no `cmp_clk` pulse after `done`, and `done` and the code hold until the next reset;
- with EN low: code 64, `done`, `cal_err` and `cmp_clk` low and no `cmp_clk` pulse, the model's OUT under
  1 mV and its supply current the standby figure; after `done`, the supply current the running figure.

## Reset test

`benches/logic/gg_cal_reset.sv` runs `gg_cal` alone with `cmp_q` unknown, as the comparator's latch is at
power-up, until the first `cmp_clk` pulse, and from then on a fixed pattern. The clock runs throughout and
`rst_n` is low for two cycles. Each output bit (code[6:0], `cmp_clk`, `done`, `cal_err`) is sampled a
quarter and three quarters into every cycle, from the end of reset to eight cycles after `done`.
`unknown_outputs` counts the bits that were X or Z in any sample.

## Tests of the checks

`make unit` runs `tests/logic_bench.test.tcl`, which patches a copy of the RTL with each case in
`tests/cases/logic_*.patch` and compares both figures with the count that the slip must give. It takes about
4 s.

| case | failures | unknown_outputs |
|---|---|---|
| the RTL as it stands | 0 | 0 |
| `done` one cycle late | 12 | 0 |
| `cmp_clk` in the first half of the cycle | 12 | 0 |
| `cmp_clk` pulsing after `done` | 12 | 0 |
| no `cal_err` at code 0 | 1 | 0 |
| `cal_err` without reset | 4 | 1 |
| the code without reset | 25 | 7 |
| `cmp_clk` never driven | 34 | 2 |
| EN left out of the reset | 4 | 0 |
| RTL that does not compile, or a missing file | run fails | run fails |

The planted fault `sar_keeps_wrong_level` inverts the comparator level at which a bit is kept, and signoff
must see the row logic_bench fail with it.

## Flow

`flow/config.mk` and `flow/gg_cal.sdc` take `rtl/gg_cal.sv` through the stock flow (`make -f
$FLOW_HOME/Makefile`, read by Yosys's slang front end, `SYNTH_ARGS = -noabc`) with `CORNERS = slow fast`:
ss_n40C_1v28 and ff_n40C_1v95 of sky130_fd_sc_hd, the slowest and fastest hd Liberty. `flow/run.sh` runs it
on two cores in `build/flow` (or under the signoff run's own folder) and `scripts/flow_figures.tcl` reads the
router's final violation count and the finish stage's worst setup and hold slack, which OpenSTA takes over
both corners. `tests/flow_figures.test.tcl` holds the parser to known answers and to missing or garbled
reports.

The constraints follow the pins:

| pin | constraint | reason |
|---|---|---|
| clk | 30517.578 ns | 32.768 kHz |
| every cell and net | derate 0.95 early, 1.05 late | |
| cmp_q | 0 to 5 us after the falling edge | the comparator is strobed on the falling edge; its tail runs at a few uA |
| code[6:0] | within 1 us of the rising edge; 2 pF on code[0] halving to 40 fF on code[6] | the DAC's switch gates, and the amplifier's 45.8 us of settling before the strobe |
| cmp_clk | rise within 1 us of the falling edge; 0.1 pF | the comparator's tail and reset devices |
| done, cal_err | half a period | read by the chip on its next rising edge |
| rst_n | false path | asynchronous; it only clears the synchroniser |

The hd Liberty has no corner at the macro's supply. Its slowest, 1.28 V at -40 C, lies above the macro's
1.1 V, so the flow's slack says nothing at 1.1 V. The evidence there is the transistor-level `cal` runs at
ss_cold, ss_hot and ff_hot_1v1, which run this RTL in d_cosim and calibrate.

## Results

| figure | limit | result | run |
|---|---|---|---|
| logic.failures | 0 | 0 | `signoff sim signoff/gimgauge.toml logic --corner tt`, 2026-12-23 09:11, model |
| logic.unknown_outputs | 0 | 0 | same run, RTL |
| flow.route_violations | 0 | 0 | `signoff sim signoff/gimgauge.toml flow --corner tt`, 2026-12-23 09:11 |
| flow.setup_slack_ns | >= 0 | 978.4 ns | same run, slow corner, code[0] into its 2 pF |
| flow.hold_slack_ns | >= 0 | 0.209 ns | same run, fast corner, rst_pipe[0] to rst_pipe[1] |

Every calibration of the bench ended at its reference code with `done` on edge 24 and seven `cmp_clk`
pulses. The logic bench and reset test take 1 s (1.5 s of CPU). The flow takes 71 s on two cores (84 s user
and 10 s system CPU). The routed block has 135 cells (18 flip-flops, fill excluded) in 1,156 um^2 on a
3,222 um^2 die. In OpenSTA by hand on the same run's final database, one corner at a time, the slow corner
gives 978.4 ns of setup and 2.03 ns of hold slack and the fast corner 997.7 ns and 0.21 ns, so the flow's
figures are the worst of the two.

In the `signoff run signoff/gimgauge.toml --only faults` of 2026-12-23 08:42, the planted fault
`sar_keeps_wrong_level` was caught by the row logic_bench with 13 failures. Every search ran to the wrong end
(code 0 for the negative imbalances, 127 for the positive ones) and `cal_err` never rose.

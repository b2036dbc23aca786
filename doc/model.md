# The real-number model

The model is one SystemVerilog module with the calibration logic inside it, unchanged. Its analog half is a
handful of equations, each with a parameter that a block run measures at the corner:

```
L    = G (V(INP) - V(INN) + REF - Vos + vn)                linear output, tap 4
OUT  = L + nl2 (L - MID)^2 + nl3 (L - MID)^3               through one pole at the closed-loop bandwidth
REF  = VDD (ref0 + code (ref127 - ref0) / 127)
MID  = VDD mid
Q    = (OUT - MID > Vos_cmp + vn_cmp)                      at each rising edge of cmp_clk
```

The other gain taps scale G and the loop gain T0 by the feedback string's ratio. Below 0.9 V of supply the
output rests at ground and Q at 0. With EN low (standby) the output decays to ground through the same pole, Q
rests at 0, the logic is held in reset and the supply current `idd` is the standby figure; EN's rise is a
power-up, after which the logic's synchroniser and eight settle cycles run a full calibration. With EN high
`idd` is the running figure. Both currents are plusargs (`+gg_idd_ua=`, `+gg_idd_standby_ua=`), defaulting to
the operating point at tt (28.9 uA) and the standby limit (0.1 uA); the model bench sets neither. The noise vn is white at the measured 1 kHz density over the model's 250 ns
step and is filtered by the pole; flicker noise is not modelled. Every parameter is a plusarg (`+gg_gain=`,
and so on), so one compiled model serves every corner.

## Parameters

The model bench measures every parameter at its corner in block runs on the blocks' extractions (in the
run of 2026-12-23 below only the core was drawn; since 2026-12-24 all five are). The DDA runs with gg_bias, gg_fbstring at tap 4, 20 pF on OUT, the comparator
as OUT's load and gg_dac for MID. Its bridge is balanced, and REF comes from a bench source through the DAC's
Thevenin resistance at the code nearest the crossing.

| parameter | unit | measured as |
|---|---|---|
| `vos` | V | the REF that puts OUT at MID (a secant search of operating points to within 100 uV at OUT), less MID/G |
| `gain` | V/V | closed-loop gain at 1 kHz at that REF, differential input as in the `ac` bench |
| `bw_hz` | Hz | -3 dB frequency of the same response |
| `t0` | V/V | loop gain at 1 Hz, by a source between the string's FB and the DDA's FB gate |
| `vn` | V/rtHz | input-referred `.noise` density at 1 kHz, `.options sparse` |
| `nl2`, `nl3` | 1/V, 1/V^2 | cubic least-squares fit of OUT - MID against 13 DC inputs from -9 to +9 mV: with fit terms a1 to a3, nl2 = a2/a1^2 and nl3 = a3/a1^3 |
| `ref0`, `ref127`, `mid` | of VDD | operating points of gg_dac at codes 0 and 127 |
| `cmp_vos` | V | the `comp` bench's offset search, one nominal run |
| `cmp_vn` | V rms | an estimate (below) |

ngspice's devices are silent in transient, so the comparator's noise is an estimate. One transient with no
input gives the integration time t_int (CLK's edge until the pair's drain DP falls to half the supply) and
the input device's drain current and gm at its end. The pair's channel noise in weak inversion, 2qI_D a
device, referred to the input and taken over the integrator's noise bandwidth 1/(2 t_int), gives
vn_cmp^2 = 2 q I_D / (gm^2 t_int). It was 0.12 to 0.14 mV at the five corners with the comparator's schematic,
and 0.100 to 0.118 mV on its extraction in the clean-clone run of 2026-12-24 00:10, about 4 uV at the input;
it leaves out the latch's own noise.

What the model leaves out: the DAC's differential nonlinearity (REF is a straight line between its ends; the
`dac` bench reads 5e-5 LSB), the small difference between REF's gain and the input's gain (the two pairs'
gm ratio), settling of REF through its Thevenin resistance, the bias start-up, and any change of the
parameters with the supply after calibration.

## The model bench

`model` is a command bench (`scripts/model_bench.tcl`) in the macro's configuration, run at every corner
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. It writes its decks in its run folder from the files in
`benches/model/`, `benches/comp.sp` and `benches/cal.sp` (with `benches/macro.inc` and the kit's
sky130_fd_sc_hd__buf_2), runs the block runs, writes `model.plusargs`, compiles the model with the cal
deck's timing (`benches/model/gg_macro_cal.sv`), and calibrates it with the cal deck's bridge imbalance
(read from its include) and the corner's supply and excitation. It then runs the cal deck's macro on
transistors and prints code_model, code_tran and code_err = |code_model - code_tran|, which the
specification's row model_code holds to one code, with the parameters it measured. Any failed simulation,
missing figure or garbled log stops it with a non-zero exit.

In the clean-clone run of 2026-12-24 00:10, every block extracted, code_model and code_tran agreed at every
corner (60, 59, 59, 60, 59) and cmp_vos was +0.26 to +0.56 mV. Results of `signoff sim signoff/gimgauge.toml
model -j 2` of 2026-12-23 (08:46), extracted core:

| corner | code_model | code_tran | code_err | gain | T0 | bandwidth (kHz) | vos (mV) | vn (nV/rtHz) | cmp_vos (mV) | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 59 | 60 | 1 | 29.977 | 33.66 | 36.7 | -0.687 | 50.6 | -0.107 | 84 |
| ss_cold | 59 | 59 | 0 | 29.862 | 33.05 | 27.7 | -0.703 | 51.6 | -0.088 | 87 |
| ss_hot | 59 | 59 | 0 | 30.062 | 35.88 | 29.5 | -0.672 | 56.6 | -0.068 | 65 |
| ff_hot | 60 | 60 | 0 | 29.962 | 29.90 | 49.7 | -0.758 | 50.4 | -0.223 | 61 |
| ff_hot_1v1 | 59 | 59 | 0 | 29.832 | 25.10 | 28.7 | -0.808 | 57.1 | -0.008 | 56 |

Each corner takes one to one and a half minutes of one core, about half of it the transistor calibration; the
whole bench took 5.9 CPU-minutes. At tt the crossing sits 0.003 mV of REF above code 60, so OUT at code 60 is
0.09 mV under MID and the comparator's -0.107 mV offset decides it. The transistors kept code 60 and the
model, whose OUT carries 0.36 mV rms of noise at that decision, dropped it: a one-code difference that the row
allows for exactly such a crossing.

The planted fault `comparator_inputs_swapped` swaps the comparator's inputs in the analog top. The block
runs wire their own comparator and amplifier and do not see it, so only the transistor calibration moves. In
`signoff run signoff/gimgauge.toml --only faults -j 2` of 2026-12-23 (09:22) the patched transistors ended at
code 127 with cal_err at all five corners, while the model kept 59 or 60, so code_err read 67 or 68.

## The calibration sweep

`make cal-sweep` (`scripts/cal_sweep.tcl`, outside CI) takes the model's parameters from the same block runs
through its own configuration, `sweep/sweep.toml`, and the spread of the amplifier's offset, MID's ratio and
the comparator's offset from mismatch runs of `benches/model/offset.sp` and the `comp` bench at each corner.
It then runs the model over 1000 fixed-seed draws a corner (`benches/model/gg_macro_sweep.sv`): each draw
powers up with the cal deck's timing, calibrates, and reads its residual as the cal bench does, then reads
OUT over +-15,000 microstrain for its gain and INL. The results, misses included, are in the generated record
Calibration sweep of the real-number model, and the residuals' histogram beside it. The model's gain is the
corner's nominal one, so the sweep's gain does not spread with mismatch; the `ac` bench's draws cover that on
transistors.

The run of 2026-12-23 12:11 took 11.6 minutes of wall time and 28 CPU-minutes with six processes
(`CAL_SWEEP_JOBS=6`); an earlier run at 09:03 with two processes took 18 minutes and gave the same figures.
Every draw met the residual and done limits. The record also gives each draw's offset before trim, computed
from its arms and amplifier offset: sigma 0.51 mV over the 5000 draws.

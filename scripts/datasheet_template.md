# gimgauge datasheet

gimgauge is a strain-gauge instrumentation amplifier macro for SKY130 (sky130A) with a gain of 30 V/V from a
1.2 V supply. It reads a full Wheatstone bridge of 1 kOhm gauges and drives the 20 pF sampling capacitor of the
next chip. At power-up it cancels its own offset and the bridge's imbalance together, so its output rests at
mid-supply with no strain. The signal path is a differential difference amplifier (DDA) whose V-- input is a
ratiometric 7-bit DAC, set by a successive-approximation search against a mid-supply tap. The macro is meant
for an energy-harvested wireless strain sensor and draws under 40 uA at 1.2 V and 27 C, bridge excluded.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.1 to 1.3 V |
| VSS | ground | |
| INP, INN | analog input | bridge outputs, common mode near half the excitation (0.15 V) |
| OUT | analog output | VDD/2 with no strain after calibration, 30 V/V on INP - INN, 20 pF load |
| EN | static input | high: on; low: standby, the bias with its start-up, the DAC's string and the output stage off, OUT at VSS, the logic held in reset; its rise is a power-up followed by a calibration |
| GT0, GT1, GT2 | static input | gain-trim tap, binary; tap 4 (GT2 high, GT1 and GT0 low) is the nominal 30 V/V, adjacent taps about 0.75 % apart (see Gain trim) |
| CLK | input | 32.768 kHz calibration clock |
| RST_N | input | active-low reset; its release starts a calibration |
| DONE | output | high once the calibration has ended, until the next reset |
| CAL_ERR | output | high when the search ended at code 127 with the crossing above the DAC's range, or at code 0, where the crossing may also lie between codes 0 and 1 |

D0 to D6 (the offset code from the logic to the DAC), CMP_CLK (the comparator's clock from the logic) and
CMP_Q (the comparator's decision back to the logic) are internal nets of the macro.

## Operating conditions

| condition | range |
|---|---|
| supply | 1.1 to 1.3 V |
| temperature | 0 to 70 C |
| bridge | four active 1 kOhm arms, 0.3 V excitation, gauge factor 2, +-15,000 microstrain (18 mV peak-to-peak at the input), arm mismatch up to +-0.15 % |
| clock | 32.768 kHz |
| load on OUT | 20 pF, not switched before DONE rises |

The bridge's excitation is not the macro's supply, so the supply current below excludes it.

## Calibration

Asserting RST_N clears DONE and CAL_ERR and sets the code to 64, which puts the DAC's output REF at VDD/60.
The release passes two flip-flops, and the logic then waits eight clock cycles for the bias and the amplifier to
settle. The search takes two cycles a bit, from bit 6 down to bit 0: the trial bit is set on a rising edge, the
comparator decides 1.5 periods later, and the bit is kept if OUT is still below the mid-supply tap. DONE rises
24 cycles after the release (0.73 ms) and holds; CAL_ERR rises with it when the search ended at an end code.
REF and the mid-supply tap are both taps of VDD, so the output stays centred on VDD/2 at the supply present
during calibration, and moves little when the supply moves afterwards (see below). A new calibration needs a
new reset or a power-up by EN. The next chip must not switch its sampler onto OUT until DONE rises,
because a sample during the search can flip a decision and leave the offset outside the specification's limit.

## Modes

| mode | EN | what runs | supply current |
|---|---|---|---|
| on | high | the whole macro; a calibration after RST_N's release or EN's rise, then the amplifier | under 40 uA at every corner (below) |
| standby | low | nothing: the bias is pulled off and its start-up cut, the DAC's string is opened at its VDD end, the output stage has no load current; OUT, REF and MID rest at VSS, the comparator's latch is held in reset by CMP_CLK, and the logic is held in reset | under 0.1 uA (below) |

EN is static. Its fall is a power-down at any time, a calibration under way included; its rise is a power-up:
the bias starts from its zero state, the logic's reset is released through the same two flip-flops as
RST_N's, the eight settle cycles cover the bias's start-up, and DONE rises 24 cycles after EN. The `standby`
bench runs the macro with EN high for 50 us, lowers EN and takes the mean supply current 50 to 90 us after
the fall from the transient, with OUT's level; the `enable` bench lowers EN for 100 us in the middle of the
first calibration's search and reads the calibration that follows EN's rise as the cal bench reads its own.

{{corners standby_current standby_current_hot standby_out_low}}

{{corners done_after_enable residual_after_enable}}

{{corners supply_current_corners}}

## Electrical characteristics

Every figure comes from {{macro_run}}, at the five corners of the specification: tt (1.2 V, 27 C), ss_cold
(1.1 V, 0 C), ss_hot (1.1 V, 70 C), ff_hot (1.3 V, 70 C) and ff_hot_1v1 (ff at 1.1 V, 70 C, passives high).
Min and max are taken over every run of a row, and typ is the nominal tt run. Draws are signoff's fixed-seed
mismatch samples. A limit is the specification's or the project's own, as marked. The netlist column is what
signoff simulated: "extracted" means all five analog blocks from the C-only extractions of their drawn layouts,
and "extracted, kit cells from SPICE" the same with the kit's logic buffers (sky130_fd_sc_hd__buf_2, which
drive the code and clock pins in the benches) from the kit's SPICE; the model's, the logic's and the flow's
rows run no transistor netlist.

{{electrical}}

{{left_out}}

## Offset before trim

The offset that the calibration must cancel is read at code 64, before the search, in the `ac` bench's trim
search: OUT's distance from VDD/2 over the gain, referred to the input. It includes the drawn bridge imbalance
of +0.45 mV. The DAC can cancel -15.75 to +16 mV.

{{corners offset_before_trim}}

{{draws offset_before_trim_mismatch}}

## Residual offset against supply

The `supply` bench calibrates the whole macro at 1.2 V, then moves the supply to 1.1 V and on to 1.3 V and
reads (OUT - VDD/2)/30 at each level. REF scales with VDD and the offset that it cancels does not, so the
residual moves by about that offset times (VDD/1.2 V - 1), plus the amplifier's own supply sensitivity. The
limit is the specification's residual limit.

{{corners residual_offset_low_supply residual_offset_high_supply}}

## Offset drift

The `drift` bench calibrates the whole macro at 27 C, holds the code and reads (OUT - VDD/2)/30 at 0 C and at
70 C, at each corner's process and supply. The limit on each reading is the specification's offset limit; the
drift is the slope between the two readings.

{{drift drift_residual_cold drift_residual_hot}}

## Gain trim

GT2 to GT0 select one of eight taps of the feedback string. The `taps` bench calibrates on tap 4 and then
reads the closed-loop gain at 1 kHz on every tap at that code, at every corner; the steps are the ratios of
adjacent taps.

{{taps}}

## Supply rejection

The `psrr` bench excites the bridge from its own source, finds the calibrated code with the same search as the
logic's, and puts a tone on VDD alone at 50 Hz, 1 kHz and 100 kHz. REF and the mid-supply tap are taps of VDD,
so the trimmed output should follow VDD/2; OUT - VDD/2, divided by the closed-loop gain at the same frequency,
is the input-referred error, and the rejection is the tone over that error. The bridge's imbalance (+0.45 mV
here) is cancelled by a ratiometric REF, so it returns as that imbalance times the tone over VDD, 67.8 dB at
1.1 V alone; the amplifier's own output follows the supply a few per cent short of VDD/2, and the two add.
At 1 kHz the output's lag behind REF's share of the tone adds a term in quadrature. Above the closed-loop
bandwidth the output no longer follows, so 100 kHz is reported against the same limit. The rows at 50 Hz
and 1 kHz are missed at some corners and stand open in `signoff/pending` with three recorded attempts.

{{corners psrr_50hz psrr_1khz psrr_100khz}}

## Common-mode rejection

CMRR at 50 Hz is measured at the calibrated code, found by the same search as the logic's, with no input and
with +-9 mV of DC input (full-scale strain) after calibration; the worse of the two signs is the full-scale
figure.

{{corners cmrr_corners cmrr_full_scale}}

{{draws cmrr_50hz cmrr_mismatch_corners}}

## Curves

Each curve is from a `make plots` run at tt with all five blocks extracted (2026-12-24 06:26 UTC); its title
names the bench and the run.

![Power-up calibration at tt](plot_calibration.png)

The supply ramps from 0 to 1.2 V in 100 us and RST_N is released 100 us after it crosses 1.1 V. The short
spike of the code at the first decision is bits 6 and 5 crossing in the same 10 ns edge, read mid-edge.

![Closed-loop gain and loop gain at tt](plot_gain.png)

![Input noise density at tt](plot_noise.png)

## Area

Every block is drawn, and each area is its layout's outline from the LVS of its own sign-off run; the
analog macro's is the outline of gg_analog, which places and wires the five blocks, from the LVS of the
whole macro. The calibration logic is placed by the digital flow and is not in this total.

{{area}}

The macro's LEF obstructs nwell, li1 and metal 1 to 4 over its drawn extent and leaves metal 5 to the chip.
Its release GDS (`make fill`) adds fill blockage on metal 1 to 5 (GDS 62/24, 105/52, 107/24, 112/4 and
117/4) over the core's two rings with every matched row inside them and Cc, the feedback string's units and
the DAC's resistor array with its dummy ring, 108,575 um^2 on each layer, so that the chip's metal fill keeps
off the matched devices. Diffusion and poly fill are not blocked. The GDS that sign-off judges carries no
blockage, since Magic's sky130A technology reads it back as obstruction types on the metal planes and then
misjudges both DRC and extraction. Magic's antenna check of the macro (`make antenna`) finds no net over the
kit's ratios; the nearest, the comparator's input gates on metal 2, is at 138.5 : 1 against 400 (both
figures from the `make test` of the clean-clone `.ci/run` of 2026-12-24 07:03 UTC (commit 7c3aeb1)).

## Model sweep

{{sweep}}

## Runs

{{runs}}

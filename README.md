# rota-logband

rota-logband is a second-order log-domain low-pass filter for the I or Q baseband of a
narrowband 2.4 GHz receiver, on SKY130. It takes the mixer's output as a current, filters it
with a Butterworth response whose cutoff a 3-bit code sets from 250 kHz to 2 MHz (1 MHz by
default), and delivers the filtered current to the next stage. It runs from 1.62 V to 1.98 V
over -40 C to 85 C.

Every translinear element is a high-bandwidth translinear element (HBTE): a wide
nfet_01v8_lvt in weak inversion sets the exponential law, and a local amplifier with a
tracking source follower drives its gate, so that the loop and not the device's own gate
capacitance sets its speed.

```
 mixer            rota_input                 rota_core                                rota_expander
 I_mix + i --iin--> regulated cascode --in--> cell 1: D1 M1a M1b R1 N1, C1 91 pF       copy of R2 under
 20k || 2p          + I_B = 7 I_U             N1 --loop mirror--> D2, I_Y out of D2     a regulated cascode,
                    lvt PMOS mirror           cell 2: D2 M2a M2b R2 N2, C2 91 pF --gr2-> less I_B - I_Y --iout--> next stage
                                                N2 feeds back into D1; rail driver holds vr at 0.50 V
 PTAT 1 uA --iref--> rota_bias: reference, 3-bit DAC, I_T into itn, bias lines, vcref, vinref, vrg
```

## Results

The figures come from sign-off runs at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high)
and ff_hot (1.98 V, 85 C, passives low), at code 3 unless a code is named. Each cell gives the
least, the tt and the greatest figure over the corners (for THD the best, tt and worst).

- Schematic: `signoff sim signoff/rota_logband.toml loops filter_ac filter_tran filter_thd
  filter_noise model --schematic`, and `signoff run signoff/rota_logband_schematic.toml` for the
  rows that read device operating points.
- Extracted: `signoff run signoff/rota_logband.toml` after `make layout`, with the drawn core's
  flat extraction (capacitance only) in the schematic top level. Its report calls the rows "met
  on the schematic" because the top level is a schematic; the core it simulates is the
  extraction in build/signoff/rota_logband/netlists/rota_core.spice.
- Model: the model bench of the extracted run, which fills the real-number model from block
  runs at each corner and runs it in Icarus (no mismatch).

| Row | Specification | Schematic min / tt / max | Extracted min / tt / max | Model min / tt / max | Status |
|---|---|---|---|---|---|
| HBTE error from its exponential, 10 nA to 10 uA (tt) | at most 5% | 4.71% (loopless device 4.77%) | schematic only (the HBTE is not drawn alone) | | met |
| HBTE local-loop phase margin at 1 uA | at least 45 deg | 56.7 / 57.3 / 58.6 deg | schematic only | | met |
| HBTE local-loop phase margin at 16 uA | at least 45 deg | 58.8 / 58.9 / 59.4 deg | schematic only | | met |
| Phase margin of the other loops | at least 45 deg | 57.8 / 60.4 / 64.9 deg | 57.7 / 60.4 / 64.9 deg | | met |
| Passband gain at 100 kHz | -2 dB to 2 dB | -0.76 / -0.25 / +0.01 dB | -0.52 / -0.24 / -0.14 dB | | met |
| Rejection at 4 MHz against 100 kHz | at least 18 dB | 22.6 / 24.0 / 25.3 dB | 23.0 / 24.0 / 24.8 dB | | met |
| Start-up to 1% after the supply ramp | at most 50 us | 35.6 / 41.4 / 47.3 us | 35.8 / 41.4 / 47.4 us | | met |
| Cutoff at code 3, 10 mismatch samples a corner | 750 kHz to 1.25 MHz | 781 / 947 to 1041 / 1179 kHz | 795 / 964 to 1067 / 1197 kHz | 838 / 1006 / 1143 kHz | met |
| Cutoff at code 3, 40 mismatch samples a corner (project) | 750 kHz to 1.25 MHz | 761 / 921 to 1047 / 1180 kHz | 787 / 957 to 1067 / 1197 kHz | | met |
| Mean less and plus three sigma of those 40 (project, stretch) | 750 kHz to 1.25 MHz | 740 kHz at ss_cold to 1209 kHz at ff_hot | 745 kHz at ss_cold to 1216 kHz at ff_hot | | missed at ss_cold |
| Cutoff at code 0 (stretch) | 187.5 kHz to 312.5 kHz | 221 / 267 / 309 kHz | 220 / 265 / 307 kHz | 206 / 248 / 282 kHz | met |
| Cutoff at code 7 (stretch) | 1.5 MHz to 2.5 MHz | 1.79 / 2.17 / 2.45 MHz | 1.84 / 2.22 / 2.48 MHz | 1.71 / 2.05 / 2.33 MHz | met |
| Model cutoff against the transistors, code 3 | within 5% | 0.83 / 0.83 / 1.48% | 1.00 / 1.00 / 1.65% | | met |
| THD, 100 kHz at modulation index 0.5 | at most -40 dBc | -58.0 / -58.0 / -45.7 dBc | -56.5 / -56.5 / -45.0 dBc | not modelled | met (stretch -46 dBc missed at ss_cold) |
| Dynamic range, .noise estimate, 1 kHz to 1 MHz | at least 54 dB | 52.95 / 53.35 / 53.35 dB | 52.89 / 53.30 / 53.30 dB | | open |
| Power at tt | at most 360 uW | 346 uW | 346 uW | | met |
| Least D_1, D_2 current at full scale, 0.9 f_c and 1.41 f_c (project) | at least 0.25 uA | 1.13 / 1.13 / 1.46 uA | not run | | met |
| Least V_DS - V_DSsat of the state sinks, code 7, full scale (project) | at least 50 mV | 104 / 163 / 244 mV | not run | | met |
| Least V_DS of the input common-gate device (project) | at least 0.1 V | 0.138 / 0.498 / 0.839 V | 0.138 / 0.498 / 0.839 V | | met |
| DC output current, codes 0, 3, 7 (project) | 7 uA to 9 uA | 7.27 / 7.94 to 8.11 / 8.78 uA | 7.54 / 7.93 to 8.11 / 8.53 uA | | met |

Rows marked (project) are the project's own. The forty-sample cutoff rows are cutoff_samples40,
which every sample must meet, and cutoff_samples40_3sigma, a stretch row that prints the mean
less and plus three sigma. At ss_cold the mean less three sigma is 745 kHz on the extracted
core, just under the window, so by a normal fit about 0.2% of parts there fall below 750 kHz
before trim. The class-A and sink rows read each device's own current and saturation voltage,
which the extraction renumbers, so they are judged on the schematic only. The planted circuit
faults (a DAC branch drawn with one unit too few, caught by the cutoff row, and the output
cascode's gate on the wrong line, caught by output_dc) are [[fault]] entries of
signoff/rota_logband.toml. Rows not met are listed with their best figures and reasons in
signoff/pending, which CI prints. The noise budget and the three attempts on the dynamic range
are in doc/noise.rst. The datasheet, doc/datasheet.rst, gives the cutoff at every code and
corner, power at every code, the element's speed at its loads and the main curves.

## The drawn core

The core (the two Bernoulli cells with their four HBTEs, the copies and cascodes, the loop
mirror, the sinks and readout units, the tuning and rail filters and the rail driver) is drawn
by `layout/rota_core.tcl` from the kit's Magic device generators. Each diode sits in a
common-centroid group with its copies, the loop mirror and the sinks are common-centroid groups,
and C1 and C2 are two arrays of fifty 30 um MIM units in common centroid inside a dummy ring.
The bias block, the input buffer and the expander stay schematic.

| Figure | Value | Run |
|---|---|---|
| Area | 388,954 um2 (0.39 mm2, bounding box) | `signoff run signoff/rota_core.toml` |
| DRC (KLayout and Magic rules) | clean | `signoff run signoff/rota_core.toml` |
| LVS against spice/rota_core.spice | clean | `signoff run signoff/rota_core.toml` |
| Cutoff of the core alone, bench bias lines (core_cutoff), tt / ss_cold / ff_hot | 1.008 MHz / 844 kHz / 1.142 MHz (limit 750 kHz to 1.25 MHz) | `signoff run signoff/rota_core.toml` |
| Planted layout fault (one copy's gate on the other cell's diode) | caught by LVS | `signoff run signoff/rota_core.toml` |

![rota_core layout](doc/rota_core_layout.png)

`make layout` draws the core into build/layout/rota_core.gds, `make lvs` runs DRC, LVS and
extraction and simulates core_ac on the extraction at one corner, and `make plot-layout` draws
the picture above with KLayout.

## Getting started

You need the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, Magic and Netgen,
Icarus Verilog for the model, KLayout for the layout picture, gnuplot for the datasheet's
curves, Tcl, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. While rows
stand in signoff/pending, a run ends in SIGNOFF OPEN.

Run every bench once at the typical corner:

    make sim CORNER=tt VDD=1.8 TEMP=27

Run the tests:

    make test

Fill the real-number model from block runs at one point and print its cutoff at every code:

    make model CORNER=ss VDD=1.62 TEMP=-40

Other targets: `make element` sweeps one HBTE and its loopless device and prints the fit,
the decades within 5% and the bandwidths at one copy's load and at R_2's load from 30 nA to
10 uA, which sign-off also prints as the stretch rows element_bw_*; `make model-check` runs the model's self-check; `make records` makes the records that
are too long for CI (model parameters at the three corners, the cutoff of the transistors and
of the model at every code and corner, the model's THD against modulation index and its
full-scale step) into build/records/ and build/model/; `make plots` runs the datasheet's
curves on the extracted core and writes the PNGs in doc/; `make blocks` runs the bias and input-buffer benches
at one point; `make layout`, `make lvs` and `make plot-layout` draw, check and picture the core;
`make signoff` runs the sign-off of the whole filter; `make crossings` runs every bench at the
crossings of the ranges (see below). `.ci/run` installs what it needs, runs the tests, draws
the core, runs the sign-off of every configuration in signoff/ and prints signoff/pending.

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | in | mixer current sunk from the pin, 8 uA DC, full scale at modulation index 0.8; held at vinref (0.55 V) |
| iout | out | filtered current sunk from the next stage, 8 uA DC, 0 dB in band; the pin must stay at or above about 0.89 V at 1.62 V (see the datasheet) |
| iref | in | PTAT reference, 1 uA at 27 C, sourced into the pin, which sits near 0.52 V |
| code0..code2 | in | static CMOS levels; f_c = 250 kHz x (code + 1), default code 3 |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Design

The two Bernoulli cells each hold a state node x_k with 91 pF of cap_mim_m3_1 (fifty 30 um
units) returned to the emitter rail vr. An input diode D_k forces its current I_k, its copy M_k
(two elements) injects 2 I_k / p_k into x_k, a readout diode R_k carries I_r = I_D from x_k,
and its copy N_k (half an element) returns I_r p_k / 2, where
p_k = 2 exp((V_xk - V_vr) / (m U_T)). The sink at x_k is I_D + I_r. N_2 feeds back into D_1's
collector and N_1 drives D_2 through a cascoded PMOS mirror, which gives
1 / (tau^2 s^2 + 2 tau s + 2) with tau = C m U_T / I_D. I_D = 2 I_T is PTAT and set by the code,
so the cutoff holds over temperature. In this kit the copy's source slope m is about 1.18, so m
does not cancel.

The two copies in M_k and the half element in N_k lift each state by m U_T ln 2, and vr sits at
0.50 V with every collector at vcref (0.80 V), so the state sinks keep their headroom at code 7
and ff_hot. A fixed I_B = 7 I_U is added at the input, I_Y = 4 I_U is sunk from D_2's collector,
and the expander removes I_B - I_Y, so that D_1 stays in class A for a full-scale tone anywhere
in band down to -40 C while D_2 and N_2 run near 5 uA. The state sinks and the readout units are
degenerated by kit poly resistors and come from one RC-filtered tuning line, so that the line's
noise and errors cancel in the cell gain I_r / I_D.

| Block | Contents |
|---|---|
| rota_hbte | element nfet_01v8_lvt W=360 L=0.25, PMOS-input servo amplifier with an output cascode, PMOS follower with a floor and a bias that tracks the element at about one times, collector capacitor with a lead resistor, feed capacitor |
| rota_core | cells 1 and 2, copies with regulated cascodes, loop mirror with a tracking cascode bias, I_Y, sinks and readout units, tuning and rail-gate filters, rail driver |
| rota_input | regulated cascode at vinref, filtered I_B source, cascoded lvt PMOS mirror, vinref filter |
| rota_bias | reference, bias lines, binary DAC with the 45:7 mirror into itn, vcref, vinref, rail reference and the vrg amplifier |
| rota_expander | copy of R_2 (twice N_2) under a regulated cascode, I_B - I_Y source into the copy's drain |

The whole filter draws 346 uW at tt on the schematic and 346 uW with the extracted core
(filter_tran, the runs named under Results).

Bias lines are gate voltages, each defined by the unit device it biases:

| Line | Unit device | Unit current |
|---|---|---|
| vbn | nfet_01v8 W=2 L=4 | I_U = 1 uA x T/300.15 K |
| vbp | pfet_01v8_lvt W=4 L=4 | I_U |
| vcp | cascode gate for vbp units, about 0.25 V below vdd at the unit's drain | |
| itn | current I_T = (code + 1) x 45/28 uA x T/300.15 K (1.607 uA a step at 27 C) into the core's tuning diode (nfet_01v8 W=64 L=4 over 14 kOhm) | |
| vcn | nfet_01v8_lvt cascode gate that holds N_1's drain near vcref | |
| vrg | gate of one rail-driver unit (nfet_01v8_lvt W=8 L=0.5 at I_U) with its source at 0.51 V | |
| vcref | 0.80 V, collector level of every element | |
| vinref | 0.55 V, input pin level | |

Repeat unit devices rather than widening them: the kit's binned models do not scale the
current with W across bins. In a DC operating point at tt made while rota_bias was designed, an
nfet_01v8 W=16 nf=8 carried 14% more than eight W=2 units.

## Model

model/rota_logband_model.sv is a real-number SystemVerilog model of the whole filter. It reads
like the circuit's equations: each cell's state follows C m U_T dp_k/dt = lambda_M I_k - I_D p_k,
N_2 closes the loop into D_1, the loop mirror drives D_2 less I_Y, the expander copies N_2 and
removes I_B - I_Y, and each element's lag is a first-order pole. It runs in Icarus with a fixed
1 ns step, and model/rota_logband_tb.sv measures its cutoff, passband gain, THD and step response.

tools/model.tcl fills it at each corner from block runs through the corner's models and cells:
I_T at each code from the bias block (tb/model_blocks.spice), I_B and the expander's gain and
offset from the same deck, the element's lag at its three loads over current
(tb/model_element.spice), and the core's cutoff with bench bias lines (tb/core_ac.spice), from
which C m is fitted with the model's own equations. It then runs the whole filter's filter_ac at
the default code and prints fc_error_pct, the model's error against that cutoff. In sign-off
this is the bench model of signoff/rota_logband.toml, and `make model` runs it at one point.
The model is within 1.65% at code 3 at every corner, within 2.7% from code 1 to 5, and 6.0% to
8.1% low at codes 0 and 7 (doc/datasheet.rst). Its elements are ideal exponentials, so it
carries no distortion.

## Notes for the next stage

- At power-up, while the rail vr is still coming up, the output sinks for up to about 3 us
  (ss_cold; about 0.6 us at tt) whatever current your next stage can source, because the filter
  does not limit it. With the testbench's next stage and a reference that is on before the
  supply ramps, it reached 61 uA at ss_cold and 13 uA at tt (filter_tran, extracted run,
  startup_peak_ua) and 105 uA at ss with low passives (make crossings, schematic). A reference
  that comes up with the supply gives more: 68 uA at tt with the same next stage, in a trial of
  filter_tran's deck outside the repository with the reference current scaled by the supply
  during the ramp. The durations come from trials of the same deck, above half the peak. Your
  next stage must tolerate it (doc/failures.rst).
- The DC output current is 7.3 uA to 8.8 uA over the corners and codes on the schematic.

## Crossings

`make crossings` runs every bench once at slow and cold (ss, 1.62 V, -40 C), fast and hot at
low supply (ff, 1.62 V, 85 C), and with the passives against the transistors (ss with low
passives, ff with high passives, both at 1.8 V and 27 C), on the schematic. It writes
build/crossing_*.log. Its results are recorded in doc/crossings.rst.

## Files

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file |
| tb/ | benches, bench parts and the measurement functions they share |
| layout/ | the Magic script that draws the core, and the KLayout script of its picture |
| model/ | the real-number SystemVerilog model and its Icarus bench |
| tools/ | expfit.py (exponential fit and decade count), noisegroups.tcl (grouped noise contributors), simconfig.tcl (configurations for make sim and make plots), model.tcl and model_lib.tcl (the model bench), cutoff_table.tcl (cutoff against code), plots.tcl (the datasheet's curves), device_area.tcl (device area of each block) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review, failures, noise, crossings, the layout picture |
| tests/ | tests of the measurement code and of the model, with their inputs and the planted faults in tests/cases/ |

signoff/rota_logband.toml judges the whole filter with the extracted core,
signoff/rota_logband_schematic.toml the rows that read device operating points on the
schematic, and signoff/rota_core.toml the drawn core alone (DRC, LVS, extraction, core_cutoff
and the planted layout fault).

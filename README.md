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
 I_mix + i --iin--> regulated cascode --in--> cell 1: D1 M1 R1 N1, C1                 2x copy of R2 under
 20k || 2p          + I_B sink                  N1 --loop mirror--> D2                 a regulated cascode,
                    lvt PMOS mirror           cell 2: D2 M2 R2 N2, C2 --gr2----------> less I_B --iout--> next stage
                                                N2 feeds back into D1; rail driver on vr
 PTAT 1 uA --iref--> rota_bias: reference, 3-bit DAC, bias and tuning lines, vcref, vinref
```

## Results

Figures from the sign-off run (`signoff run signoff/rota_logband.toml`) on the schematic at
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 85 C, passives
low), default code 3. Where the specification binds a figure on the extracted layout, it is
still judged on the schematic here, because the core is not drawn yet.

| Row | Specification | Result (worst corner) | Status |
|---|---|---|---|
| HBTE error from its exponential, 10 nA to 10 uA (tt) | at most 5% | 4.54% (loopless device 4.78%) | met |
| HBTE local-loop phase margin at 1 uA | at least 45 deg | 55.8 deg (ss_cold) | met |
| HBTE local-loop phase margin at 16 uA | at least 45 deg | 55.0 deg (ss_cold) | met |
| Phase margin of the other loops | at least 45 deg | 56.3 deg (ff_hot, expander cascode) | met |
| Passband gain at 100 kHz | -2 dB to 2 dB | -0.07 dB (ss_cold) | met |
| Rejection at 4 MHz against 100 kHz | at least 18 dB | 24.7 dB (ss_cold) | met |
| Start-up to 1% after the supply ramp | at most 50 us | 32.6 us (ss_cold) | met |
| Cutoff at code 3, 10 mismatch samples a corner | 750 kHz to 1.25 MHz | 825 kHz to 1.191 MHz | met |
| THD, 100 kHz at modulation index 0.5 | at most -40 dBc | -45.9 dBc (ss_cold) | met |
| Dynamic range, .noise estimate, 1 kHz to 1 MHz | at least 54 dB | 42.1 dB (ss_cold) | open |
| Power at tt | at most 360 uW | 348 uW | met |
| Model cutoff against the transistors | within 5% | no model yet | open |
| Least D_1, D_2 current at full scale, 0.9 f_c | at least 0.25 uA | 0.79 uA (ss_cold) | met |
| Least V_DS of the input common-gate device | at least 0.1 V | 0.159 V (ss_cold) | met |
| DC current of iout, codes 0, 3, 7 | 7 uA to 9 uA | 7.07 uA to 9.17 uA | open at ss_cold, code 0 |

The last three rows are the project's own. Cutoff against code on the same run, without mismatch: 328 kHz,
1.012 MHz and 1.79 MHz at codes 0, 3 and 7 at tt. Codes 0 and 7 are stretch rows, and
code 0 runs high at tt and ff_hot (274 kHz to 375 kHz over the corners, against 187.5 kHz to
312.5 kHz).

Open rows and unbuilt parts are listed, with their best figures and reasons, in
signoff/pending, which CI prints. The noise budget and the attempts on the dynamic range are in
doc/noise.rst.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Tcl, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is
signed off. While rows stand in signoff/pending, a run ends in SIGNOFF OPEN.

Run every bench once at the typical corner:

    make sim CORNER=tt VDD=1.8 TEMP=27

Run the tests:

    make test

Other targets: `make element` sweeps one HBTE and its loopless device and prints the fit,
the decades within 5% and the bandwidths; `make signoff` runs the whole sign-off; `make
crossings` runs every bench at the crossings of the ranges (see below). `.ci/run` installs
what it needs, runs the tests and the sign-off of every configuration in signoff/, and prints
signoff/pending.

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | in | mixer current sunk from the pin, 8 uA DC, full scale at modulation index 0.8; held at vinref (0.55 V) |
| iout | out | filtered current sunk from the next stage, 8 uA DC, 0 dB in band |
| iref | in | PTAT reference, 1 uA at 27 C, sourced into the pin, which sits near 0.4 V |
| code0..code2 | in | static CMOS levels; f_c = 250 kHz x (code + 1), default code 3 |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Design

The two Bernoulli cells each hold a state node x_k with 18.2 pF of cap_mim_m3_1 returned to
the emitter rail vr. An input diode D_k forces its current I_k, its copy M_k injects
I_k / p_k into x_k, a readout diode R_k carries I_r = I_D from x_k, and its copy N_k returns
I_r p_k, where p_k = exp((V_xk - V_vr) / (m U_T)). The sink at x_k is I_D + I_r. N_2 feeds
back into D_1's collector and N_1 drives D_2 through a cascoded PMOS mirror, which gives
1 / (tau^2 s^2 + 2 tau s + 2) with tau = C m U_T / I_D. I_D is PTAT and set by the code, so
the cutoff holds over temperature. In this kit the copy's source slope m is about 1.18, so m
does not cancel, and C m is about 21.5 pF.

A fixed I_B = 10 I_U (10 uA at 27 C) is added at the input and removed in the expander, so
that D_1 and D_2 stay in class A for a full-scale tone anywhere in band, down to -40 C. The
state sinks and the readout currents both come from one RC-filtered tuning line, so that the
filter's noise and the line's errors cancel in the cell gain I_r / I_D.

| Block | Contents | Supply at tt, code 3 |
|---|---|---|
| rota_hbte | element nfet_01v8_lvt W=360 L=0.25, PMOS-input amplifier, tracking PMOS follower, compensation | about 3 I_e + 2.5 uA each |
| rota_core | cells 1 and 2, copies and cascodes, loop mirror, readout mirror, tuning filter, rail driver | |
| rota_input | regulated cascode at vinref, filtered I_B sink, cascoded lvt PMOS mirror | |
| rota_bias | reference diode, bias lines, binary DAC, vcref and vinref | |
| rota_expander | 2x copy of R_2 under a regulated cascode, I_B source into the copy's drain | |

The whole filter draws 348 uW at tt (filter_tran, sign-off run, schematic).

Bias lines are gate voltages, each defined by the unit device it biases:

| Line | Unit device | Unit current |
|---|---|---|
| vbn | nfet_01v8 W=2 L=4 | I_U = 1 uA x T/300.15 K |
| vbp | pfet_01v8_lvt W=4 L=4 | I_U |
| vcp | cascode gate for vbp and tuning units, about 0.25 V below vdd at the unit's drain | |
| vtn | nfet_01v8 W=8 L=8, drain near the state nodes | I_D / 2 = (code + 1) x 0.2875 uA x T/300.15 K |
| vcn | nfet_01v8_lvt cascode gate that holds a copy's drain at vcref | |
| vcref | 0.80 V, collector level of every element | |
| vinref | 0.55 V, input pin level | |

Repeat unit devices rather than widening them: the kit's binned models do not scale the
current with W across bins. In a DC operating point at tt made while rota_bias was designed, an
nfet_01v8 W=16 nf=8 carried 14% more than eight W=2 units.

## Crossings

`make crossings` runs every bench once at slow and cold (ss, 1.62 V, -40 C), fast and hot at
low supply (ff, 1.62 V, 85 C), and with the passives against the transistors (ss with low
passives, ff with high passives, both at 1.8 V and 27 C). It writes build/crossing_*.log.
Its results are recorded in doc/crossings.rst.

## Files

| Path | Holds |
|---|---|
| spice/ | one subcircuit a file |
| tb/ | benches, bench parts and the measurement functions they share |
| tools/ | expfit.py (exponential fit and decade count), simconfig.tcl (configuration for make sim) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failures, noise, crossings |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |

Noise and dynamic range
=======================

The dynamic range of a companding filter depends on its signal, because the noise of a
log-domain cell rises with the current in it. Every dynamic-range figure here is therefore a
``.noise`` estimate at zero signal, and it is labelled as one.

How the figure is taken
-----------------------

filter_noise runs ``.noise`` on the whole filter with the output current at iout turned into a
voltage by a bench transresistance, and with the mixer's current source as the input. ngspice
then refers the output noise to that source, and the deck integrates the input-referred noise
from 1 kHz to 1 MHz. Full scale is a tone at modulation index 0.8 on the 8 uA mixer current,
4.53 uA rms, so

   dr_db = 20 log10(4.53 uA / input noise in A rms).

The mixer's 20 kOhm is kept noiseless and the bench reference is an ideal source, so the figure
is the filter's own. The deck writes every contributor to noise_contributions.txt in its run
folder.

Where the noise comes from
--------------------------

For a class-A Bernoulli cell, a shot-noise current at the state node x_k moves p_k with a
relative variance of q k / (2 C m U_T) over the cell's bandwidth, where k counts the sources in
units of I_D and m is the copy's source slope (about 1.18 in this kit). With I_B added at the
input, full scale at the input is a modulation index of only 0.36 at N_2, and the readout
diodes write their own shot noise onto the gates of N_1 and N_2. The second review of the plan
estimated 52.3 dB at ss_cold from that shot noise alone.

The first cut shows a second mechanism that is larger. The cell gain a = I_r / I_D sets the DC
current of N_2 (9 uA at tt), so white noise on either current moves the output by

   delta i_out / i_out = (delta a_1 / a_1 + delta a_2 / a_2) / 2,

with i_out the 18 uA DC in the output copy. Because I_D is the sink current less I_r, noise on
I_r counts twice in each cell, and a readout current shared by both cells counts in both. Each
nA rms of noise on the shared readout current gives about 16 nA rms at the output.

Contributions to the output noise from 1 kHz to 1 MHz at tt, code 3, from the filter_noise deck
of the sign-off run made after the second attempt (schematic, before the expander's cascode was
regulated), grouped by device:

.. list-table::
   :header-rows: 1

   * - Group
     - Output noise (nA rms)
     - Share of the power
   * - Readout units (the two vtn units that set I_r for both cells)
     - 19.9
     - 39%
   * - Element R_2 with its amplifier
     - 12.0
     - 14%
   * - State sinks of cell 2
     - 8.7
     - 8%
   * - Element R_1 with its amplifier
     - 8.3
     - 7%
   * - Readout mirror diode
     - 8.3
     - 7%
   * - State sinks of cell 1
     - 6.6
     - 4%
   * - Bias generator
     - 6.2
     - 4%
   * - Everything else
     - 11.3
     - 17%
   * - Total
     - 31.7
     - 100%

Attempts
--------

The row is open. The figures below come from ``signoff run signoff/rota_logband.toml`` on the
schematic.

#. First whole circuit: 42.4 dB at ss_cold, 42.5 dB at tt, 42.9 dB at ff_hot. The largest terms were the
   thermal noise of the 0.93 MOhm tuning-line filter resistors (their kT/C moved I_D and I_r
   independently) and the vcref generator, whose noise moved vr while the state capacitors were
   returned to ground.
#. State capacitors returned to vr, and the sinks and the readout currents taken from one
   filtered tuning line, so that both of those terms cancel: 42.1 dB at ss_cold, 42.9 dB at tt,
   43.4 dB at ff_hot (42.8 dB at tt in the last sign-off run, after the expander's change). The same change raised I_B from 8 I_U to 10 I_U for class A at -40 C,
   which lowers the modulation index in the core by 1 dB.

Reaching 54 dB needs about 11 dB more. The gain-setting currents would have to be made
correlated at the device level or much quieter than shot noise, and the core's DC would have to
fall relative to the signal (for example, a fixed current taken out ahead of D_2, as the second
review suggested), or C and I_D would have to rise together. Each of these changes the
architecture, so it is left for a reviewed change of the plan.

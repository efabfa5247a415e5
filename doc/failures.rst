Design failures
===============

Each entry is a failure met while the first cut of the circuit was designed, with its cause and
the fix that was kept.

Input buffer and bias
---------------------

Regulated cascode with a weak amplifier
   The PMOS pair drove the gate of the common-gate device directly and was left with 0.16 V,
   so the loop gain was 8, the pin impedance 300 Ohm and the offset -10 mV. A source follower
   now sits between the amplifier and the gate.

Wide devices standing in for repeated units
   Eight vbn units drawn as one nfet_01v8 W=16 nf=8 carried 9.0 uA instead of 8 uA, and a
   two-unit PMOS source drawn as W=8 nf=2 gave 1.84 uA and moved vcref by 12 mV. The kit's
   binned models do not scale the current with W across bins. Unit devices are now repeated.

Input noise from the I_B sink
   A sink of eight vbn units multiplied the noise of the vbn diode and of the reference chain by
   eight, for 13 nA rms at the input from 1 kHz to 1 MHz. I_B now comes from two vbp units
   through a degenerated 1:4 NMOS mirror whose gate is filtered to 30 kHz (4.0 nA rms).

Degenerated input mirror out of headroom
   A 3 kOhm degenerated mirror left 0.056 V across the common-gate device at the full-scale peak
   at ss_cold, and the mirror went into triode. The mirror is now W=64 L=4 without degeneration,
   which leaves 0.168 V.

Tuning unit at the wrong drain voltage
   The vtn diode sits with its drain at 0.61 V while its users sit near 0.8 V, which put I_T
   1.1% to 1.9% high. The generator device is 1% wider, and the worst code error is 0.61% at tt.

Amplifier load out of headroom at ff_hot
   The degenerated load of the input amplifier lifted the load-diode node at ff_hot and left the
   reference-side device with 0.11 V, for 16 mV of offset. A wider load with 50 kOhm keeps the
   offset within 1.6 mV at every corner.

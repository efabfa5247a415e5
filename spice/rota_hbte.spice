* rota_hbte high-bandwidth translinear element

.subckt rota_hbte c s g e vbn vcref vdd vss

* element
* W/L 1440 keeps IC near 0.01 at 10 uA, L 0.25 keeps DIBL near 3% per 50 mV
xelement c g e vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

* collector capacitor with a lead resistor
* 0.72 pF lifts the crossover to about 20 MHz at 8 uA. The resistor's zero near 130 MHz gives back
* the phase that the smaller capacitor costs against the gate pole at 16 uA.
xcollector lead vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* 1.8 kOhm. At l 0.5 Magic's generator draws a P+ poly.1a error, at 0.8 it is clean.
xlead c lead vss sky130_fd_pr__res_high_po_0p35 l=0.8

* bias from vbn
* a vbn unit four times as long, about 0.29 uA
xref_n pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* About 0.28 uA. The servo must hold the collector at 100 kHz, because a collector that
* follows the gate turns the element's DIBL into distortion; THD at -40 C fell to -39.6 dBc
* at a quarter of this tail.
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 0.55 uA floor, twice the reference so that little of its noise is mirrored into g
xfloor g pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense amplifier
* The pair is a servo that holds the collector at vcref. Above its zero (a few hundred kHz)
* the feed capacitor carries the collector swing straight to the follower gate.
* L 8 keeps the offset from the unequal pair drains under 3 mV
xpair_s load s tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_r amp vcref tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_d load load vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_o fold load vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow, so that fold sits near the load diode at every corner
xcascode amp vcref fold vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.8 pF, well above the collector capacitor, keeps the amplifier's noise gain low
xfeed s amp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate driver
* The follower well sits on vdd. With a fixed well the source conductance is n times gm,
* so the tracking can never cancel it. The raised rail leaves amp room above fold.
* wide lvt follower stays near weak inversion up to 40 uA
xfollow vss amp g vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2

* follower bias that tracks the element
* half an element finger, about 1/50 of the element current with its drain near vdd
xreplica track g e vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
* L 4 matches the diode to the return copy at the drain voltages they see
xtrack_d track track vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The tracking would lower the follower conductance near the crossover. 300 kOhm into the
* 4 pF mirror gate holds it under 0.2 MHz and filters the replica noise out of the band.
xtrack_r track track_filtered vss sky130_fd_pr__res_high_po_0p35 l=300
* 56 times the diode gives about 0.85 times the element current at tt, no ceiling needed
xtrack_s g track_filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=4 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7

* replica current return
* The emitter would otherwise carry the replica current on top of the collector current.
* same size as the tracking diode, 1:1
xreturn_p return track vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 4 keeps the sink saturated with 0.5 V on the emitter
xreturn_d return return vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreturn_s e return vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends rota_hbte

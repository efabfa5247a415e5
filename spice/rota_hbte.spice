* rota_hbte high-bandwidth translinear element

.subckt rota_hbte c s g e vbn vcref vdd vss

* element
* W/L 1440 keeps IC near 0.01 at 10 uA, L 0.25 keeps DIBL near 3% per 50 mV
xelement c g e vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

* collector capacitor
* 0.46 pF sets the loop crossover near 8 MHz at 2.3 uA
xcollector c vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* bias from vbn
* half a vbn unit, 0.5 uA
xref_n pbias vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
* long PMOS diode, 0.5 uA
xref_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 0.125 uA tail puts the servo zero below 1 MHz
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=2.16 ps=2.16
* 1 uA floor keeps the follower alive at the lowest element currents
xfloor g pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* sense amplifier
* The pair is a slow servo that holds the collector at vcref. Above 1 MHz the feed
* capacitor carries the collector swing straight to the follower gate.
* PMOS pair keeps the output low enough for the PMOS follower
xpair_s load s tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
xpair_r amp vcref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* small mirror keeps its pole far above the servo zero
xload_d load load vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
xload_o amp load vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 0.46 pF is about ten times the amplifier output node, so the feed path loses about 10%
xfeed s amp sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* gate driver
* The follower well sits on filtered vcref, not on g. Tied to g it would lose its
* body transconductance; tied to vdd it would push the amplifier output into ground.
* wide lvt follower stays near weak inversion up to 40 uA
xfollow vss amp g well sky130_fd_pr__pfet_01v8_lvt w=320 l=0.35 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
* 100 kOhm and 0.8 pF keep the follower well off the shared vcref line
xwell_r vcref well vss sky130_fd_pr__res_high_po_0p35 l=100
xwell_c well vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* follower bias that tracks the element
* one element finger as replica, about 1/24 of the element current with its drain near vdd
xreplica track g e vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* series devices match the ceiling drop of the output side
xceil_d track_top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.81 l=4 ad=1.10 as=1.10 pd=8.78 ps=8.78
* L 2 keeps the drain-voltage error of the return mirror under 0.4% above 1 uA
xtrack_d track track track_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* The tracking mirror raises the follower bias with g, which cancels most of the
* follower output conductance below its own bandwidth. 130 kOhm into the 2 pF mirror
* gate holds that region under 0.5 MHz, a decade below the loop crossover at every current.
xtrack_r track track_filtered vss sky130_fd_pr__res_high_po_0p35 l=130
* The ceiling caps the tracked bias at 100 uA. Without it g could latch high, where
* the replica would feed more current than the follower can sink.
xceil ceiling pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=20 ad=58.0 as=63.8 pd=405.8 ps=446.4
* 105 times the diode gives about 3 times the element current
xtrack_s g track_filtered ceiling vdd sky130_fd_pr__pfet_01v8_lvt w=210 l=2 nf=10 ad=30.5 as=36.5 pd=212.9 ps=255.5

* replica current return
* The emitter would otherwise carry the replica current on top of the collector current.
* ceiling drop matched to the tracking diode
xceil_r return_top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.81 l=4 ad=1.10 as=1.10 pd=8.78 ps=8.78
* same size as the tracking diode, 1:1
xreturn_p return track return_top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* L 2 keeps the sink saturated with 0.3 V on the emitter
xreturn_d return return vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xreturn_s e return vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16

* wire estimates
cwire_g g vss 10f
cwire_c c vss 5f

.ends rota_hbte

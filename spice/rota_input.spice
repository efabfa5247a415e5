* Regulated-cascode input buffer
.subckt rota_input iin s out vinref vbn vbp vcp vcn vdd vss

* pass the mixer current through the common-gate device
XMcg drain gate iin vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ wide, so its gate stays low enough for the amplifier
Cw_iin iin vss 30f $ wire estimate, pin to common-gate source

* derive I_B from two vbp units
* Five copies give I_B = 10 I_U, so that D_1 and D_2 stay in class A at -40 C, where the PTAT
* I_B is lowest. The sink is degenerated and its gate filtered to about 30 kHz, because
* undegenerated vbn units would pass the bias chain's noise to iin with a gain of ten. Note that vbn and
* vcn are not used here.
XMib_source0 ib_mid0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMib_top0 ib_diode vcp ib_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMib_source1 ib_mid1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMib_top1 ib_diode vcp ib_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMib_diode ib_diode ib_diode ib_diode_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ long, matches the sinks
XRib_diode ib_diode_source vss vss sky130_fd_pr__res_high_po_0p35 l=99.39 $ 0.2 V degeneration at 2 uA
XRib_filter ib_diode ib_gate vss sky130_fd_pr__res_high_po_0p35 l=154.58 $ with the diode and 18 pF, a 30 kHz corner
XCib_filter0 vss ib_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ gate capacitor, 6 pF in inversion
XCib_filter1 vss ib_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ gate capacitor, 6 pF in inversion
XCib_filter2 vss ib_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ gate capacitor, 6 pF in inversion
XMib0 iin ib_gate ib_source0 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of the diode, 2 uA
XRib0 ib_source0 vss vss sky130_fd_pr__res_high_po_0p35 l=99.39 $ 0.2 V degeneration
XMib1 iin ib_gate ib_source1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of the diode, 2 uA
XRib1 ib_source1 vss vss sky130_fd_pr__res_high_po_0p35 l=99.39 $ 0.2 V degeneration
XMib2 iin ib_gate ib_source2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of the diode, 2 uA
XRib2 ib_source2 vss vss sky130_fd_pr__res_high_po_0p35 l=99.39 $ 0.2 V degeneration
XMib3 iin ib_gate ib_source3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of the diode, 2 uA
XRib3 ib_source3 vss vss sky130_fd_pr__res_high_po_0p35 l=99.39 $ 0.2 V degeneration
XMib4 iin ib_gate ib_source4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of the diode, 2 uA
XRib4 ib_source4 vss vss sky130_fd_pr__res_high_po_0p35 l=99.39 $ 0.2 V degeneration

* mirror the common-gate current into the core
XMdiode diode_mid drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ long for flicker noise, wide for headroom at ss_cold
XMdiode_cascode drain vcp diode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ vcp cascode scaled to 18 uA
XMcopy copy_mid drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ matches the diode
XMcopy_cascode out vcp copy_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ vcp cascode scaled to 18 uA
Cw_drain drain vss 20f $ wire estimate, mirror gates

* compare the sense input with vinref
XMtail0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMsense amp s tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ large for flicker noise
XMreference mirror vinref tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ matches the sense device
XMload_diode mirror mirror load_diode_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long load
XRload_diode load_diode_source vss vss sky130_fd_pr__res_high_po_0p35 l=49.21 $ degeneration lowers the load noise
XMload amp mirror load_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long load
XRload load_source vss vss sky130_fd_pr__res_high_po_0p35 l=49.21 $ degeneration lowers the load noise
XCc amp vss sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 $ 1.3 pF, dominant pole near 2.5 MHz crossover

* drive the common-gate device through a follower
* The follower lifts the gate above the amplifier output so the PMOS pair stays saturated.
XMfollower_bias gate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMfollower vss amp gate gate sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ own well, low drop
.ends rota_input

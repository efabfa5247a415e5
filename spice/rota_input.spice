* Regulated-cascode input buffer
.subckt rota_input iin s out vinref vbp vcp vdd vss

* pass the mixer current through the common-gate device
XMcg drain gate iin vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64 $ wide, so its gate stays low enough for the amplifier
Cw_iin iin vss 30f $ wire estimate, pin to common-gate source

* derive I_B from one vbp unit
* Seven units give I_B = 7 I_U. Each drops 0.3 V on its share of the source resistor, which
* keeps its own noise power under a fifth of its shot noise. The gate line is filtered to about
* 30 kHz, because the generator passes the noise of vbp with a gain of seven.
XMib_source ib_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMib_top ib_diode vcp ib_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMib_diode ib_diode ib_diode ib_diode_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit
XRib_diode0 ib_diode_source ib_diode_r0 vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_diode1 ib_diode_r0 ib_diode_r1 vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_diode2 ib_diode_r1 ib_diode_r2 vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_diode3 ib_diode_r2 ib_diode_r3 vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_diode4 ib_diode_r3 ib_diode_r4 vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_diode5 ib_diode_r4 ib_diode_r5 vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_diode6 ib_diode_r5 vss vss sky130_fd_pr__res_high_po_0p35 l=43 $ resistor unit, seven against one on the sink
XRib_filter ib_diode ib_gate vss sky130_fd_pr__res_high_po_0p35 l=100 $ with the diode and 12 pF, a 30 kHz corner
XCib_filter0 vss ib_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ gate capacitor, 6 pF in inversion
XCib_filter1 vss ib_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ gate capacitor, 6 pF in inversion
XMib0 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XMib1 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XMib2 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XMib3 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XMib4 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XMib5 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XMib6 iin ib_gate ib_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ I_B unit, I_U
XRib ib_source vss vss sky130_fd_pr__res_high_po_0p35 l=43 $ 0.3 V at 7 I_U

* mirror the common-gate current into the core
* The source resistors use the headroom that is left at the full-scale peak at ss_cold.
XRdiode vdd diode_source vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 3.5 kOhm degeneration
XMdiode diode_mid drain diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=137.28 ps=154.44 $ wide for headroom, long for flicker noise
XMdiode_cascode drain vcp diode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=137.28 ps=154.44 $ vcp cascode scaled to 15 uA
XRcopy vdd copy_source vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ matches the diode
XMcopy copy_mid drain copy_source vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=137.28 ps=154.44 $ matches the diode
XMcopy_cascode out vcp copy_mid vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=137.28 ps=154.44 $ vcp cascode scaled to 15 uA
Cw_drain drain vss 20f $ wire estimate, mirror gates

* filter vinref
* The pin follows vinref and the mixer's 20 kOhm turns its noise into current, so the line is
* filtered here to about 35 kHz. The line itself stays fast for the start-up of rota_bias.
XRvin_filter vinref vin_filtered vss sky130_fd_pr__res_high_po_0p35 l=100 $ with the divider, 330 kOhm
XCvin0 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin1 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin2 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin3 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin4 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin5 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin6 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all
XCvin7 vin_filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 14.6 pF in all

* compare the sense input with vinref
XMtail0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, 4 uA in all
XMsense amp s tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=137.28 ps=154.44 $ weak inversion and large area for noise
XMreference mirror vin_filtered tail vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=16 ad=18.56 as=20.88 pd=137.28 ps=154.44 $ matches the sense device
XMload_diode mirror mirror load_diode_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long load
XRload_diode load_diode_source vss vss sky130_fd_pr__res_high_po_0p35 l=80 $ 0.16 V degeneration lowers the load noise
XMload amp mirror load_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ long load
XRload load_source vss vss sky130_fd_pr__res_high_po_0p35 l=80 $ 0.16 V degeneration lowers the load noise
XCc amp vss sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 $ 1.3 pF, dominant pole near 3 MHz crossover

* drive the common-gate device through a follower
* The follower lifts the gate above the amplifier output so the PMOS pair stays saturated.
XMfollower_bias gate vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ half a vbp unit
XMfollower vss amp gate gate sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ own well, low drop
.ends rota_input

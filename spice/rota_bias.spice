* Bias generator and tuning DAC
.subckt rota_bias iref code0 code1 code2 vbn vbp vcp vtn vtp vcn vcref vinref vdd vss

* hold the reference pin near 0.40 V
XMref iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ weak inversion at 1 uA, so the pin sits near 0.40 V

* start the PMOS side without cascodes
* This branch only sets the copy cascode gate, so its small error does not reach any line.
XMstart_sink start_gate iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ reference copy
XMstart_diode start_gate start_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMstart_copy ref_cascode start_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit

* set the copy cascode gate one cascode drop above the reference
XMcascode_top ref_cascode ref_cascode cascode_mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ replica of the copy cascodes
XMcascode_bottom cascode_mid cascode_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ replica of the reference, copy drains match the pin

* drop vcp by I_U R below vdd
XRcp vdd cp_top vss sky130_fd_pr__res_high_po_0p35 l=249.92 $ 0.25 V at I_U
XMcp_diode vcp vcp cp_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ same as the cascode it biases
XMcp_cascode vcp ref_cascode cp_sink vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode
XMcp_sink cp_sink iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ reference copy

* build vbp from four units
* Four units in parallel quarter the noise power that vbp passes on to the I_B sink.
XMbp_diode0 bp_mid0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbp_top0 vbp vcp bp_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbp_cascode0 vbp ref_cascode bp_sink0 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode
XMbp_sink0 bp_sink0 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ reference copy
XMbp_diode1 bp_mid1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbp_top1 vbp vcp bp_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbp_cascode1 vbp ref_cascode bp_sink1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode
XMbp_sink1 bp_sink1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ reference copy
XMbp_diode2 bp_mid2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbp_top2 vbp vcp bp_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbp_cascode2 vbp ref_cascode bp_sink2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode
XMbp_sink2 bp_sink2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ reference copy
XMbp_diode3 bp_mid3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbp_top3 vbp vcp bp_mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbp_cascode3 vbp ref_cascode bp_sink3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode
XMbp_sink3 bp_sink3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8 $ reference copy

* mirror one unit into the vbn diode
XMbn_source bn_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbn_top vbn vcp bn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit

* stack vcn on vcref
XMcr_source0 cr_mid0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMcr_top0 vcn vcp cr_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMcr_source1 cr_mid1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMcr_top1 vcn vcp cr_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMcn_diode vcn vcn vcref vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ vcn cascode scaled to 2 I_U
XRcr vcref cr_diode vss sky130_fd_pr__res_high_po_0p35 l=34.66 $ PTAT drop offsets the diode drift
XMcr_diode cr_diode cr_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ slightly falling drop at 2 I_U
XCcr vcref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds vcref against gate kickback

* divide a zero-drift diode drop to vinref
XMin_source0 in_mid0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMin_top0 in_diode vcp in_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMin_source1 in_mid1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMin_top1 in_diode vcp in_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMin_diode in_diode in_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ drop nearly flat over temperature at 2 I_U less the divider
XRin_top in_diode vinref vss sky130_fd_pr__res_high_po_0p35 l=139.53 $ divider to 0.55 V
XRin_bottom vinref vss vss sky130_fd_pr__res_high_po_0p35 l=661.37 $ divider to 0.55 V
* Noise on vinref reaches iin through the 20 kOhm mixer, so the divider is filtered to about 150 kHz.
XCin vinref vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF

* sum the DAC branches into the vtp diode
XMdac_unit dac_unit iref vss vss sky130_fd_pr__nfet_01v8_lvt w=18.4 l=8 nf=2 ad=2.668 as=5.336 pd=19.56 ps=39.12 $ always-on unit, 0.2875 of the reference
XMdac_unit_cascode dac_unit_top ref_cascode dac_unit vss sky130_fd_pr__nfet_01v8_lvt w=2.875 l=1 ad=0.8337 as=0.8337 pd=6.91 ps=6.91 $ copy cascode at unit density
XMdac_unit_switch vtp vdd dac_unit_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ always on, matches the bit switches
XMdac0 dac0 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=18.4 l=8 nf=2 ad=2.668 as=5.336 pd=19.56 ps=39.12 $ 1 unit
XMdac0_cascode dac0_top ref_cascode dac0 vss sky130_fd_pr__nfet_01v8_lvt w=2.875 l=1 ad=0.8337 as=0.8337 pd=6.91 ps=6.91 $ copy cascode at unit density
XMdac0_switch vtp code0 dac0_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ small, low leakage when off
XMdac1 dac1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=36.8 l=8 nf=4 ad=5.336 as=8.004 pd=39.12 ps=58.68 $ 2 units
XMdac1_cascode dac1_top ref_cascode dac1 vss sky130_fd_pr__nfet_01v8_lvt w=5.75 l=1 ad=1.667 as=1.667 pd=12.66 ps=12.66 $ copy cascode at unit density
XMdac1_switch vtp code1 dac1_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ small, low leakage when off
XMdac2 dac2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=73.6 l=8 nf=8 ad=10.67 as=13.34 pd=78.24 ps=97.8 $ 4 units
XMdac2_cascode dac2_top ref_cascode dac2 vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=1 ad=3.335 as=3.335 pd=24.16 ps=24.16 $ copy cascode at unit density
XMdac2_switch vtp code2 dac2_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ small, low leakage when off
Cw_dac vtp vss 20f $ wire estimate, DAC sum across the array

* bias the vtp diode under its cascode
XMtp_diode tp_mid vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ vtp unit
XMtp_top vtp vcp tp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode

* copy vtp into the vtn unit
* The unit's drain is held near the state nodes by a cascode on vcref, because its only users
* are the uncascoded state sinks; any drain mismatch there moves the loop gain four times over.
XMtn_source tn_mid vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ vtp unit
XMtn_top vtn vcp tn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMtn_cascode vtn vcref tn_drain vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ puts the drain at 0.26 to 0.38 V, tracking vr over the corners
XMtn_diode tn_drain vtn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ vtn unit
.ends rota_bias

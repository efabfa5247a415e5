* Bias generator and tuning DAC
.subckt rota_bias iref code0 code1 code2 vbn vbp vcp vcn vcref vinref vrg itn rg_source rg_sense vdd vss

* degenerate the reference and cascode its drain
* The 0.1 V source drop cuts the noise of the reference and of every copy to about a third of
* their shot noise. It lifts the pin to 0.52 V, where the bench's 100 MOhm takes 0.5% of iref.
XMref_cascode iref ref_cascode ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode at 1 uA
XMref_clamp iref iref ref_drain vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ holds the pin down until ref_cascode is up, off in operation
XMref0 ref_drain iref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, four make iref
XMref1 ref_drain iref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, four make iref
XMref2 ref_drain iref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, four make iref
XMref3 ref_drain iref ref_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, four make iref
XRref ref_source vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at 1 uA

* drop vcp by I_U R below vdd
* This branch has no copy cascode, so it starts the rest of the block.
XRcp vdd cp_top vss sky130_fd_pr__res_high_po_0p35 l=249.92 $ 0.25 V at I_U
XMcp_diode vcp vcp cp_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ same as the cascode it biases
XMcp_sink0 vcp iref cp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XMcp_sink1 vcp iref cp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XMcp_sink2 vcp iref cp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XMcp_sink3 vcp iref cp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XRcp_sink cp_source vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches the reference

* set the copy cascode gate
XRcs0 vdd cs_mid vss sky130_fd_pr__res_high_po_0p35 l=249.92 $ twice R_cp halves the current
XRcs1 cs_mid cs_top vss sky130_fd_pr__res_high_po_0p35 l=249.92 $ twice R_cp halves the current
XMcs_source ref_cascode vcp cs_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ mirror of the vcp diode, about I_U/2
XMcascode_diode ref_cascode ref_cascode cascode_mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ replica of the copy cascodes
XRcascode cascode_mid vss vss sky130_fd_pr__res_high_po_0p35 l=600 $ copy drains near 0.3 V, clear of the DAC headroom at ss_cold

* build vbp from one unit
XMbp_diode bp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbp_top vbp vcp bp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbp_cascode vbp ref_cascode bp_sink vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode at 1 uA
XMbp_sink0 bp_sink iref bp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XMbp_sink1 bp_sink iref bp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XMbp_sink2 bp_sink iref bp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XMbp_sink3 bp_sink iref bp_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit
XRbp_sink bp_source vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches the reference
XCbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ gate capacitor, 3.4 pF

* mirror one unit into the vbn diode
XMbn_source bn_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMbn_top vbn vcp bn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XMbn_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit

* stack vcn on vcref
* The unit has no cascode, because vcn reaches 1.47 V at ss_cold. Only vcref depends on its current.
XMcr_source vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMcn_diode vcn vcn vcref vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ vcn cascode at half its density
XRcr vcref cr_diode vss sky130_fd_pr__res_high_po_0p35 l=60 $ PTAT drop offsets the diode drift
XMcr_diode cr_diode cr_diode vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ density of the former 2 I_U diode
XCcr vcref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds vcref against gate kickback

* feed the zero-drift diode
* The sources are degenerated like the vcp diode, so they add little noise of their own.
XRzd_feed0 vdd zd_top0 vss sky130_fd_pr__res_high_po_0p35 l=249.92 $ matches R_cp
XMzd_feed0 zero_drift vcp zd_top0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ mirror of the vcp diode
XRzd_feed1 vdd zd_top1 vss sky130_fd_pr__res_high_po_0p35 l=249.92 $ matches R_cp
XMzd_feed1 zero_drift vcp zd_top1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ mirror of the vcp diode

* divide the zero-drift level to vinref and the rail reference
* At this size and current the diode's process and temperature drifts cancel between the corners,
* so vinref stays within 1.5 mV. Its noise is filtered in rota_input, not here, so that the line
* starts within 10 us.
XMzd_diode zero_drift zero_drift vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=16 ad=1.044 as=1.044 pd=8.36 ps=8.36 $ drift-free near 0.76 V at about 1.3 uA
XRdiv_top zero_drift vinref vss sky130_fd_pr__res_high_po_0p35 l=343.0 $ vinref 2 mV under 0.55 V, for the input amplifier's offset
XRdiv_bottom vinref vss vss sky130_fd_pr__res_high_po_0p35 l=901.4 $ divider current about 0.6 uA

* divide the zero-drift level to the rail reference on its own
* The vinref filter in rota_input loads the divider above for about 30 us after power-up, so
* the rail reference has a divider of its own. It takes a tenth of the zero-drift current, and
* the divider above nine tenths, so the diode current is that of one divider.
XRrail_top zero_drift rail_reference vss sky130_fd_pr__res_high_po_0p35 l=3655 $ rail reference 0.51 V, the replica lands at 0.50 V
XRrail_bottom rail_reference vss vss sky130_fd_pr__res_high_po_0p35 l=7545 $ 11.2 MOhm, about 70 nA

XCzd zero_drift vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
XCin vinref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF

* hold a replica unit's source at the rail reference
* rg_sense is the amplifier's sense input, tied to rg_source at the level above and opened
* only to measure the loop.
XMrg_replica vdd vrg rg_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ rail driver unit
XMrg_sink rg_source vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit, I_U
* Four tail units let vrg slew over the core's rail filter within a few microseconds of the
* supply ramp. With one unit the rail came up last, 40 us after the ramp at ss_cold.
XMota_tail0 ota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMota_tail1 ota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMota_tail2 ota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMota_tail3 ota_tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XMota_reference ota_mirror rail_reference ota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ narrow, so the tail clears vrg
XMota_sense vrg rg_sense ota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ matches the reference side
XMota_load_diode ota_mirror ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ long load
XMota_load vrg ota_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ long load
XCrg vrg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF dominant pole, holds vrg against the core

* sum the DAC branches into the tuning diode
* A unit carries iref/4, so the sum is (code + 1) x I_U/4.
XMdacunit_0 dacunit iref dacunit_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, always-on unit
XRdacunit_0 dacunit_source dacunit_r0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdacunit_1 dacunit_r0 dacunit_r1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdacunit_2 dacunit_r1 dacunit_r2 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdacunit_3 dacunit_r2 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XMdacunit_cascode dacunit_top ref_cascode dacunit vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ copy cascode at unit density
XMdacunit_switch tune_diode vdd dacunit_top vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ always on, matches the bit switches
XMdac0_0 dac0 iref dac0_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 1 unit
XRdac0_0 dac0_source dac0_r0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdac0_1 dac0_r0 dac0_r1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdac0_2 dac0_r1 dac0_r2 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdac0_3 dac0_r2 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XMdac0_cascode dac0_top ref_cascode dac0 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=6.16 ps=6.16 $ copy cascode at unit density
XMdac0_switch tune_diode code0 dac0_top vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long, low leakage when off
XMdac1_0 dac1 iref dac1_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 2 units
XMdac1_1 dac1 iref dac1_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 2 units
XRdac1_0 dac1_source dac1_r0 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XRdac1_1 dac1_r0 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XMdac1_cascode dac1_top ref_cascode dac1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ copy cascode at unit density
XMdac1_switch tune_diode code1 dac1_top vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long, low leakage when off
XMdac2_0 dac2 iref dac2_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 4 units
XMdac2_1 dac2 iref dac2_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 4 units
XMdac2_2 dac2 iref dac2_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 4 units
XMdac2_3 dac2 iref dac2_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ reference unit, 4 units
XRdac2_0 dac2_source vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.1 V at the group current
XMdac2_cascode dac2_top ref_cascode dac2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ copy cascode at unit density
XMdac2_switch tune_diode code2 dac2_top vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ long, low leakage when off
Cw_dac tune_diode vss 20f $ wire estimate, DAC sum across the array

* mirror the sum 45:7 into itn
* Each unit's cascode is 16 times wider and shares its gate line, so the unit keeps about 0.1 V
* of V_SD at every code and corner. Both sides repeat the same unit, cascode and resistor, so the
* ratio is set by counts alone. The ratio puts the nominal cutoff near the middle of its window
* at ss_cold and ff_hot.
XRtune_diode0 vdd tune_diode_r0 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode1 tune_diode_r0 tune_diode_r1 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode2 tune_diode_r1 tune_diode_r2 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode3 tune_diode_r2 tune_diode_r3 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode4 tune_diode_r3 tune_diode_r4 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode5 tune_diode_r4 tune_diode_r5 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode6 tune_diode_r5 tune_diode_r6 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode7 tune_diode_r6 tune_diode_r7 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode8 tune_diode_r7 tune_diode_r8 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode9 tune_diode_r8 tune_diode_r9 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode10 tune_diode_r9 tune_diode_r10 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode11 tune_diode_r10 tune_diode_r11 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode12 tune_diode_r11 tune_diode_r12 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode13 tune_diode_r12 tune_diode_r13 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode14 tune_diode_r13 tune_diode_r14 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode15 tune_diode_r14 tune_diode_r15 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode16 tune_diode_r15 tune_diode_r16 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode17 tune_diode_r16 tune_diode_r17 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode18 tune_diode_r17 tune_diode_r18 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode19 tune_diode_r18 tune_diode_r19 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode20 tune_diode_r19 tune_diode_r20 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode21 tune_diode_r20 tune_diode_r21 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode22 tune_diode_r21 tune_diode_r22 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode23 tune_diode_r22 tune_diode_r23 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode24 tune_diode_r23 tune_diode_r24 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode25 tune_diode_r24 tune_diode_r25 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode26 tune_diode_r25 tune_diode_r26 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode27 tune_diode_r26 tune_diode_r27 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode28 tune_diode_r27 tune_diode_r28 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode29 tune_diode_r28 tune_diode_r29 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode30 tune_diode_r29 tune_diode_r30 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode31 tune_diode_r30 tune_diode_r31 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode32 tune_diode_r31 tune_diode_r32 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode33 tune_diode_r32 tune_diode_r33 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode34 tune_diode_r33 tune_diode_r34 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode35 tune_diode_r34 tune_diode_r35 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode36 tune_diode_r35 tune_diode_r36 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode37 tune_diode_r36 tune_diode_r37 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode38 tune_diode_r37 tune_diode_r38 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode39 tune_diode_r38 tune_diode_r39 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode40 tune_diode_r39 tune_diode_r40 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode41 tune_diode_r40 tune_diode_r41 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode42 tune_diode_r41 tune_diode_r42 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode43 tune_diode_r42 tune_diode_r43 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XRtune_diode44 tune_diode_r43 tune_diode_source vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 45 against 7 on the output
XMtune_diode0 tune_diode_mid0 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode0 tune_diode tune_diode tune_diode_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L
XMtune_diode1 tune_diode_mid1 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode1 tune_diode tune_diode tune_diode_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L
XMtune_diode2 tune_diode_mid2 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode2 tune_diode tune_diode tune_diode_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L
XMtune_diode3 tune_diode_mid3 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode3 tune_diode tune_diode tune_diode_mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L
XMtune_diode4 tune_diode_mid4 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode4 tune_diode tune_diode tune_diode_mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L
XMtune_diode5 tune_diode_mid5 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode5 tune_diode tune_diode tune_diode_mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L
XMtune_diode6 tune_diode_mid6 tune_diode tune_diode_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit, I_T/45
XMtune_diode_cascode6 tune_diode tune_diode tune_diode_mid6 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 16 times the unit W/L

* filter the gate line of the output units
* The corner of about 30 kHz keeps the DAC and reference noise under the shot noise of I_T.
XRtune_filter tune_diode tune_gate vss sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kOhm
XCtune0 vdd tune_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=17.5 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ gate capacitor, 3.0 pF, so that the 45 unit gates leave the corner in place
XCtune1 vdd tune_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=17.5 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ gate capacitor, 3.0 pF, so that the 45 unit gates leave the corner in place

* source I_T into itn
XRtune0 vdd tune_r0 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XRtune1 tune_r0 tune_r1 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XRtune2 tune_r1 tune_r2 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XRtune3 tune_r2 tune_r3 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XRtune4 tune_r3 tune_r4 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XRtune5 tune_r4 tune_r5 vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XRtune6 tune_r5 tune_source vss sky130_fd_pr__res_high_po_0p35 l=1.86 $ resistor unit, 0.25 V at code 7
XMtune0 tune_mid0 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode0 itn tune_diode tune_mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune1 tune_mid1 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode1 itn tune_diode tune_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune2 tune_mid2 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode2 itn tune_diode tune_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune3 tune_mid3 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode3 itn tune_diode tune_mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune4 tune_mid4 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode4 itn tune_diode tune_mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune5 tune_mid5 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode5 itn tune_diode tune_mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune6 tune_mid6 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode6 itn tune_diode tune_mid6 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune7 tune_mid7 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode7 itn tune_diode tune_mid7 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune8 tune_mid8 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode8 itn tune_diode tune_mid8 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune9 tune_mid9 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode9 itn tune_diode tune_mid9 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune10 tune_mid10 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode10 itn tune_diode tune_mid10 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune11 tune_mid11 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode11 itn tune_diode tune_mid11 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune12 tune_mid12 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode12 itn tune_diode tune_mid12 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune13 tune_mid13 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode13 itn tune_diode tune_mid13 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune14 tune_mid14 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode14 itn tune_diode tune_mid14 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune15 tune_mid15 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode15 itn tune_diode tune_mid15 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune16 tune_mid16 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode16 itn tune_diode tune_mid16 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune17 tune_mid17 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode17 itn tune_diode tune_mid17 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune18 tune_mid18 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode18 itn tune_diode tune_mid18 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune19 tune_mid19 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode19 itn tune_diode tune_mid19 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune20 tune_mid20 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode20 itn tune_diode tune_mid20 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune21 tune_mid21 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode21 itn tune_diode tune_mid21 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune22 tune_mid22 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode22 itn tune_diode tune_mid22 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune23 tune_mid23 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode23 itn tune_diode tune_mid23 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune24 tune_mid24 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode24 itn tune_diode tune_mid24 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune25 tune_mid25 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode25 itn tune_diode tune_mid25 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune26 tune_mid26 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode26 itn tune_diode tune_mid26 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune27 tune_mid27 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode27 itn tune_diode tune_mid27 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune28 tune_mid28 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode28 itn tune_diode tune_mid28 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune29 tune_mid29 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode29 itn tune_diode tune_mid29 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune30 tune_mid30 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode30 itn tune_diode tune_mid30 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune31 tune_mid31 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode31 itn tune_diode tune_mid31 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune32 tune_mid32 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode32 itn tune_diode tune_mid32 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune33 tune_mid33 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode33 itn tune_diode tune_mid33 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune34 tune_mid34 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode34 itn tune_diode tune_mid34 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune35 tune_mid35 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode35 itn tune_diode tune_mid35 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune36 tune_mid36 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode36 itn tune_diode tune_mid36 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune37 tune_mid37 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode37 itn tune_diode tune_mid37 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune38 tune_mid38 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode38 itn tune_diode tune_mid38 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune39 tune_mid39 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode39 itn tune_diode tune_mid39 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune40 tune_mid40 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode40 itn tune_diode tune_mid40 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune41 tune_mid41 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode41 itn tune_diode tune_mid41 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune42 tune_mid42 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode42 itn tune_diode tune_mid42 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune43 tune_mid43 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode43 itn tune_diode tune_mid43 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
XMtune44 tune_mid44 tune_gate tune_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ tuning unit
XMtune_cascode44 itn tune_diode tune_mid44 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ same as the diode-side cascode
Cw_itn itn vss 30f $ wire estimate, pin to the core
.ends rota_bias

* rota_core Bernoulli cells
.subckt rota_core in gr2 vr itn vbn vbp vcp vcn vcref vrg rail_drive rail_shunt m1d m1s m2d m2s vdd vss

* tuning diode
* The bias block sources I_T = I_D/2 into itn. The lvt cascode on vrg puts the diode's
* drain at the rail level, where the sinks' drains sit.
XtuneC itn vrgf tune_d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica density of the rail driver, source near 0.5 V
XtuneD tune_d itn tune_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XtuneR tune_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration, 0.08 V at code 3

* tuning line filter, about 50 kHz
* The sinks and the readout generator share this line, so its noise and the generator's
* move I_D and I_r together and cancel in the cell gain I_r/I_D.
XtuneF itn vtnf vss sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kOhm
XtuneCa vss vtnf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XtuneCb vss vtnf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XtuneCc vss vtnf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XtuneCd vss vtnf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XtuneCe vss vtnf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XtuneCf vss vtnf vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF

* readout generator
* One sink unit on the filtered line feeds a degenerated PMOS diode, whose filtered line
* sets the readout units of both cells.
XreadG read_gc vtnf read_gs vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XreadGR read_gs vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XreadGC read_p vrgf read_gc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drain at the rail level, as the sinks
XreadD read_p read_p read_ds vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48 $ readout unit, W/L 16 keeps vtpf clear of the generator cascode at code 7 and -40 C
XreadDR vdd read_ds vss sky130_fd_pr__res_high_po_0p35 l=24 $ readout unit degeneration, 0.13 V at code 3
XreadF read_p vtpf vss sky130_fd_pr__res_high_po_0p35 l=80 $ 80 kOhm, about 50 kHz
XreadCa vdd vtpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XreadCb vdd vtpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XreadCc vdd vtpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XreadCd vdd vtpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XreadCe vdd vtpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XreadCf vdd vtpf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF

* cell 1 input diode and its copies
* Two copies lift x1 by m U_T ln 2 above the rail, for the sinks' headroom.
XD1 in in gd1 vr vbn vcref vdd vss rota_hbte
XM1a m1d gd1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device
XM1b m1d gd1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device

* cell 1 copy cascode, regulated to vcref
* m1s is the amplifier's sense input, tied to m1d at the level above and opened only to measure the loop.
* M1 carries I_D, which the code moves eightfold, so a plain cascode would move its drain with the code.
XM1c vdd m1g m1d vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=126.9 ps=126.9 $ wide, so its gate stays below 1.5 V at 18 uA and -40 C
XM1ar m1ar vcref m1at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, lvt leaves the tail room
XM1as m1g m1s m1at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, sense side
XM1ald m1ar m1ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long so that the offset stays small with the output near vdd
XM1alo m1g m1ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long so that the offset stays small with the output near vdd
XM1at m1at vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit, 1 uA tail
XM1acc m1g vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, dominant pole at the cascode gate, enough at code 0 and -40 C

* cell 1 readout diode and its source
XR1 cr1 cr1 gr1 x1 vbn vcref vdd vss rota_hbte
XRead1a cr1 vtpf read1a_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48 $ readout unit, W/L 16 keeps vtpf clear of the generator cascode at code 7 and -40 C
XRead1aR vdd read1a_s vss sky130_fd_pr__res_high_po_0p35 l=24 $ readout unit degeneration
XRead1b cr1 vtpf read1b_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48 $ readout unit, W/L 16 keeps vtpf clear of the generator cascode at code 7 and -40 C
XRead1bR vdd read1b_s vss sky130_fd_pr__res_high_po_0p35 l=24 $ readout unit degeneration

* cell 1 state sink, I_D + I_r
XSink1a x1 vtnf sink1a_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink1aR sink1a_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XSink1b x1 vtnf sink1b_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink1bR sink1b_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XSink1c x1 vtnf sink1c_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink1cR sink1c_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XSink1d x1 vtnf sink1d_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink1dR sink1d_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration

* cell 1 output copy into the loop mirror
XN1 n1d gr1 vr vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=29.0 pd=185.2 ps=205.8 $ half the element, so x1 sits m U_T ln 2 higher at the same gain
XN1c mi vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the vcn diode density, so n1d sits 10 to 25 mV under vcref and iout stays centred in 7 to 9 uA over the corners

* cell 1 state capacitor, 50 units of 30 um
* The capacitors return to vr, so rail noise moves x1 with the emitters.
XC1_0 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_1 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_2 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_3 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_4 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_5 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_6 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_7 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_8 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_9 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_10 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_11 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_12 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_13 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_14 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_15 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_16 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_17 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_18 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_19 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_20 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_21 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_22 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_23 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_24 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_25 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_26 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_27 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_28 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_29 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_30 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_31 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_32 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_33 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_34 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_35 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_36 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_37 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_38 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_39 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_40 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_41 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_42 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_43 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_44 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_45 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_46 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_47 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_48 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC1_49 x1 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit

* cell 2 input diode and its copies
* Two copies lift x2 by m U_T ln 2 above the rail, for the sinks' headroom.
XD2 c2 c2 gd2 vr vbn vcref vdd vss rota_hbte
XM2a m2d gd2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device
XM2b m2d gd2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device

* cell 2 copy cascode, regulated to vcref
* m2s is the amplifier's sense input, tied to m2d at the level above and opened only to measure the loop.
* M2 carries I_D, which the code moves eightfold, so a plain cascode would move its drain with the code.
XM2c vdd m2g m2d vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=126.9 ps=126.9 $ wide, so its gate stays below 1.5 V at 18 uA and -40 C
XM2ar m2ar vcref m2at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, lvt leaves the tail room
XM2as m2g m2s m2at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, sense side
XM2ald m2ar m2ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long so that the offset stays small with the output near vdd
XM2alo m2g m2ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long so that the offset stays small with the output near vdd
XM2at m2at vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit, 1 uA tail
XM2acc m2g vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, dominant pole at the cascode gate, enough at code 0 and -40 C

* cell 2 readout diode and its source
XR2 cr2 cr2 gr2 x2 vbn vcref vdd vss rota_hbte
XRead2a cr2 vtpf read2a_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48 $ readout unit, W/L 16 keeps vtpf clear of the generator cascode at code 7 and -40 C
XRead2aR vdd read2a_s vss sky130_fd_pr__res_high_po_0p35 l=24 $ readout unit degeneration
XRead2b cr2 vtpf read2b_s vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48 $ readout unit, W/L 16 keeps vtpf clear of the generator cascode at code 7 and -40 C
XRead2bR vdd read2b_s vss sky130_fd_pr__res_high_po_0p35 l=24 $ readout unit degeneration

* cell 2 state sink, I_D + I_r
XSink2a x2 vtnf sink2a_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink2aR sink2a_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XSink2b x2 vtnf sink2b_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink2bR sink2b_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XSink2c x2 vtnf sink2c_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink2cR sink2c_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration
XSink2d x2 vtnf sink2d_s vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32 $ sink unit
XSink2dR sink2d_s vss vss sky130_fd_pr__res_high_po_0p35 l=14 $ sink unit degeneration

* cell 2 feedback copy
* N2 has no cascode, because D1's loop holds its drain at vcref.
XN2 in gr2 vr vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=29.0 pd=185.2 ps=205.8 $ half the element

* cell 2 state capacitor, 50 units of 30 um
* The capacitors return to vr, so rail noise moves x2 with the emitters.
XC2_0 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_1 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_2 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_3 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_4 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_5 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_6 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_7 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_8 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_9 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_10 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_11 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_12 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_13 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_14 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_15 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_16 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_17 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_18 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_19 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_20 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_21 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_22 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_23 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_24 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_25 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_26 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_27 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_28 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_29 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_30 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_31 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_32 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_33 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_34 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_35 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_36 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_37 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_38 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_39 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_40 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_41 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_42 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_43 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_44 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_45 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_46 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_47 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_48 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit
XC2_49 x2 vr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF unit

* loop mirror from N1 into D2
* L 1 and no source degeneration keep mi high enough for N1's cascode at the full-scale peak
* at 1.62 V and -40 C, where the mirror gate sits near 0.96 V.
XloopA loopa_m mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=74.2 as=74.2 pd=549 ps=549 $ W/L 256 keeps mi high at ss_cold
XloopAC mi loop_cg loopa_m vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=147 ps=147 $ a quarter of the mirror W/L
XloopB loopb_m mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=74.2 as=74.2 pd=549 ps=549 $ matches XloopA
XloopBC c2 loop_cg loopb_m vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=147 ps=147 $ a quarter of the mirror W/L

* loop mirror cascode gate
* The mirror's V_SG runs from 0.22 V at ff_hot to 0.66 V at ss_cold, which no fixed cascode
* gate fits. A narrow diode at I_U sits about 0.1 V above the cascode's own V_SG at every
* corner, so the mirror devices keep about 0.1 V of V_SD.
XloopG loop_cg loop_cg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sets the mirror V_SD near 0.1 V
XloopGS loop_cg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit, I_U

* I_Y out of D2's collector
* Four vbp units feed a degenerated diode whose filtered gate sets four degenerated sinks,
* so that D2 and N2 sit near 5 uA while D1 keeps its class-A margin.
XiyPa iy_pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XiyPb iy_pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XiyPc iy_pc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XiyPd iy_pd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XiyPCa iy_d vcp iy_pa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XiyPCb iy_d vcp iy_pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XiyPCc iy_d vcp iy_pc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XiyPCd iy_d vcp iy_pd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XiyD iy_d iy_d iy_ds vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ I_Y unit at 4 uA
XiyDR iy_ds vss vss sky130_fd_pr__res_high_po_0p35 l=75 $ 0.3 V at 4 uA
XiyF iy_d iy_g vss sky130_fd_pr__res_high_po_0p35 l=450 $ with 12 pF, about 30 kHz
XiyCa vss iy_g vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XiyCb vss iy_g vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 6 pF
XiyS c2 iy_g iy_ss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of the I_Y unit
XiySR iy_ss vss vss sky130_fd_pr__res_high_po_0p35 l=75 $ copy of the degeneration

* rail gate filter, about 46 kHz
* vrg carries about 170 uV rms of amplifier noise from 1 kHz to 1 MHz, which would reach the
* output through vr; the filter keeps the start-up near 3 us.
XrgF vrg vrgf vss sky130_fd_pr__res_high_po_0p35 l=300 $ 0.3 MOhm
XrgCa vss vrgf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 5.7 pF
XrgCb vss vrgf vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor, about 5.7 pF

* emitter rail driver, a flipped voltage follower
* vrg is the gate voltage of one follower unit at I_U above 0.50 V, so eight units at
* 8 I_U hold vr at 0.50 V. rail_drive and rail_shunt are tied at the level above and
* opened only to measure the loop.
XrailF0 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF1 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF2 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF3 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF4 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF5 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF6 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailF7 rail_drive vrgf vr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower unit, I_U each
XrailB0 rail_b0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC0 rail_drive vcp rail_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB1 rail_b1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC1 rail_drive vcp rail_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB2 rail_b2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC2 rail_drive vcp rail_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB3 rail_b3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC3 rail_drive vcp rail_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB4 rail_b4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC4 rail_drive vcp rail_b4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB5 rail_b5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC5 rail_drive vcp rail_b5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB6 rail_b6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC6 rail_drive vcp rail_b6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode
XrailB7 rail_b7 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit
XrailBC7 rail_drive vcp rail_b7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp cascode

* compensate the rail loop
* The state capacitors and the element sources load vr with a pole near 3 MHz, which
* the zero of the series branch cancels, so the loop crosses over well above the band.
XrailCx rail_drive vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, dominant pole
XrailCz rail_drive rail_zero sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF
XrailRz rail_zero vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kOhm, zero near 4 MHz

* A regular-threshold shunt keeps rail_drive at least 0.1 V above vr at ff_hot.
XrailH vr rail_shunt vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ sinks the rail current, about 50 uA

.ends rota_core

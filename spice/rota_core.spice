* rota_core Bernoulli cells
.subckt rota_core in gr2 vr vtn vbn vbp vcp vcn vcref rail_drive rail_shunt vdd vss

* tuning line filter, about 28 kHz
* Both the state sinks and the readout currents come from this one filtered line, so the
* filter's own noise moves I_D and I_r together and cancels in the cell gain I_r/I_D.
Xrtn vtn vtnf vss sky130_fd_pr__res_high_po_0p35 l=1000 $ 0.93 MOhm, long enough to keep the MIM small
Xctn vtnf vss sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4 $ 3.0 pF beside 3.9 pF of unit gates

* readout currents from the filtered line
* Two vtn units set I_r; their cascode on vcref holds their drains at the level of the state
* nodes, where the sinks sit, so that sinks and readout units see the same drain voltage.
XUra ur vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, two give I_r = I_D
XUrb ur vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, two give I_r = I_D
XUrc rp vcref ur vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=36.64 ps=54.96 $ two units of the bias block's drain-level cascode
XPda pda rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ readout mirror diode, long for matching and flicker noise
XPdac rp vcp pda vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp unit cascode
XPdb pdb rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ readout mirror diode, long for matching and flicker noise
XPdbc rp vcp pdb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp unit cascode

* cell 1 input diode and copy
XD1 in in gd1 vr vbn vcref vdd vss rota_hbte
XM1 m1d gd1 x1 vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device
XM1c vdd vcn m1d vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.5 ad=0.84 as=0.84 pd=6.96 ps=6.96 $ vcn unit scaled to I_D at code 3

* cell 1 readout diode and its source
* Each mirror unit keeps its own unit cascode, so that its drain sits like the diode units' at every code.
XR1 cr1 cr1 gr1 x1 vbn vcref vdd vss rota_hbte
XP1a pr1a rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ readout mirror unit, two give I_r = I_D
XP1ac cr1 vcp pr1a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp unit cascode
XP1b pr1b rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ readout mirror unit, two give I_r = I_D
XP1bc cr1 vcp pr1b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp unit cascode

* cell 1 state sink and output copy
XS1a x1 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XS1b x1 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XS1c x1 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XS1d x1 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XN1 n1d gr1 vr vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device
XN1c mi vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ vcn unit at 8 uA

* cell 1 state capacitor, 8 equal units
* The state capacitors return to vr, so that rail noise moves x1 and x2 with the emitters and
* leaves every ratio p_k unchanged; returned to ground, rail noise reached the output above 100 kHz.
XC1a x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1b x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1c x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1d x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1e x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1f x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1g x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC1h x1 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit

* loop mirror from N1 into D2
* The mirror input sits one V_SG below vdd. It must clear the N1 cascode at 1.62 V and -40 C and still leave the input cascode some V_SD at 1.98 V and 85 C, which sets W/L near 64.
XLa mb1 mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=4 nf=32 ad=74.2 as=74.2 pd=549 ps=549 $ W/L 64 keeps mi above 0.93 V at ss_cold
XLac mi vcp mb1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=147 ps=147 $ half the unit density leaves this cascode some V_SD at ff_hot
XLb mb2 mi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=4 nf=32 ad=74.2 as=74.2 pd=549 ps=549 $ matches XLa
XLbc c2 vcp mb2 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=147 ps=147 $ matches XLac

* cell 2 input diode and copy
XD2 c2 c2 gd2 vr vbn vcref vdd vss rota_hbte
XM2 m2d gd2 x2 vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device
XM2c vdd vcn m2d vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.5 ad=0.84 as=0.84 pd=6.96 ps=6.96 $ vcn unit scaled to I_D at code 3

* cell 2 readout diode and its source
XR2 cr2 cr2 gr2 x2 vbn vcref vdd vss rota_hbte
XP2a pr2a rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ readout mirror unit, two give I_r = I_D
XP2ac cr2 vcp pr2a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp unit cascode
XP2b pr2b rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ readout mirror unit, two give I_r = I_D
XP2bc cr2 vcp pr2b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vcp unit cascode

* cell 2 state sink and feedback copy
* N2 has no cascode because the element of D1 already holds in at vcref, which would leave a vcn cascode with no drain-source voltage.
XS2a x2 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XS2b x2 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XS2c x2 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XS2d x2 vtnf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ vtn unit, four sink I_D + I_r
XN2 in gr2 vr vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ equal to the element device

* cell 2 state capacitor, 8 equal units
XC2a x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2b x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2c x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2d x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2e x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2f x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2g x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit
XC2h x2 vr sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 $ 2.27 pF unit

* emitter rail driver, a flipped voltage follower
* rail_drive and rail_shunt are tied at the level above and opened only to measure the loop.
XF rail_drive vcref vr vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.5 nf=12 ad=55.7 as=55.7 pd=398 ps=398 $ sets vr near 0.30 V below vcref at 24 uA
XB rb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=24 ad=27.8 as=27.8 pd=220 ps=220 $ about 24 vbp units for the follower transconductance, not critical
XBc rail_drive vcp rb vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=24 ad=27.8 as=27.8 pd=220 ps=220 $ vcp cascode for 24 units
XCx rail_drive vss sky130_fd_pr__cap_mim_m3_1 w=10.9 l=10.9 $ 0.25 pF dominant pole of the rail loop
XCz rail_drive rail_zero sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF with the resistor below
XRz rail_zero vss vss sky130_fd_pr__res_high_po_0p35 l=4.4 $ 5 kOhm, zero near 100 MHz lifts the margin at crossover
XH vr rail_shunt vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ sinks the rail current at 0.3 V

* wire estimates
Cwx1 x1 vss 50f
Cwx2 x2 vss 50f
Cwvr vr vss 150f
Cbp_vr vr vss 0.5p $ bottom-plate estimate of C1 and C2, on the low-impedance rail
Cwgd1 gd1 vss 40f
Cwgr1 gr1 vss 40f
Cwgd2 gd2 vss 40f
Cwgr2 gr2 vss 60f
Cwin in vss 40f
Cwc2 c2 vss 40f
.ends rota_core

* rota_expander output copy
.subckt rota_expander gr2 vr iout s ed vbn vcref vdd vss

* output copy of R2
XE ed gr2 vr vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0 $ twice N2, equal to the element device

* I_B - I_Y returned at the copy's drain
* Three vbn units load a degenerated PMOS diode, and its filtered line sets one equal
* degenerated source into ed, where the regulated cascode holds the node at vcref.
XUa ud vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit
XUb ud vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit
XUc ud vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit
XPd ud ud pds vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ source unit at 3 uA
XPdR vdd pds vss sky130_fd_pr__res_high_po_0p35 l=100 $ 0.3 V at 3 uA
XPf ud pg vss sky130_fd_pr__res_high_po_0p35 l=400 $ with 12 pF, about 30 kHz
XPca vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XPcb vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate capacitor to vdd, about 6 pF
XPs ed pg pss vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ copy of the source unit
XPsR vdd pss vss sky130_fd_pr__res_high_po_0p35 l=100 $ copy of the degeneration

* regulated output cascode
* s is the amplifier's sense input, tied to ed at the level above and opened only to measure the loop.
XEc iout rg ed vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ weak inversion at 11 uA keeps rg near 1.2 V
XAr ar vcref at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, lvt leaves the tail 0.4 V
XAs rg s at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, sense side drives rg down as ed rises
XAld ar ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long so that the offset stays small with rg near vdd
XAlo rg ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load, long so that the offset stays small with rg near vdd
XAt at vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit, 1 uA tail
XAc rg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the loop's dominant pole at rg

* wire estimates
Cwed ed vss 20f
Cwrg rg vss 10f
.ends rota_expander

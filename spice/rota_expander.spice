* rota_expander output copy
.subckt rota_expander gr2 vr iout s ed vbp vcp vbn vcref vdd vss

* output copy of R2
XE ed gr2 vr vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.25 nf=72 ad=104.4 as=107.3 pd=740.9 ps=762.8 $ twice the element device

* fixed bias removed at the copy's drain
* I_B goes into ed, where the regulated cascode holds the node at vcref, so the source keeps
* 0.8 V of headroom and iout sees only the cascode's drain.
* Repeat the vbp unit rather than widen it, because the kit's lvt PMOS current does not scale with W.
XUa bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUb bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUc bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUd bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUe bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUf bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUg bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUh bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUi bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUj bd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XBc ed vcp bd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ vcp cascode for ten units

* regulated output cascode
* s is the amplifier's sense input, tied to ed at the level above and opened only to measure the loop.
XEc iout rg ed vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ weak inversion at 8 uA keeps rg near 1.2 V
XAr ar vcref at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, lvt leaves the tail 0.4 V
XAs rg s at vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ pair, sense side drives rg down as ed rises
XAld ar ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load
XAlo rg ar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ mirror load
XAt at vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ vbn unit, 1 uA tail
XAc rg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF sets the loop's dominant pole at rg

* wire estimates
Cwed ed vss 20f
Cwrg rg vss 10f
.ends rota_expander

* rota_expander output copy
.subckt rota_expander gr2 vr iout vbp vcn vdd vss

* output copy of R2
XE ed gr2 vr vss sky130_fd_pr__nfet_01v8_lvt w=720 l=0.25 nf=72 ad=104.4 as=107.3 pd=740.9 ps=762.8 $ twice the element device
XEc iout vcn ed vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ vcn unit scaled to 18 uA

* fixed bias returned to iout
* Repeat the vbp unit rather than widen it, because the kit's lvt PMOS current does not scale with W.
* The units have no cascode: at ff_hot the next stage holds iout within 0.4 V of vdd, which a
* cascode would push into triode, and L = 4 keeps the error from the drain level near 1%.
XUa iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUb iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUc iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUd iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUe iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUf iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUg iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUh iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUi iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B
XUj iout vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ vbp unit, ten give I_B

* wire estimate
Cwed ed vss 20f
.ends rota_expander

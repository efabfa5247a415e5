* Leaf block of known area, 251 um2
.subckt leaf a b vdd vss
* 4 x 2, fingers do not multiply
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* 10 x 0.5 written over two lines
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ inline comment
* three of 1 x 1
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 x 20
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20
* 0.35 x 100
XR1 a b vss sky130_fd_pr__res_high_po_0p35 l=100
* wire estimate, not drawn
Cw a vss 20f
.ends leaf

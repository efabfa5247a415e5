* Top block with two leaves and 6 um2 of its own, 508 um2
.subckt top in out vdd vss
Xleft in mid vdd vss leaf
Xright mid out vdd vss leaf
XM1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends top

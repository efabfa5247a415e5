* Block with a length that is not a number
.subckt garbled a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4u0 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends garbled

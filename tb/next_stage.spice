* Next-stage load: PMOS cascode current mirror
* pfet_01v8_lvt 40/1 mirrors drop 0.34 V at ff_hot and 0.72 V at ss_cold, which leaves the
* expander's cascode its 0.1 V at 1.62 V and the expander's I_B source its 0.3 V at 1.98 V.
.subckt next_stage in copy vsup
Vcas gc vsup -0.75
XM1 a in vsup vsup sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6
XM2 in gc a vsup sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6
XM3 b in vsup vsup sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6
XM4 copy gc b vsup sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=44.6 ps=44.6
.ends next_stage

HBTE local loop gain with real gate loads

* bench supplies and references
vsupply vdd 0 {vdd}
vcref vcref 0 0.80
vrail vr 0 0.30
vdrain copy_drain 0 0.80
ibias vdd vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* loop break at the sense input of every instance
vinject inject 0 dc 0 ac 1

* input diode D: emitter on the rail, one copy with its source on a state node
.subckt input_config inject vbn vcref vr copy_drain vdd level=1u
iforce vdd c {level}
xhbte c s g vr vbn vcref vdd 0 rota_hbte
lbreak c s 1g
cbreak s inject 1
vstate x 0 0.33
xcopy copy_drain g x 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
* gate and collector wire estimates
cwire_g g 0 20f
cwire_c c 0 20f
.ends input_config

* readout diode R_1: emitter on the 20 pF state node, one copy with its source on the rail
.subckt readout_config inject vbn vcref vr copy_drain vdd level=1u
iforce vdd c {level}
xhbte c s g x vbn vcref vdd 0 rota_hbte
lbreak c s 1g
cbreak s inject 1
vstate state 0 0.33
rstate state x 1k
cstate x 0 20p
xcopy copy_drain g vr 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
* gate and collector wire estimates
cwire_g g 0 20f
cwire_c c 0 20f
.ends readout_config

* readout diode R_2: as R_1 plus the expander's copy of twice the size
.subckt output_config inject vbn vcref vr copy_drain vdd level=1u
iforce vdd c {level}
xhbte c s g x vbn vcref vdd 0 rota_hbte
lbreak c s 1g
cbreak s inject 1
vstate state 0 0.33
rstate state x 1k
cstate x 0 20p
xcopy copy_drain g vr 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
xoutput copy_drain g vr 0 sky130_fd_pr__nfet_01v8_lvt w=720 l=0.25 nf=72 ad=104.4 as=107.3 pd=740.9 ps=762.8
* gate wire to the expander and collector wire estimates
cwire_g g 0 40f
cwire_c c 0 20f
.ends output_config

* every configuration at 1, 2.3, 8 and 16 uA
xin1 inject vbn vcref vr copy_drain vdd input_config level=1u
xin2p3 inject vbn vcref vr copy_drain vdd input_config level=2.3u
xin8 inject vbn vcref vr copy_drain vdd input_config level=8u
xin16 inject vbn vcref vr copy_drain vdd input_config level=16u
xrd1 inject vbn vcref vr copy_drain vdd readout_config level=1u
xrd2p3 inject vbn vcref vr copy_drain vdd readout_config level=2.3u
xrd8 inject vbn vcref vr copy_drain vdd readout_config level=8u
xrd16 inject vbn vcref vr copy_drain vdd readout_config level=16u
xout1 inject vbn vcref vr copy_drain vdd output_config level=1u
xout2p3 inject vbn vcref vr copy_drain vdd output_config level=2.3u
xout8 inject vbn vcref vr copy_drain vdd output_config level=8u
xout16 inject vbn vcref vr copy_drain vdd output_config level=16u

.control
set num_threads=1
ac dec 40 10k 2g

* measure every instance
foreach inst in1 in2p3 in8 in16 rd1 rd2p3 rd8 rd16 out1 out2p3 out8 out16
  let gain = -v(x{$inst}.c)/v(x{$inst}.s)
  source tb/measure_loop.ngspice
  let pm_{$inst} = margin_deg
  let pm_now = pm_{$inst}
  echo pm_{$inst}_deg = $&pm_now
  echo fc_{$inst}_hz = $&crossover_hz
end

* keep the worst configuration at each current
let worst_1u = min(pm_in1, min(pm_rd1, pm_out1))
let worst_16u = min(pm_in16, min(pm_rd16, pm_out16))
echo pm_1u_deg = $&worst_1u
echo pm_16u_deg = $&worst_16u
.endc

.end

HBTE local loop gain with real gate loads

* bench supplies and references
vsupply vdd 0 {vdd}
vcref vcref 0 0.80
vrail vr 0 0.50
vdrain copy_drain 0 0.80
ibias vdd vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* loop break at the sense input of every instance
vinject inject 0 dc 0 ac 1

* input diode D: emitter on the rail, two copies with their sources on a state node
.subckt input_config inject vbn vcref vr copy_drain vdd level=1u
iforce vdd c {level}
xhbte c s g vr vbn vcref vdd 0 rota_hbte
lbreak c s 1g
cbreak s inject 1
vstate x 0 0.55
xcopy_a copy_drain g x 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
xcopy_b copy_drain g x 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
* gate and collector wire estimates
cwire_g g 0 20f
cwire_c c 0 20f
.ends input_config

* readout diode R_1: emitter on the 91 pF state node, half-size copy with its source on the rail
.subckt readout_config inject vbn vcref vr copy_drain vdd level=1u
iforce vdd c {level}
xhbte c s g x vbn vcref vdd 0 rota_hbte
lbreak c s 1g
cbreak s inject 1
vstate state 0 0.55
rstate state x 1k
cstate x vr 91p
xcopy copy_drain g vr 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=27.55 pd=185.2 ps=195.5
* gate and collector wire estimates
cwire_g g 0 20f
cwire_c c 0 20f
.ends readout_config

* readout diode R_2: as R_1 plus the expander's copy of the same size as the element
.subckt output_config inject vbn vcref vr copy_drain vdd level=1u
iforce vdd c {level}
xhbte c s g x vbn vcref vdd 0 rota_hbte
lbreak c s 1g
cbreak s inject 1
vstate state 0 0.55
rstate state x 1k
cstate x vr 91p
xcopy copy_drain g vr 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=27.55 pd=185.2 ps=195.5
xoutput copy_drain g vr 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
* gate wire to the expander and collector wire estimates
cwire_g g 0 40f
cwire_c c 0 20f
.ends output_config

* every configuration at 1, 2.3, 8, 16, 23 and 28 uA
xin1 inject vbn vcref vr copy_drain vdd input_config level=1u
xin2p3 inject vbn vcref vr copy_drain vdd input_config level=2.3u
xin8 inject vbn vcref vr copy_drain vdd input_config level=8u
xin16 inject vbn vcref vr copy_drain vdd input_config level=16u
xin23 inject vbn vcref vr copy_drain vdd input_config level=23u
xin28 inject vbn vcref vr copy_drain vdd input_config level=28u
xrd1 inject vbn vcref vr copy_drain vdd readout_config level=1u
xrd2p3 inject vbn vcref vr copy_drain vdd readout_config level=2.3u
xrd8 inject vbn vcref vr copy_drain vdd readout_config level=8u
xrd16 inject vbn vcref vr copy_drain vdd readout_config level=16u
xrd23 inject vbn vcref vr copy_drain vdd readout_config level=23u
xrd28 inject vbn vcref vr copy_drain vdd readout_config level=28u
xout1 inject vbn vcref vr copy_drain vdd output_config level=1u
xout2p3 inject vbn vcref vr copy_drain vdd output_config level=2.3u
xout8 inject vbn vcref vr copy_drain vdd output_config level=8u
xout16 inject vbn vcref vr copy_drain vdd output_config level=16u
xout23 inject vbn vcref vr copy_drain vdd output_config level=23u
xout28 inject vbn vcref vr copy_drain vdd output_config level=28u

.control
set num_threads=1
ac dec 40 10k 2g

* measure every instance
foreach inst in1 in2p3 in8 in16 in23 in28 rd1 rd2p3 rd8 rd16 rd23 rd28 out1 out2p3 out8 out16 out23 out28
  let gain = -v(x{$inst}.c)/v(x{$inst}.s)
  source tb/measure_loop.ngspice
  let pm_{$inst} = margin_deg
  let pm_now = pm_{$inst}
  echo pm_{$inst}_deg = $&pm_now
  echo fc_{$inst}_hz = $&crossover_hz
end

* keep the worst configuration at each current
* The core runs elements up to 23 uA at code 7, so pm_16u_deg also takes the worst of
* 16, 23 and 28 uA, and the element_pm_16u row covers those currents.
let worst_1u = min(pm_in1, min(pm_rd1, pm_out1))
let worst_23u = min(pm_in23, min(pm_rd23, pm_out23))
let worst_28u = min(pm_in28, min(pm_rd28, pm_out28))
let worst_16u = min(min(pm_in16, min(pm_rd16, pm_out16)), min(worst_23u, worst_28u))
echo pm_23u_deg = $&worst_23u
echo pm_28u_deg = $&worst_28u
echo pm_1u_deg = $&worst_1u
echo pm_16u_deg = $&worst_16u
.endc

.end

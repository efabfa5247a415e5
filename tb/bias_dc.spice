bias_dc: rota_bias lines, tuning current, rail reference, noise and start-up
* supply, bench PTAT reference, code 3
Vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
Bref 0 iref I = 1u*(temper+273.15)/300.15
Rref iref 0 100Meg
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Btemp tratio 0 V = (temper+273.15)/300.15

Xbias iref code0 code1 code2 vbn vbp vcp vcn vcref vinref vrg itn rail_replica rail_replica vdd 0 rota_bias

* the core's tuning diode on itn, degenerated and under a vrg cascode
Vitn itn itn_diode 0
XMitn_cascode itn_diode vrg itn_mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMitn itn_mid itn_diode itn_source 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
XRitn itn_source 0 0 sky130_fd_pr__res_high_po_0p35 l=17

* one rail driver unit at I_U, and the gates of the core's twelve on vrg
XMvr vdd vrg vr_replica 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
Bvr vr_replica 0 I = 1u*(temper+273.15)/300.15
Cvrg_gates vrg 0 0.45p
Ivrg_step 0 vrg dc 0 pwl(0 0 30u 0 30.1u 20n)

* unit loads with their drains where their users hold them
Vbp_drain bp_drain 0 0.8
XMbp bp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMbp_cascode bp_drain vcp bp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vbn_drain bn_drain 0 0.55
XMbn bn_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Icn cn_source 0 8u
Vcn_drain cn_drain 0 {vdd}
XMcn cn_drain vcn cn_source 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16

* currents as voltages for .noise, and a dummy input source
Hitn itn_sense 0 Vitn 1
Hbp bp_sense 0 Vbp_drain 1
Vnoise noise_in 0 dc 0 ac 1
Rnoise noise_in 0 1k

.control
set num_threads=1

* take the operating point at code 3
op
let vdd_now = v(vdd)
set vddv = "$&vdd_now"
let isupply = (-i(vdd) - i(vitn) - i(vbp_drain) - v(tratio)*1u)*1e6
let vcp_drop = v(vdd) - v(bp_mid)
let vcn_error = (v(cn_source) - v(vcref))*1e3
let vbp_unit = i(vbp_drain)*1e6/v(tratio)
let vbn_unit = -i(vbn_drain)*1e6/v(tratio)
let itn_now = i(vitn)*1e6
echo "iref_pin_v = $&v(iref)"
echo "vcref_v = $&v(vcref)"
echo "vinref_v = $&v(vinref)"
echo "vcn_source_error_mv = $&vcn_error"
echo "vcp_drop_v = $&vcp_drop"
echo "vbp_unit_ua = $&vbp_unit"
echo "vbn_unit_ua = $&vbn_unit"
echo "vrg_v = $&v(vrg)"
echo "vr_replica_v = $&v(vr_replica)"
echo "itn_ua = $&itn_now"
echo "itn_pin_v = $&v(itn)"
echo "bias_supply_ua = $&isupply"

* step the code and compare I_T with (code + 1) x 45/28 uA x T/300.15 K
set errmax = 0
foreach code 0 1 2 3 4 5 6 7
  let c0 = ($code - 2*floor($code/2))*$vddv
  let c1 = (floor($code/2) - 2*floor($code/4))*$vddv
  let c2 = floor($code/4)*$vddv
  alter vcode0 dc = $&c0
  alter vcode1 dc = $&c1
  alter vcode2 dc = $&c2
  op
  let ideal = ($code + 1)*45e-6/28*v(tratio)
  let err = (i(vitn)/ideal - 1)*100
  let worst = max(abs(err), $errmax)
  set errmax = "$&worst"
  echo "code $code: I_T error $&err %, pin at $&v(itn) V"
end
echo "itn_error_max_pct = $errmax"
alter vcode0 dc = $vddv
alter vcode1 dc = $vddv
alter vcode2 dc = 0

* integrate the noise of I_T, vinref and one vbp unit from 1 kHz to 1 MHz at code 3
* Values cross plots as variables, because a vector belongs to the plot it was made in.
op
let it_dc = i(vitn)
set itdc = "$&it_dc"
noise v(itn_sense) vnoise dec 20 1k 1Meg
let itn_noise = onoise_total*1e9
let itn_shot = sqrt(2*1.602e-19*$itdc*(1e6 - 1e3))*1e9
let itn_ratio = itn_noise/itn_shot
echo "itn_noise_na = $&itn_noise"
echo "itn_shot_na = $&itn_shot"
echo "itn_noise_to_shot = $&itn_ratio"
noise v(vinref) vnoise dec 20 1k 1Meg
let vinref_noise = onoise_total*1e6
echo "vinref_noise_uv = $&vinref_noise"
noise v(bp_sense) vnoise dec 20 1k 1Meg
let vbp_noise = onoise_total*1e9
echo "vbp_unit_noise_na = $&vbp_noise"

* ramp the supply at code 3, find when each line is within 5 mV of its end value and when I_T
* is within 1% of its own, then step 20 nA into vrg
alter vcode0 pwl = [ 0 0 5u $vddv ]
alter vcode1 pwl = [ 0 0 5u $vddv ]
tran 20n 40u
let settled = time le 29u
set tlast = 0
foreach line vbn vbp vcp vcn vcref vinref vrg
  let quiet = vecmax(settled*(time gt 28u)*v($line))
  let off = settled*(abs(v($line) - quiet) gt 0.005)
  let tset = vecmax(off*time)*1e6
  echo "$line settles at $&tset us"
  let latest = max(tset, $tlast)
  set tlast = "$&latest"
end
echo "bias_settle_us = $tlast"
let it_final = vecmax(settled*(time gt 28u)*i(vitn))
let off = settled*(abs(i(vitn) - it_final) gt 0.01*it_final)
let it_settle = vecmax(off*time)*1e6
echo "itn_settle_us = $&it_settle"

* measure the rail loop's answer to the step at the replica's source
let before = vecmax(settled*(time gt 28u)*v(vr_replica))
let shift = v(vr_replica) - before
let after = time gt 30u
let final_shift = shift[length(time)-1]
let peak_shift = vecmin(after*shift)*(final_shift lt 0) + vecmax(after*shift)*(final_shift ge 0)
let overshoot = (peak_shift/final_shift - 1)*100
let final_shift_mv = final_shift*1e3
echo "vr_step_shift_mv = $&final_shift_mv"
echo "vr_step_overshoot_pct = $&overshoot"
.endc
.end

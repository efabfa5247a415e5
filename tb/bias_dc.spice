bias_dc: rota_bias lines, DAC codes and start-up
* supply, bench PTAT reference, code 3
Vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
Bref 0 iref I = 1u*(temper+273.15)/300.15
Rref iref 0 100Meg
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Btemp tratio 0 V = (temper+273.15)/300.15

Xbias iref code0 code1 code2 vbn vbp vcp vtn vtp vcn vcref vinref vdd 0 rota_bias

* unit loads with their drains where their users hold them
Vtn_drain tn_drain 0 0.33
XMtn tn_drain vtn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
Vtp_drain tp_drain 0 0.8
XMtp tp_mid vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMtp_cascode tp_drain vcp tp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vbp_drain bp_drain 0 0.8
XMbp bp_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMbp_cascode bp_drain vcp bp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vbn_drain bn_drain 0 0.55
XMbn bn_drain vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Icn cn_source 0 8u
Vcn_drain cn_drain 0 {vdd}
XMcn cn_drain vcn cn_source 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16

.control
set num_threads=1

* take the operating point at code 3
op
let vdd_now = v(vdd)
set vddv = "$&vdd_now"
let isupply = (-i(vdd) - i(vtp_drain) - i(vbp_drain))*1e6
let pin = v(iref)
let vcp_drop = v(vdd) - v(bp_mid)
let vcn_error = (v(cn_source) - v(vcref))*1e3
let vbp_unit = i(vbp_drain)*1e6/v(tratio)
let vbn_unit = -i(vbn_drain)*1e6/v(tratio)
echo "iref_pin_v = $&pin"
echo "vcref_v = $&v(vcref)"
echo "vinref_v = $&v(vinref)"
echo "vcn_source_error_mv = $&vcn_error"
echo "vcp_drop_v = $&vcp_drop"
echo "vbp_unit_ua = $&vbp_unit"
echo "vbn_unit_ua = $&vbn_unit"
echo "bias_supply_ua = $&isupply"

* step the code and compare I_T with (code + 1) x 0.2875 uA x T/300.15 K
set errmax = 0
foreach code 0 1 2 3 4 5 6 7
  let c0 = ($code - 2*floor($code/2))*$vddv
  let c1 = (floor($code/2) - 2*floor($code/4))*$vddv
  let c2 = floor($code/4)*$vddv
  alter vcode0 dc = $&c0
  alter vcode1 dc = $&c1
  alter vcode2 dc = $&c2
  op
  let ideal = ($code + 1)*0.2875e-6*v(tratio)
  let etn = (-i(vtn_drain)/ideal - 1)*100
  let etp = (i(vtp_drain)/ideal - 1)*100
  let worst = max(max(abs(etn), abs(etp)), $errmax)
  set errmax = "$&worst"
  echo "code $code: vtn unit $&etn %, vtp unit $&etp %"
end
echo "it_error_max_pct = $errmax"

* ramp the supply at code 3 and find when each line is within 5 mV of its end value
alter vcode0 dc = $vddv
alter vcode1 dc = $vddv
alter vcode2 dc = 0
alter vcode0 pwl = [ 0 0 5u $vddv ]
alter vcode1 pwl = [ 0 0 5u $vddv ]
tran 20n 40u
set tlast = 0
foreach line vbn vbp vcp vtn vtp vcn vcref vinref
  let final = v($line)[length(time)-1]
  let off = abs(v($line) - final) gt 0.005
  let tset = vecmax(off*time)*1e6
  echo "$line settles at $&tset us"
  let latest = max(tset, $tlast)
  set tlast = "$&latest"
end
echo "bias_settle_us = $tlast"
.endc
.end

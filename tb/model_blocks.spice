model_blocks: bias, input buffer and expander figures for the real-number model
.include tb/mixer.spice
.include tb/ptat_ref.spice
.include tb/next_stage.spice

* supply, reference, code pins
Vdd vdd 0 {vdd}
Xref iref ptat_ref
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Xbias iref code0 code1 code2 vbn vbp vcp vcn vcref vinref vrg itn rail_replica rail_replica vdd 0 rota_bias

* the core's tuning diode on itn, degenerated and under a vrg cascode
Vitn itn itn_diode 0
XMitn_cascode itn_diode vrg itn_mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMitn itn_mid itn_diode itn_source 0 sky130_fd_pr__nfet_01v8 w=64 l=4 nf=2 ad=9.28 as=18.56 pd=65.16 ps=130.32
XRitn itn_source 0 0 sky130_fd_pr__res_high_po_0p35 l=14

* input buffer at the mixer's DC, its output held at D_1's collector level
Xmixer iin mixer
Imix iin 0 dc 8u
Xinput iin iin core_in vinref vbp vcp vdd 0 rota_input
Vcore_in core_in col 0
Vcol col 0 0.8

* expander under a loopless element on gr2, with N_2 beside it
* The element's source sits at the rail level, so the copy and N_2 see their circuit gate drive.
Vrail vr 0 0.5
Igr2 vdd gr2 11u
XMgr2 gr2 gr2 vr 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
XMn2 n2_drain gr2 vr 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=29.0 pd=185.2 ps=205.8
Vn2 n2_supply n2_drain 0
Vn2_supply n2_supply 0 0.8
Xexpander gr2 vr iout expander_ed expander_ed vbn vcref vdd 0 rota_expander
Vout next_in iout 0
Xnext next_in next_copy vdd next_stage
Vcopy next_copy 0 0.9

.control
set num_threads=1

* I_T at each code
op
let vdd_now = v(vdd)
set vddv = "$&vdd_now"
foreach code 0 1 2 3 4 5 6 7
  let c0 = ($code - 2*floor($code/2))*$vddv
  let c1 = (floor($code/2) - 2*floor($code/4))*$vddv
  let c2 = floor($code/4)*$vddv
  alter vcode0 dc = $&c0
  alter vcode1 dc = $&c1
  alter vcode2 dc = $&c2
  op
  let it = i(vitn)
  echo "it_a_code$code = $&it"
end
alter vcode0 dc = $vddv
alter vcode1 dc = $vddv
alter vcode2 dc = 0

* I_B from the buffer's output at the mixer's DC
op
let ib = i(vcore_in) - 8u
echo "ib_a = $&ib"

* expander gain and offset from two element currents, 10 and 12 uA
alter igr2 dc = 10u
* Values cross plots as variables, because a vector belongs to the plot it was made in.
op
let n2_now = i(vn2)
let out_now = i(vout)
set n2_low = "$&n2_now"
set out_low = "$&out_now"
alter igr2 dc = 12u
op
let n2_high = i(vn2)
let out_high = i(vout)
let gain = (out_high - $out_low)/(n2_high - $n2_low)
let offset = gain*n2_high - out_high
echo "expander_gain = $&gain"
echo "expander_offset_a = $&offset"
echo "expander_n2_a = $&n2_high"
.endc
.end

core_ac: DC currents and small-signal response of rota_core with rota_expander
.include tb/next_stage.spice
.param code=3

* supply and references
Vdd vdd 0 {vdd}
Vcref vcref 0 0.8

* bias lines from unit devices
Bbn vdd vbn I = 1u*(temper+273.15)/300.15
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Vcp_source cp_source vdd -0.25
Bcp vcp 0 I = 1u*(temper+273.15)/300.15
Xcp vcp vcp cp_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Bbp vbp 0 I = 1u*(temper+273.15)/300.15
Xbp bp_drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbp_cascode vbp vcp bp_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Btn vdd vtn I = {(code+1)*0.2875u}*(temper+273.15)/300.15
Xtn vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=17.16 ps=17.16
Bcn vdd vcn I = 8u
Xcn vcn vcn vcref 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input current I_IN + I_B, with the small signal on top
Bin vdd in I = 8u+10u*(temper+273.15)/300.15
Iin vdd in dc 0 ac 1

* core and expander, rail loop closed
Xcore in gr2 vr vtn vbn vbp vcp vcn vcref rail_gate rail_gate vdd 0 rota_core
Xexpander gr2 vr iout vbp vcp vcn vdd 0 rota_expander

* next stage, output current sensed at the pin
Vout next_in iout 0
Xnext next_in next_copy vdd next_stage
Vcopy next_copy 0 0.9

.control
set num_threads=1
save all @m.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xlbc.msky130_fd_pr__pfet_01v8_lvt[id]

foreach step 0 3 7
  echo "code $step"
  alterparam code = $step
  reset

  * print the DC currents of the cells
  op
  let n1_ua = 1e6*@m.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
  let n2_ua = 1e6*@m.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
  let d2_ua = 1e6*abs(@m.xcore.xlbc.msky130_fd_pr__pfet_01v8_lvt[id])
  let d1_ua = 1e6*@bin[i]-n2_ua
  let iout_dc_ua = 1e6*i(vout)
  let vr_v = v(vr)
  echo "d1_ua = $&d1_ua"
  echo "d2_ua = $&d2_ua"
  echo "n1_ua = $&n1_ua"
  echo "n2_ua = $&n2_ua"
  echo "iout_dc_ua = $&iout_dc_ua"
  echo "vr_v = $&vr_v"

  * sweep and read the cutoff against the 10 kHz gain
  ac dec 50 10k 30Meg
  let mag = abs(i(vout))
  let gain_db = db(mag[0])
  let peak_db = db(vecmax(mag)/mag[0])
  let fc_hz = -1
  let target = mag[0]/sqrt(2)
  meas ac fc_hz when mag=target fall=1
  meas ac mag_100k find mag at=100e3
  meas ac mag_4m find mag at=4e6
  let rejection_4m_db = db(mag_100k/mag_4m)
  echo "gain_db = $&gain_db"
  echo "peak_db = $&peak_db"
  echo "fc_hz = $&fc_hz"
  echo "rejection_4m_db = $&rejection_4m_db"
end
.endc
.end

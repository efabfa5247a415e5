core_ac: rota_core with bench bias lines, loaded by the expander and the next stage
.include spice/rota_expander.spice
.include tb/next_stage.spice
.param code=3 bias_units=7

* supply and references
Vdd vdd 0 {vdd}
Vcref vcref 0 0.8

* bias lines from unit devices at I_U = 1 uA x T/300.15 K
Bbn vdd vbn I = 1u*(temper+273.15)/300.15
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
Vcp_source cp_source vdd -0.25
Bcp vcp 0 I = 1u*(temper+273.15)/300.15
Xcp vcp vcp cp_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Bbp vbp 0 I = 1u*(temper+273.15)/300.15
Xbp bp_drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xbp_cascode vbp vcp bp_drain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Bcn vdd vcn I = 2u*(temper+273.15)/300.15
Xcn vcn vcn vcref 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=6.16 ps=6.16

* rail gate: one rail-driver unit at I_U above 0.50 V
Vrail_source rail_source 0 0.5
Brg vdd vrg I = 1u*(temper+273.15)/300.15
Xrg vrg vrg rail_source 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tuning current I_T = I_D/2
Bitn vdd itn I = {(code+1)*45u/28}*(temper+273.15)/300.15

* input current I_IN + I_B, small signal on top
Bin vdd in I = 8u+{bias_units}*1u*(temper+273.15)/300.15
Iin vdd in dc 0 ac 1

* core and expander, rail loop closed
Xcore in gr2 vr itn vbn vbp vcp vcn vcref vrg rail_drive rail_drive copy1_drain copy1_drain copy2_drain copy2_drain vdd 0 rota_core
Xexpander gr2 vr iout expander_ed expander_ed vbn vcref vdd 0 rota_expander

* next stage, output current sensed at the pin
Vout next_in iout 0
Xnext next_in next_copy vdd next_stage
Vcopy next_copy 0 0.9

.control
set num_threads=1

* print the output current and the rail
* Only nets are read, because the extraction renumbers the core's devices.
op
let iout_dc_ua = 1e6*i(vout)
let vr_v = v(vr)
echo "core_iout_dc_ua = $&iout_dc_ua"
echo "core_vr_v = $&vr_v"

* sweep and read the cutoff against the 10 kHz gain
ac dec 50 10k 30Meg
let mag = abs(i(vout))
let gain_db = db(mag[0])
let peak_db = db(vecmax(mag)/mag[0])
source tb/measure_cutoff.ngspice
echo "core_gain_db = $&gain_db"
echo "core_peak_db = $&peak_db"
echo "fc_hz = $&fc_meas"
.endc
.end

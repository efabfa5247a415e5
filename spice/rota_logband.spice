* rota_logband top level
.subckt rota_logband iin iout iref code0 code1 code2 vdd vss

* bias and tuning
Xbias iref code0 code1 code2 vbn vbp vcp vcn vcref vinref vrg itn rail_replica rail_replica vdd vss rota_bias

* input buffer, sense tied to the pin
Xinput iin iin core_in vinref vbp vcp vdd vss rota_input

* Bernoulli cells
Xcore core_in gr2 vr itn vbn vbp vcp vcn vcref vrg rail_gate rail_gate copy1_drain copy1_drain copy2_drain copy2_drain vdd vss rota_core

* output expander
Xexpander gr2 vr iout expander_ed expander_ed vbn vcref vdd vss rota_expander

* estimated wire loads between blocks
Cw_core_in core_in vss 60f
Cw_gr2 gr2 vss 40f
Cw_vr vr vss 80f
Cw_itn itn vss 100f
Cw_vrg vrg vss 100f
Cw_vcn vcn vss 100f
Cw_vcref vcref vss 100f
.ends rota_logband

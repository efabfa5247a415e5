* rota_logband top level
.subckt rota_logband iin iout iref code0 code1 code2 vdd vss

* bias and tuning lines
Xbias iref code0 code1 code2 vbn vbp vcp vtn vtp vcn vcref vinref vdd vss rota_bias

* input buffer, sense tied to the pin
Xinput iin iin core_in vinref vbn vbp vcp vcn vdd vss rota_input

* Bernoulli cells
Xcore core_in gr2 vr vtn vbn vbp vcp vcn vcref rail_gate rail_gate vdd vss rota_core

* output expander
Xexpander gr2 vr iout expander_ed expander_ed vbp vcp vbn vcref vdd vss rota_expander

* estimated wire loads between blocks
Cw_core_in core_in vss 60f
Cw_gr2 gr2 vss 40f
Cw_vr vr vss 80f
Cw_vtn vtn vss 100f
Cw_vcn vcn vss 100f
Cw_vcref vcref vss 100f
.ends rota_logband

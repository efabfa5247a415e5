* Whole-filter fixture
* Expects .param code and a supply source on node vdd in the deck.
.include spice/rota_logband.spice
.include tb/mixer.spice
.include tb/next_stage.spice
.include tb/ptat_ref.spice

* code pins follow the supply
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
Bcode0 code0 0 V = v(vdd)*{bit0}
Bcode1 code1 0 V = v(vdd)*{bit1}
Bcode2 code2 0 V = v(vdd)*{bit2}

* reference, source impedance, filter
Xref iref ptat_ref
Xmixer iin mixer
Xdut iin iout iref code0 code1 code2 vdd 0 rota_logband

* next stage on its own supply, output current sensed at the pin
Vout next_in iout 0
Xnext next_in next_copy vnext next_stage
Bnext vnext 0 V = v(vdd)
Vcopy next_copy 0 0.9

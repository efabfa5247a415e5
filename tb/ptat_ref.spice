* PTAT reference current, 1 uA at 27 C, with its 100 MOhm output resistance
.subckt ptat_ref out
Bref 0 out I = 1u*(temper+273.15)/300.15
Rout out 0 100Meg
.ends ptat_ref

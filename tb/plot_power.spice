plot_power: quiet supply power of the whole filter after the supply ramp
.param code=3
.include tb/filter_fixture.spice
Vdd vdd 0 pwl(0 0 5u {vdd})
Imix iin 0 dc 8u

* code as a level, so that the run can print it
Vcode_level code_level 0 {code}

.control
set num_threads=1
save vdd i(vdd) v(code_level)
tran 10n 100u 0 50n
linearize
source tb/measure.ngspice
let code_run = v(code_level)[0]
echo "code = $&code_run"

* power over the last 10 us, and its change from the 10 us before
let early = (time gt 80u) * (time le 90u)
let late = (time gt 90u) * (time le 100u)
let supply_power = -i(vdd)*v(vdd)
let pwr = winmean(supply_power, late)*1e6
let drift = (winmean(supply_power, late) - winmean(supply_power, early))*1e6
echo "power_uw = $&pwr"
echo "power_drift_uw = $&drift"
.endc
.end

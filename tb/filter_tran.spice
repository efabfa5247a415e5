filter_tran: start-up, tones, full scale and overload on the whole filter
.param code=3
.include tb/filter_stimulus.spice

.control
set num_threads=1
save vdd v(fc_level) i(vdd) i(vout) v(iin) v(xdut.xinput.drain)
tran 5n 150u 0 10n
linearize
let iout = i(vout)
source tb/measure.ngspice

* start-up: last time outside 1% of the quiet output
let quiet = (time gt 55u) * (time lt 60u)
let final = winmean(iout, quiet)
let before = time lt 60u
let settle = lastout(iout, before, final, 0.01)*1e6
echo "settle_us = $&settle"
let startup_peak = vecmax(iout*before)*1e6
echo "startup_peak_ua = $&startup_peak"

* quiet power and output current
let idle = (time gt 50u) * (time lt 60u)
let pwr = -winmean(i(vdd)*v(vdd), idle)*1e6
echo "power_uw = $&pwr"
let ioutdc = final*1e6
echo "iout_dc_ua = $&ioutdc"

* tones over three periods of 100 kHz
let tonewin = (time gt 70u) * (time le 100u)
let a100k = tone(iout, tonewin, 100k)
let a4m = tone(iout, tonewin, 4Meg)
let gain = db(a100k/2u)
let rejection = db(a100k/a4m)
echo "gain_100k_db = $&gain"
echo "rejection_4m_db = $&rejection"

* common-gate headroom over every tone
let tonespan = (time gt 60u) * (time lt 125u)
let vdsmin = winmin(v(xdut.xinput.drain) - v(iin), tonespan)
echo "cg_vds_min_v = $&vdsmin"

* overload at m = 1 and recovery
let overfreq = 0.9*v(fc_level)[0]
echo "overload_freq_hz = $&overfreq"
let after = time gt 130u
let recovery = (lastout(iout, after, final, 0.01) - 130u)*1e6
let recovery = recovery*(recovery gt 0)
echo "recovery_us = $&recovery"
.endc
.end

filter_ac: small-signal response of the whole filter
.param code=3
.include tb/filter_fixture.spice
Vdd vdd 0 {vdd}
Imix iin 0 dc 8u ac 1

.control
set num_threads=1

* check the output bias
op
let iout_dc = i(vout)*1e6
echo "iout_dc_ua = $&iout_dc"

* sweep and find the -3 dB point against the 10 kHz gain
ac dec 50 10k 30Meg
let mag = abs(i(vout))
let gain_dc = db(mag[0])
source tb/measure_cutoff.ngspice
echo "gain_dc_db = $&gain_dc"
echo "fc_hz = $&fc_meas"
.endc
.end

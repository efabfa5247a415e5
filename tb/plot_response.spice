plot_response: magnitude response of the whole filter for the datasheet
.param code=3
.include tb/filter_fixture.spice
Vdd vdd 0 {vdd}
Imix iin 0 dc 8u ac 1

* code as a level, so that the run can print it
Vcode_level code_level 0 {code}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code and output bias
op
let code_run = v(code_level)
let iout_dc = i(vout)*1e6
echo "code = $&code_run"
echo "iout_dc_ua = $&iout_dc"

* sweep 10 kHz to 30 MHz and write the gain in dB
ac dec 50 10k 30Meg
let gain_db = db(abs(i(vout)))
wrdata response.txt gain_db

* cutoff against the 10 kHz gain
* A failed measure keeps the value it had before, so fc_meas starts at -999.
let mag = abs(i(vout))
let gain_dc = gain_db[0]
let fc_meas = -999
source tb/measure_cutoff.ngspice
echo "gain_dc_db = $&gain_dc"
echo "fc_hz = $&fc_meas"
.endc
.end

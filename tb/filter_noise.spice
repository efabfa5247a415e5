filter_noise: input-referred noise and dynamic range (.noise estimate)
.param code=3
.include tb/filter_fixture.spice
Vdd vdd 0 {vdd}
Imix iin 0 dc 8u ac 1

* output current as a voltage for .noise
Hsense nsense 0 Vout 1

.control
set num_threads=1
noise v(nsense) Imix dec 20 1k 1Meg 1
setplot noise2
let noise_in = inoise_total
let full_scale = 0.8*8u/sqrt(2)
let dr = db(full_scale/noise_in)
let noise_na = noise_in*1e9
echo "input_noise_na = $&noise_na"
echo "dr_db = $&dr"
* write every contributor, one column each, for the grouping script
set wr_vecnames
set wr_singlescale
wrdata noise_contributions.txt all
.endc
.end

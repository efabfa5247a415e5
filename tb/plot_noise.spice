plot_noise: input-referred noise density of the whole filter (.noise estimate)
.param code=3
.include tb/filter_fixture.spice
Vdd vdd 0 {vdd}
Imix iin 0 dc 8u ac 1

* output current as a voltage for .noise
Hsense nsense 0 Vout 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* density from 1 kHz to 10 MHz, 20 points a decade
noise v(nsense) Imix dec 20 1k 10Meg
setplot noise1
let density_pa = inoise_spectrum*1e12
wrdata noise_density.txt density_pa

* spot densities at 10 kHz, 100 kHz and 1 MHz
let spot_10k = density_pa[20]
let spot_100k = density_pa[40]
let spot_1m = density_pa[60]
echo "noise_10k_pa = $&spot_10k"
echo "noise_100k_pa = $&spot_100k"
echo "noise_1m_pa = $&spot_1m"
.endc
.end

plot_thd: harmonic distortion of a 100 kHz tone against the modulation index
.param code=3
.param modulation=0.5
.include tb/filter_fixture.spice
Vdd vdd 0 {vdd}
Imix iin 0 dc 8u sin(8u {8u*modulation} 100k 0)

* modulation index as a level, so that the run can print it
Vmodulation_level modulation_level 0 {modulation}

.control
set num_threads=1
save i(vout) v(modulation_level)
tran 5n 60u 0 10n
let modulation_run = v(modulation_level)[0]
echo "modulation = $&modulation_run"
linearize i(vout)
let iout = i(vout)

source tb/measure.ngspice

* harmonics 2 to 9 over the last four periods
* The window edge sits half a step off the 5 ns grid and the mean is removed first. With the
* edge at 20 us, rounding let in one extra sample, and the leaked 8 uA DC read as -52 dB in
* every harmonic at m = 0.1.
let win = (time gt 20.0025u) * (time le 60u)
let ripple = iout - winmean(iout, win)
let a1 = tone(ripple, win, 100k)
let k = 2
let hsum = 0
while k le 9
  let hk = tone(ripple, win, k*100k)
  let hsum = hsum + hk^2
  let k = k + 1
end
let thd = db(sqrt(hsum)/a1)
let fund = a1*1e6
echo "fundamental_ua = $&fund"
echo "thd_dbc = $&thd"
.endc
.end

filter_thd: harmonic distortion at 100 kHz and modulation index 0.5
.param code=3
.include tb/filter_fixture.spice
Vdd vdd 0 {vdd}
Imix iin 0 dc 8u sin(8u 4u 100k 0)

.control
set num_threads=1
save i(vout)
tran 5n 60u 0 10n
linearize i(vout)
let iout = i(vout)

source tb/measure.ngspice

* harmonics 2 to 9 over the last four periods
let win = time gt 20u
let a1 = tone(iout, win, 100k)
let k = 2
let hsum = 0
while k le 9
  let hk = tone(iout, win, k*100k)
  let hsum = hsum + hk^2
  let k = k + 1
end
let thd = db(sqrt(hsum)/a1)
let fund = a1*1e6
echo "fundamental_ua = $&fund"
echo "thd_dbc = $&thd"
.endc
.end

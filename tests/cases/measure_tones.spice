measure_tones: bench functions on signals with known answers
* 3 uA at 100 kHz, 0.5 uA at 300 kHz on 8 uA, and a dip to 1 uA outside the window at 5 us
B1 0 a I = 8u + 3u*sin(2*pi*100k*time) + 0.5u*sin(2*pi*300k*time + 1) - 7u*exp(-((time - 5u)/0.2u)^2)
R1 a 0 1
* first-order settling with a 1 us time constant to 2 V
B2 0 b I = 2*(1 - exp(-time/1u))
R2 b 0 1

.control
set num_threads=1
tran 5n 50u 0 10n
linearize v(a) v(b)
source tb/measure.ngspice
let win = time gt 10u
let a1 = tone(v(a), win, 100k)
let a3 = tone(v(a), win, 300k)
let a2 = tone(v(a), win, 200k)
let mid = winmean(v(a), win)
let low = winmin(v(a), win)
let whole = time ge 0
let lowall = winmin(v(a), whole)
let settle = lastout(v(b), whole, 2, 0.01)
let pick1 = lesser(1.5, 2.5)
let pick2 = lesser(2.5, 1.5)
let pick3 = lesser(-3, 4)
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a3 = $&a3"
echo "mid = $&mid"
echo "low = $&low"
echo "lowall = $&lowall"
echo "settle = $&settle"
echo "pick1 = $&pick1"
echo "pick2 = $&pick2"
echo "pick3 = $&pick3"
.endc
.end

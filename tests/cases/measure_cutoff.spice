measure_cutoff: cutoff of a second-order Butterworth current transfer with a known corner
* L = 1 mH, C = 1 nF, R = 1414.2 Ohm: f0 = 159.15 kHz and Q = 0.7071, so the -3 dB point is f0
I1 0 a dc 0 ac 1
C1 a 0 1n
L1 a b 1m
R1 b 0 1414.2
.control
set num_threads=1
ac dec 100 1k 10Meg
let mag = abs(i(l1))
source tb/measure_cutoff.ngspice
echo "fc = $&fc_meas"
.endc
.end

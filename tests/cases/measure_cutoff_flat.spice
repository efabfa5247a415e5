measure_cutoff_flat: a flat response has no cutoff, so the measure must print -999
I1 0 a dc 0 ac 1
R1 a 0 1k
.control
set num_threads=1
ac dec 20 1k 10Meg
let mag = abs(v(a))
source tb/measure_cutoff.ngspice
echo "fc = $&fc_meas"
.endc
.end

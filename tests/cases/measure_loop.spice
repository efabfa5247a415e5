measure_loop: phase margins of ideal loops with known answers
* Each loop is driven at s and returns at c; the bench's loop gain is -v(c)/v(s).

* two poles at 1 kHz and 1 MHz, DC gain 1000
.subckt two_pole s c
G1 0 n1 s 0 100u
R1 n1 0 1Meg
C1 n1 0 159.155p
G2 c 0 n1 0 1m
R2 c 0 10k
C2 c 0 15.9155p
.ends two_pole

* the same with the return sign swapped
.subckt swapped s c
G1 0 n1 s 0 100u
R1 n1 0 1Meg
C1 n1 0 159.155p
G2 0 c n1 0 1m
R2 c 0 10k
C2 c 0 15.9155p
.ends swapped

* three poles at 1 kHz, 100 kHz and 1 MHz, DC gain 10000, so the margin is negative
.subckt three_pole s c
G1 0 n1 s 0 1m
R1 n1 0 1Meg
C1 n1 0 159.155p
G2 0 n2 n1 0 1m
R2 n2 0 10k
C2 n2 0 15.9155p
G3 c 0 n2 0 1m
R3 c 0 1k
C3 c 0 1591.55p
.ends three_pole

* two poles with a DC gain of 0.5, which never crosses unity
.subckt low_gain s c
G1 0 n1 s 0 0.05u
R1 n1 0 1Meg
C1 n1 0 159.155p
G2 c 0 n1 0 1m
R2 c 0 10k
C2 c 0 15.9155p
.ends low_gain

V1 s 0 dc 0 ac 1
X1 s c1 two_pole
X2 s c2 swapped
X3 s c3 three_pole
X4 s c4 low_gain

.control
set num_threads=1
ac dec 100 10 1G
foreach loop 1 2 3 4
  let gain = -v(c{$loop})/v(s)
  source tb/measure_loop.ngspice
  echo "margin{$loop} = $&margin_deg"
  echo "crossover{$loop} = $&crossover_hz"
end
.endc
.end

* Mixer output impedance, returned to its 0.55 V common mode
* The bench adds the mixer current as a source from out to ground.
* The resistor is noiseless so that .noise reports the filter's own noise.
.subckt mixer out
Vcm cm 0 0.55
Rout out cm 20k noisy=0
Cout out cm 2p
.ends mixer

* Whole-filter transient stimulus
* Mixer current: quiet until 60 us, then two m = 0.25 tones, full-scale tones at 0.9 fc and
* 1.41 fc, an overload at m = 1 and 20 us to recover. Expects .param code.
.include tb/filter_fixture.spice

* supply ramp
Vdd vdd 0 pwl(0 0 5u {vdd})

* mixer current
.param fc_code={250k*(code+1)}
Vfc fc_level 0 {fc_code}
Imix iin 0 dc 8u
Btones 0 iin I = (time > 60u && time < 100u) ? -2u*(sin(2*pi*100k*(time-60u)) + sin(2*pi*4Meg*(time-60u))) : 0
Bfull 0 iin I = (time > 100u && time < 115u) ? -6.4u*sin(2*pi*0.9*{fc_code}*(time-100u)) : 0
Bfast 0 iin I = (time > 115u && time < 125u) ? -6.4u*sin(2*pi*1.41*{fc_code}*(time-115u)) : 0
Bover 0 iin I = (time > 125u && time < 130u) ? -8u*sin(2*pi*0.9*{fc_code}*(time-125u)) : 0

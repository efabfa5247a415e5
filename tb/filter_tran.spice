filter_tran: start-up, tones, full scale and overload on the whole filter
.param code=3
.include tb/filter_fixture.spice

* supply ramp
Vdd vdd 0 pwl(0 0 5u {vdd})

* mixer current: quiet until 60 us, then two m = 0.25 tones, a full-scale tone at 0.9 fc,
* an overload at m = 1 and 20 us to recover
Imix iin 0 dc 8u
Btones 0 iin I = (time > 60u && time < 100u) ? -2u*(sin(2*pi*100k*(time-60u)) + sin(2*pi*4Meg*(time-60u))) : 0
Bfull 0 iin I = (time > 100u && time < 115u) ? -6.4u*sin(2*pi*900k*(time-100u)) : 0
Bover 0 iin I = (time > 115u && time < 120u) ? -8u*sin(2*pi*900k*(time-115u)) : 0

.control
set num_threads=1
save vdd i(vdd) i(vout) @m.xdut.xcore.xd1.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xd2.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xinput.drain) v(iin)
tran 5n 140u 0 10n
linearize i(vdd) v(vdd) i(vout) @m.xdut.xcore.xd1.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xd2.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id] v(xdut.xinput.drain) v(iin)
let iout = i(vout)
let id1 = @m.xdut.xcore.xd1.xelement.msky130_fd_pr__nfet_01v8_lvt[id]
let id2 = @m.xdut.xcore.xd2.xelement.msky130_fd_pr__nfet_01v8_lvt[id]
source tb/measure.ngspice

* start-up: last time outside 1% of the quiet output
let quiet = (time gt 55u) * (time lt 60u)
let final = winmean(iout, quiet)
let before = time lt 60u
let settle = lastout(iout, before, final, 0.01)*1e6
echo "settle_us = $&settle"

* quiet power and bias currents
let idle = (time gt 50u) * (time lt 60u)
let pwr = -winmean(i(vdd)*v(vdd), idle)*1e6
echo "power_uw = $&pwr"
let d1dc = winmean(id1, quiet)*1e6
let d2dc = winmean(id2, quiet)*1e6
let n1dc = winmean(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id], quiet)*1e6
let n2dc = winmean(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id], quiet)*1e6
let ioutdc = final*1e6
echo "d1_dc_ua = $&d1dc"
echo "d2_dc_ua = $&d2dc"
echo "n1_dc_ua = $&n1dc"
echo "n2_dc_ua = $&n2dc"
echo "iout_dc_ua = $&ioutdc"

* tones over three periods of 100 kHz
let tonewin = (time gt 70u) * (time le 100u)
let a100k = tone(iout, tonewin, 100k)
let a4m = tone(iout, tonewin, 4Meg)
let gain = db(a100k/2u)
let rejection = db(a100k/a4m)
echo "gain_100k_db = $&gain"
echo "rejection_4m_db = $&rejection"

* class A at full scale, and the common-gate headroom
let fullwin = (time gt 105u) * (time lt 115u)
let dmin1 = winmin(id1, fullwin)*1e6
let dmin2 = winmin(id2, fullwin)*1e6
let dmin = lesser(dmin1, dmin2)
echo "d1_min_ua = $&dmin1"
echo "d2_min_ua = $&dmin2"
echo "d_min_ua = $&dmin"
let tonespan = (time gt 60u) * (time lt 115u)
let vdsmin = winmin(v(xdut.xinput.drain) - v(iin), tonespan)
echo "cg_vds_min_v = $&vdsmin"

* overload and recovery
let overwin = (time gt 115u) * (time lt 120u)
let dover1 = winmin(id1, overwin)*1e6
let dover2 = winmin(id2, overwin)*1e6
let dover = lesser(dover1, dover2)
echo "d_min_overload_ua = $&dover"
let after = time gt 120u
let recovery = (lastout(iout, after, final, 0.01) - 120u)*1e6
let recovery = recovery*(recovery gt 0)
echo "recovery_us = $&recovery"
wrdata filter_tran_iout.txt iout
.endc
.end

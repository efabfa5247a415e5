filter_tran: start-up, tones, full scale and overload on the whole filter
.param code=3
.include tb/filter_fixture.spice

* supply ramp
Vdd vdd 0 pwl(0 0 5u {vdd})

* mixer current: quiet until 60 us, then two m = 0.25 tones, full-scale tones at 0.9 fc and
* 1.41 fc, an overload at m = 1 and 20 us to recover
.param fc_code={250k*(code+1)}
Vfc fc_level 0 {fc_code}
Imix iin 0 dc 8u
Btones 0 iin I = (time > 60u && time < 100u) ? -2u*(sin(2*pi*100k*(time-60u)) + sin(2*pi*4Meg*(time-60u))) : 0
Bfull 0 iin I = (time > 100u && time < 115u) ? -6.4u*sin(2*pi*0.9*{fc_code}*(time-100u)) : 0
Bfast 0 iin I = (time > 115u && time < 125u) ? -6.4u*sin(2*pi*1.41*{fc_code}*(time-115u)) : 0
Bover 0 iin I = (time > 125u && time < 130u) ? -8u*sin(2*pi*0.9*{fc_code}*(time-125u)) : 0

.control
set num_threads=1
set sinks = ( sink1a sink1b sink1c sink1d sink2a sink2b sink2c sink2d )
set reads = ( read1a read1b read2a read2b )

* save the output, the diodes and the operating points of the state sinks and readout units
save vdd v(fc_level) i(vdd) i(vout) v(iin) v(xdut.xinput.drain) @m.xdut.xcore.xd1.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xd2.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
foreach unit $sinks
  save @m.xdut.xcore.x{$unit}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach unit $reads
  save @m.xdut.xcore.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
tran 5n 150u 0 10n
linearize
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
let startup_peak = vecmax(iout*before)*1e6
echo "startup_peak_ua = $&startup_peak"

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

* class A at full scale at 0.9 fc and 1.41 fc
let slowwin = (time gt 105u) * (time lt 115u)
let fastwin = (time gt 118u) * (time lt 125u)
let d1slow = winmin(id1, slowwin)*1e6
let d2slow = winmin(id2, slowwin)*1e6
let d1fast = winmin(id1, fastwin)*1e6
let d2fast = winmin(id2, fastwin)*1e6
echo "d1_min_09fc_ua = $&d1slow"
echo "d2_min_09fc_ua = $&d2slow"
echo "d1_min_141fc_ua = $&d1fast"
echo "d2_min_141fc_ua = $&d2fast"
let dmin = lesser(lesser(d1slow, d2slow), lesser(d1fast, d2fast))
echo "d_min_ua = $&dmin"

* common-gate headroom over every tone
let tonespan = (time gt 60u) * (time lt 125u)
let vdsmin = winmin(v(xdut.xinput.drain) - v(iin), tonespan)
echo "cg_vds_min_v = $&vdsmin"

* headroom of the state sinks and readout units over both full-scale tones
let fullwin = (time gt 105u) * (time lt 125u)
let sinkmin = 10
foreach unit $sinks
  let margin = @m.xdut.xcore.x{$unit}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.x{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
  let sinkmin = lesser(sinkmin, winmin(margin, fullwin))
end
echo "sink_margin_min_v = $&sinkmin"
let readmin = 10
foreach unit $reads
  let margin = abs(@m.xdut.xcore.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let readmin = lesser(readmin, winmin(margin, fullwin))
end
echo "readout_margin_min_v = $&readmin"

* overload at m = 1 and recovery
let overfreq = 0.9*v(fc_level)[0]
echo "overload_freq_hz = $&overfreq"
let overwin = (time gt 125u) * (time lt 130u)
let dover1 = winmin(id1, overwin)*1e6
let dover2 = winmin(id2, overwin)*1e6
echo "d1_min_overload_ua = $&dover1"
echo "d2_min_overload_ua = $&dover2"
let after = time gt 130u
let recovery = (lastout(iout, after, final, 0.01) - 130u)*1e6
let recovery = recovery*(recovery gt 0)
echo "recovery_us = $&recovery"
.endc
.end

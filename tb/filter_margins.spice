filter_margins: class-A and headroom margins of the core's devices under the transient stimulus
.param code=3
.include tb/filter_stimulus.spice

.control
set num_threads=1
set sinks = ( sink1a sink1b sink1c sink1d sink2a sink2b sink2c sink2d )
set reads = ( read1a read1b read2a read2b )

* save the diodes and the operating points of the state sinks and readout units
save i(vout) @m.xdut.xcore.xd1.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xd2.xelement.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id]
foreach unit $sinks
  save @m.xdut.xcore.x{$unit}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x{$unit}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach unit $reads
  save @m.xdut.xcore.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.x{$unit}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
tran 5n 130u 0 10n
linearize
let id1 = @m.xdut.xcore.xd1.xelement.msky130_fd_pr__nfet_01v8_lvt[id]
let id2 = @m.xdut.xcore.xd2.xelement.msky130_fd_pr__nfet_01v8_lvt[id]
source tb/measure.ngspice

* quiet currents of the diodes and feedback copies
let quiet = (time gt 55u) * (time lt 60u)
let d1dc = winmean(id1, quiet)*1e6
let d2dc = winmean(id2, quiet)*1e6
let n1dc = winmean(@m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8_lvt[id], quiet)*1e6
let n2dc = winmean(@m.xdut.xcore.xn2.msky130_fd_pr__nfet_01v8_lvt[id], quiet)*1e6
echo "d1_dc_ua = $&d1dc"
echo "d2_dc_ua = $&d2dc"
echo "n1_dc_ua = $&n1dc"
echo "n2_dc_ua = $&n2dc"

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

* least diode currents in the overload at m = 1
let overwin = (time gt 125u) * (time lt 130u)
let dover1 = winmin(id1, overwin)*1e6
let dover2 = winmin(id2, overwin)*1e6
echo "d1_min_overload_ua = $&dover1"
echo "d2_min_overload_ua = $&dover2"
.endc
.end

HBTE and loopless element, DC law and small-signal bandwidth

* bench supplies and references
vsupply vdd 0 {vdd}
vhbte hbte_vdd 0 {vdd}
vforce force 0 {vdd}
vcref vcref 0 0.80
vrail rail 0 0.50
vrail_sweep rail_sweep 0 0.50
ibias vdd vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* forced current, 10^level amperes
vlevel level 0 -6

* HBTE under the sweep, on its own supply and rail so that its currents can be read
* The 10 GOhm source resistance returns to vcref, so it carries no current while the
* loop holds the collector. Below 1 nA the loop saturates, and without it the collector
* has no defined voltage and the solver can park it at tens of volts.
bsweep force c_sweep i=pow(10, v(level))
rsweep c_sweep vcref 10g
xsweep c_sweep c_sweep g_sweep rail_sweep vbn vcref hbte_vdd 0 rota_hbte
cwire_g_sweep g_sweep 0 20f
cwire_c_sweep c_sweep 0 20f

* loopless element under the same sweep
bbare force d_bare i=pow(10, v(level))
xbare d_bare d_bare rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

* copy ratio at 1 uA with the copy drain 50 mV above vcref
iratio force c_ratio 1u
xratio c_ratio c_ratio g_ratio rail vbn vcref vdd 0 rota_hbte
cwire_g_ratio g_ratio 0 20f
cwire_c_ratio c_ratio 0 20f
vratio ratio_drain 0 0.85
xratio_copy ratio_drain g_ratio rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

* small-signal transfer into an input diode's load, the two equal copies of M_k, one measured
iac force c_ac dc 1u ac 1
xac c_ac c_ac g_ac rail vbn vcref vdd 0 rota_hbte
cwire_g_ac g_ac 0 20f
cwire_c_ac c_ac 0 20f
vac_copy ac_drain 0 0.80
xac_copy ac_drain g_ac rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
xac_load ac_load g_ac rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
vac_load ac_load 0 0.80

* small-signal transfer into R_2's load, N_2 and the expander's copy, the latter measured
* The emitter sits on the rail with the copies' sources, as in the other circuits, although
* R_2's own emitter is on x2 in the core.
ir2 force c_r2 dc 1u ac 1
xr2 c_r2 c_r2 g_r2 rail vbn vcref vdd 0 rota_hbte
cwire_g_r2 g_r2 0 40f
cwire_c_r2 c_r2 0 20f
vr2_copy r2_drain 0 0.80
xr2_copy r2_drain g_r2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
xr2_half r2_half g_r2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=27.55 pd=185.2 ps=195.5
vr2_half r2_half 0 0.80

* small-signal transfer into one copy's load
ione force c_one dc 1u ac 1
xone c_one c_one g_one rail vbn vcref vdd 0 rota_hbte
cwire_g_one g_one 0 20f
cwire_c_one c_one 0 20f
vone_copy one_drain 0 0.80
xone_copy one_drain g_one rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

ibare_one force d_bare_one dc 1u ac 1
xbare_one d_bare_one d_bare_one rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
vbare_one_copy bare_one_drain 0 0.80
xbare_one_copy bare_one_drain d_bare_one rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

* loopless element, an input diode's load
ibare_ac force d_bare_ac dc 1u ac 1
xbare_ac d_bare_ac d_bare_ac rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
vbare_copy bare_drain 0 0.80
xbare_copy bare_drain d_bare_ac rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
xbare_load bare_load d_bare_ac rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
vbare_load bare_load 0 0.80

* loopless element, R_2's load
ibare_r2 force d_bare_r2 dc 1u ac 1
xbare_r2 d_bare_r2 d_bare_r2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
vbare_r2_copy bare_r2_drain 0 0.80
xbare_r2_copy bare_r2_drain d_bare_r2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
xbare_r2_half bare_r2_half d_bare_r2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=27.55 pd=185.2 ps=195.5
vbare_r2_half bare_r2_half 0 0.80

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* copy ratio
op
let copy_ratio = -i(vratio)/1u
echo copy_ratio = $&copy_ratio

* sweep 1 pA to 100 uA, 20 points a decade
* Each figure starts at -999 because a failed measure keeps the value it had before.
* gmin is set below the lowest forced current. At the default 1 pS its leakage is as large
* as the sweep's first points, and the solver can land the collector at tens of volts there.
option gmin=1e-15
dc vlevel -12 -4 0.05
let current = exp(v(level)*ln(10))
let hbte_vge = v(g_sweep) - v(rail_sweep)
let bare_vge = v(d_bare) - v(rail)
let hbte_collector = v(c_sweep)
wrdata hbte_dc.txt current hbte_vge hbte_collector
wrdata bare_dc.txt current bare_vge
let supply = -i(vhbte)*1e6
let supply_2p3 = -999
let supply_8 = -999
meas dc supply_2p3 find supply at=-5.638272
meas dc supply_8 find supply at=-5.09691
echo hbte_supply_2p3u_ua = $&supply_2p3
echo hbte_supply_8u_ua = $&supply_8

* collector level and emitter balance, 1 uA to 28 uA
let collector_mv = abs(v(c_sweep) - 0.8)*1e3
let emitter_pct = abs(i(vrail_sweep)/current - 1)*100
let collector_error = -999
let emitter_error = -999
meas dc collector_error max collector_mv from=-6 to=-4.5528
meas dc emitter_error max emitter_pct from=-6 to=-4.5528
echo collector_error_mv = $&collector_error
echo emitter_error_pct = $&emitter_error

* bandwidth at 1 uA
ac dec 20 1k 1g
let hbte_gain = mag(i(vac_copy))
let bare_gain = mag(i(vbare_copy))
wrdata hbte_ac.txt hbte_gain
wrdata bare_ac.txt bare_gain

* bandwidth at both loads, 30 nA to 10 uA
* The sweep runs last because alter leaves the AC sources at 10 uA.
foreach level 30n 100n 300n 1u 3u 10u
  alter @ione[dc] = $level
  alter @ir2[dc] = $level
  alter @ibare_one[dc] = $level
  alter @ibare_r2[dc] = $level
  ac dec 20 1k 1g
  let hbte_copy_gain = mag(i(vone_copy))
  let hbte_r2_gain = mag(i(vr2_copy))
  let bare_copy_gain = mag(i(vbare_one_copy))
  let bare_r2_gain = mag(i(vbare_r2_copy))
  wrdata element_ac_{$level}.txt hbte_copy_gain hbte_r2_gain bare_copy_gain bare_r2_gain
end
.endc

.end

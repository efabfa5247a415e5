input_dc: rota_input against the mixer model, with the real bias
.include tb/mixer.spice
* supplies, bench PTAT reference, bias at code 3
Bref 0 iref I = 1u*(temper+273.15)/300.15
Rref iref 0 100Meg
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vdd_input vdd_input 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Xbias iref vdd vdd 0 vbn vbp vcp vcn vcref vinref vrg itn rail_replica rail_replica vdd 0 rota_bias
Xinput iin sense out vinref vbp vcp vdd_input 0 rota_input

* the core's tuning diode on itn, so that the DAC has its load
XMitn_cascode itn vrg itn_mid 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMitn itn_mid itn itn_source 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
XRitn itn_source 0 0 sky130_fd_pr__res_high_po_0p35 l=17

* tie the sense input to iin; the loop is opened at the end only
Rtie iin sense 1m
Lbreak iin sense 1G
Cbreak sense drive 1f
Vdrive drive 0 dc 0 ac 0

* mixer model
Xmixer iin mixer
Imix iin 0 dc 8u ac 1 sin(8u 6.4u 100k 0 0 0)

* hold out at the collector level of D_1 through 1 pF
Cout out 0 1p
Vsense out col 0
Vcol col 0 0.8
Hmeas meas 0 Vsense 1

* dummy input source for output noise
Vnoise noise_in 0 dc 0 ac 1
Rnoise noise_in 0 1k

.control
set num_threads=1

* take the operating point at the mixer's 8 uA
op
let vdd_now = v(vdd)
set vddv = "$&vdd_now"
let vds = v(xinput.drain) - v(iin)
let supply = (-i(vdd_input) - 2*i(vsense))*1e6
let iout = i(vsense)*1e6
let ib = 0
foreach unit 0 1 2 3 4 5 6
  let ib = ib + @m.xinput.xmib{$unit}.msky130_fd_pr__nfet_01v8[id]*1e6
end
let pin_error = (v(iin) - 0.55)*1e3
let pin_offset = (v(iin) - v(vinref))*1e3
echo "iin_v = $&v(iin)"
echo "iin_error_mv = $&pin_error"
echo "iin_offset_mv = $&pin_offset"
echo "cg_vds_dc_v = $&vds"
echo "input_supply_ua = $&supply"
echo "out_dc_ua = $&iout"
echo "ib_ua = $&ib"

* sweep the mixer current over full scale
dc imix 1.6u 14.4u 0.1u
let vds = v(xinput.drain) - v(iin)
let vdsmin = vecmin(vds)
echo "cg_vds_min_v = $&vdsmin"
let gout = deriv(i(vsense))
let gmin = vecmin(gout)
let gmax = vecmax(gout)
echo "dc_gain_min = $&gmin"
echo "dc_gain_max = $&gmax"

* measure the pin impedance and the current transfer
ac dec 20 1k 100Meg
let zpin = abs(v(iin))
let gain = abs(i(vsense))
meas ac z100k find zpin at=100k
meas ac g100k find gain at=100k
meas ac g2m find gain at=2Meg
let g3 = g100k/sqrt(2)
meas ac f3db when gain=g3 fall=1
echo "pin_impedance_100k_ohm = $&z100k"
echo "gain_100k = $&g100k"
echo "gain_2m = $&g2m"
echo "bandwidth_hz = $&f3db"

* measure the harmonics at m = 0.8, 100 kHz
tran 10n 40u 0 10n
linearize i(vsense) v(xinput.drain) v(iin)
define tone(sig, win, f) 2*sqrt((mean(sig*win*cos(2*pi*f*time))/mean(win))^2 + (mean(sig*win*sin(2*pi*f*time))/mean(win))^2)
* take the DC out first, so that it cannot leak into the harmonics
let iout = i(vsense) - mean(i(vsense)*(time ge 10u))/mean(time ge 10u)
let win = time ge 10u
let a1 = tone(iout, win, 100k)
let a2 = tone(iout, win, 200k)
let a3 = tone(iout, win, 300k)
let hd2 = db(a2/a1)
let hd3 = db(a3/a1)
let gain1 = a1/6.4u
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
echo "tone_gain = $&gain1"
let vds = v(xinput.drain) - v(iin)
let vdsmin = vecmin(vds)
echo "cg_vds_min_tone_v = $&vdsmin"

* ramp the supply with the tone off
alter @vdd[pwl] = [ 0 0 5u $vddv ]
alter @vdd_input[pwl] = [ 0 0 5u $vddv ]
alter @imix[sin] = [ 8u 0 100k 0 0 0 ]
tran 20n 80u
let iout = i(vsense)
let final = iout[length(time)-1]
let off = abs(iout - final) gt 0.01*abs(final)
let settle = vecmax(off*time)*1e6
echo "input_settle_us = $&settle"

* integrate the input-referred noise from 1 kHz to 1 MHz
* The integrated plot is the current one after noise; its name depends on the analyses before.
noise v(meas) imix dec 20 1k 1Meg
let total = inoise_total*1e9
echo "input_noise_na = $&total"
noise v(xinput.vin_filtered) vnoise dec 20 1k 1Meg
let filtered = onoise_total*1e6
echo "vinref_filtered_noise_uv = $&filtered"

* open the loop at the sense input and run it at the least, middle and greatest mixer current
* The mixer source carries the ac input of the transfer and noise runs, so it is silenced first.
alter imix ac = 0
alter rtie = 1e15
alter cbreak = 1000
alter vdrive ac = 1
set runs = ( )
foreach imix 1.6u 8u 14.4u
  alter imix dc = $imix
  ac dec 40 1k 1G
  set runs = ( $runs $curplot )
end

* measure each run and keep the worst margin
* Counters are variables, not vectors, because a vector belongs to the plot it was made in.
set pm_min = 999
foreach run $runs
  setplot $run
  let gain = -v(iin)/v(sense)
  source tb/measure_loop.ngspice
  let dc_gain = db(abs(gain[0]))
  echo "input loop: dc gain $&dc_gain dB, crossover $&crossover_hz Hz, margin $&margin_deg deg"
  let worst = min(margin_deg, $pm_min)
  set pm_min = "$&worst"
end
echo "pm_input_deg = $pm_min"
.endc
.end

input_dc: rota_input against the mixer model, with the real bias
.include tb/mixer.spice
* supplies, bench PTAT reference, bias at code 3
Bref 0 iref I = 1u*(temper+273.15)/300.15
Rref iref 0 100Meg
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vdd_input vdd_input 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Xbias iref vdd vdd 0 vbn vbp vcp vtn vtp vcn vcref vinref vdd 0 rota_bias
Xinput iin iin out vinref vbn vbp vcp vcn vdd_input 0 rota_input

* mixer model
Xmixer iin mixer
Imix iin 0 dc 8u ac 1 sin(8u 6.4u 100k 0 0 0)

* hold out at the collector level of D_1 through 1 pF
Cout out 0 1p
Vsense out col 0
Vcol col 0 0.8
Hmeas meas 0 Vsense 1

.control
set num_threads=1

* take the operating point
op
let vdd_now = v(vdd)
set vddv = "$&vdd_now"
let vds = v(xinput.drain) - v(iin)
let supply = -i(vdd_input)*1e6
let iout = i(vsense)*1e6
let pin_error = (v(iin) - v(vinref))*1e3
echo "iin_v = $&v(iin)"
echo "iin_offset_mv = $&pin_error"
echo "cg_vds_dc_v = $&vds"
echo "input_supply_ua = $&supply"
echo "out_dc_ua = $&iout"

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
let iout = i(vsense)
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
tran 20n 60u
let iout = i(vsense)
let final = iout[length(time)-1]
let off = abs(iout - final) gt 0.01*abs(final)
let settle = vecmax(off*time)*1e6
echo "input_settle_us = $&settle"

* integrate the input-referred noise from 1 kHz to 1 MHz
noise v(meas) imix dec 20 1k 1Meg
setplot noise2
let total = inoise_total*1e9
echo "input_noise_na = $&total"
.endc
.end

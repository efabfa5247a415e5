HBTE excess noise against the element channel noise

* bench supplies and references
vsupply vdd 0 {vdd}
vcref vcref 0 0.80
vrail rail 0 0.50
ibias vdd vbn 1u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* one HBTE at each forced current, one equal copy held at vcref
* The sense sources turn the copy current into a voltage (1 V per A) for .noise.
ilow vdd c_low dc 1u ac 1
xlow c_low c_low g_low rail vbn vcref vdd 0 rota_hbte
cwire_g_low g_low 0 20f
cwire_c_low c_low 0 20f
vcopy_low drain_low 0 0.80
xcopy_low drain_low g_low rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
hsense_low out_low 0 vcopy_low 1

ihigh vdd c_high dc 10u ac 1
xhigh c_high c_high g_high rail vbn vcref vdd 0 rota_hbte
cwire_g_high g_high 0 20f
cwire_c_high c_high 0 20f
vcopy_high drain_high 0 0.80
xcopy_high drain_high g_high rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
hsense_high out_high 0 vcopy_high 1

.control
set num_threads=1

* integrate 1 kHz to 1 MHz at 1 uA
* The excess is every contributor but the element, its copy and the bench's vbn diode,
* which stands for the bias block. Per-device totals are rms, so they add in squares.
noise v(out_low) ilow dec 20 1k 1meg 1
let element = onoise_total.m.xlow.xelement.msky130_fd_pr__nfet_01v8_lvt
let copy = onoise_total.m.xcopy_low.msky130_fd_pr__nfet_01v8_lvt
let bias = onoise_total.m.xbias.msky130_fd_pr__nfet_01v8
let excess = onoise_total^2 - element^2 - copy^2 - bias^2
let ratio_low = excess/element^2
let bias_low = bias^2/element^2
let element_low = element*1e9
echo element_noise_1u_na = $&element_low
echo hbte_excess_1u_ratio = $&ratio_low
echo vbn_noise_1u_ratio = $&bias_low

* same at 10 uA
noise v(out_high) ihigh dec 20 1k 1meg 1
let element = onoise_total.m.xhigh.xelement.msky130_fd_pr__nfet_01v8_lvt
let copy = onoise_total.m.xcopy_high.msky130_fd_pr__nfet_01v8_lvt
let bias = onoise_total.m.xbias.msky130_fd_pr__nfet_01v8
let excess = onoise_total^2 - element^2 - copy^2 - bias^2
let ratio_high = excess/element^2
let bias_high = bias^2/element^2
let element_high = element*1e9
echo element_noise_10u_na = $&element_high
echo hbte_excess_10u_ratio = $&ratio_high
echo vbn_noise_10u_ratio = $&bias_high
.endc

.end

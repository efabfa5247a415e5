model_element: the element's lag at its loads in the cells, over current

* bench supplies and references
Vdd vdd 0 {vdd}
Vforce force 0 {vdd}
Vcref vcref 0 0.80
Vrail rail 0 0.50
Ibn vdd vbn 1u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* input diode D_k with its two copies M_k, one of them measured
Id force cd dc 1u ac 1
Xd cd cd gd rail vbn vcref vdd 0 rota_hbte
Cwire_gd gd 0 20f
Vcopy_d d_copy 0 0.80
Xd_copy d_copy gd rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0
Vd_load d_load 0 0.80
Xd_load d_load gd rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

* readout diode R_1 with N_1, half an element
Ir1 force cr1 dc 1u ac 1
Xr1 cr1 cr1 gr1 rail vbn vcref vdd 0 rota_hbte
Cwire_gr1 gr1 0 20f
Vcopy_r1 r1_copy 0 0.80
Xr1_copy r1_copy gr1 rail 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=29.0 pd=185.2 ps=205.8

* readout diode R_2 with N_2 and the expander's copy
Ir2 force cr2 dc 1u ac 1
Xr2 cr2 cr2 gr2 rail vbn vcref vdd 0 rota_hbte
Cwire_gr2 gr2 0 40f
Vcopy_r2 r2_copy 0 0.80
Xr2_copy r2_copy gr2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=18 ad=26.1 as=29.0 pd=185.2 ps=205.8
Vr2_load r2_load 0 0.80
Xr2_load r2_load gr2 rail 0 sky130_fd_pr__nfet_01v8_lvt w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391.0

.control
set num_threads=1

* step the element current and read each -3 dB frequency against 10 kHz
set k = 0
foreach current 1e-6 1.5e-6 2.2e-6 3.3e-6 4.7e-6 6.8e-6 10e-6 15e-6 22e-6 33e-6 47e-6
  alter id dc = $current
  alter ir1 dc = $current
  alter ir2 dc = $current
  ac dec 20 10k 3g
  echo "element current $k $current"
  foreach load d r1 r2
    let mag = abs(i(vcopy_$load))
    let target = mag[0]/sqrt(2)
    let pole = -999
    meas ac pole when mag=target fall=1
    echo "element pole $k $load $&pole"
  end
  let k = $k + 1
  set k = "$&k"
end
.endc
.end

loops: loop gain of every feedback loop outside the elements
.include tb/mixer.spice
.include tb/next_stage.spice

* supply, bench PTAT reference, bias at code 3
* rota_bias has no feedback loop of its own (diode-connected devices only), so it has no section.
Vdd vdd 0 {vdd}
Bref 0 iref I = 1u*(temper+273.15)/300.15
Rref iref 0 100Meg
Xbias iref vdd vdd 0 vbn vbp vcp vtn vtp vcn vcref vinref vdd 0 rota_bias

* input buffer: mixer on iin, loop broken at the sense input
Xmixer iin mixer
Imix iin 0 dc 8u
Xinput iin input_sense input_out vinref vbn vbp vcp vcn vdd 0 rota_input
Linput_break iin input_sense 1G
Cinput_break input_sense input_drive 1k
Vinput_drive input_drive 0 dc 0 ac 0

* core, expander and next stage, rail loop broken at the shunt gate
Xcore input_out gr2 vr vtn vbn vbp vcp vcn vcref rail_drive rail_shunt vdd 0 rota_core
Xexpander gr2 vr iout expander_sense expander_ed vbp vcp vbn vcref vdd 0 rota_expander
Xnext iout next_copy vdd next_stage
Vnext_copy next_copy 0 0.9
Lrail_break rail_drive rail_shunt 1G
Crail_break rail_shunt rail_drive_ac 1k
Vrail_drive rail_drive_ac 0 dc 0 ac 0

* expander's regulated cascode, broken at its sense input
Lexpander_break expander_ed expander_sense 1G
Cexpander_break expander_sense expander_drive 1k
Vexpander_drive expander_drive 0 dc 0 ac 0

.control
set num_threads=1

* each loop: its name, sensed node, broken input and injection source
set names = ( input rail expander )
set sensed = ( iin rail_drive expander_ed )
set broken = ( input_sense rail_shunt expander_sense )
set drives = ( vinput_drive vrail_drive vexpander_drive )

* run every loop at the least, middle and greatest mixer current of full scale
set runs = ( )
foreach index 1 2 3
  set drive = $drives[$index]
  alter $drive ac = 1
  foreach imix 1.6u 8u 14.4u
    alter imix dc = $imix
    ac dec 40 1k 1G
    set runs = ( $runs $curplot )
  end
  alter $drive ac = 0
end

* measure each run, and keep each loop's worst margin
* Counters are variables, not vectors, because a vector belongs to the plot it was made in.
set pm_min = 999
set run = 1
foreach index 1 2 3
  set name = $names[$index]
  set sense = $sensed[$index]
  set input = $broken[$index]
  set pm_loop = 999
  foreach imix 1.6u 8u 14.4u
    setplot $runs[$run]
    let gain = -v($sense)/v($input)
    source tb/measure_loop.ngspice
    let dc_gain = db(abs(gain[0]))
    echo "$name loop at $imix: dc gain $&dc_gain dB, crossover $&crossover_hz Hz, margin $&margin_deg deg"
    let worst = min(margin_deg, $pm_loop)
    set pm_loop = "$&worst"
    let next = $run + 1
    set run = "$&next"
  end
  echo "pm_{$name}_deg = $pm_loop"
  let worst = min($pm_loop, $pm_min)
  set pm_min = "$&worst"
end

* least margin of all loops in this deck
echo "pm_min_deg = $pm_min"
.endc
.end

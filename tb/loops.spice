loops: loop gain of every feedback loop outside the elements
.include tb/mixer.spice
.include tb/next_stage.spice
.param code=3

* supply, bench PTAT reference, code pins
Vdd vdd 0 {vdd}
Bref 0 iref I = 1u*(temper+273.15)/300.15
Rref iref 0 100Meg
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
Bcode0 code0 0 V = v(vdd)*{bit0}
Bcode1 code1 0 V = v(vdd)*{bit1}
Bcode2 code2 0 V = v(vdd)*{bit2}
Xbias iref code0 code1 code2 vbn vbp vcp vcn vcref vinref vrg itn rail_replica rail_sense vdd 0 rota_bias

* rail reference amplifier in rota_bias, broken at its sense input
Lreference_break rail_replica rail_sense 1G
Creference_break rail_sense reference_drive 1k
Vreference_drive reference_drive 0 dc 0 ac 0

* input buffer: mixer on iin, loop broken at the sense input
Xmixer iin mixer
Imix iin 0 dc 8u
Xinput iin input_sense input_out vinref vbp vcp vdd 0 rota_input
Linput_break iin input_sense 1G
Cinput_break input_sense input_drive 1k
Vinput_drive input_drive 0 dc 0 ac 0

* core, rail loop broken at the shunt gate, copy cascodes broken at their sense inputs
Xcore input_out gr2 vr itn vbn vbp vcp vcn vcref vrg rail_drive rail_shunt copy1_drain copy1_sense copy2_drain copy2_sense vdd 0 rota_core
Lrail_break rail_drive rail_shunt 1G
Crail_break rail_shunt rail_drive_ac 1k
Vrail_drive rail_drive_ac 0 dc 0 ac 0
Lcopy1_break copy1_drain copy1_sense 1G
Ccopy1_break copy1_sense copy1_drive 1k
Vcopy1_drive copy1_drive 0 dc 0 ac 0
Lcopy2_break copy2_drain copy2_sense 1G
Ccopy2_break copy2_sense copy2_drive 1k
Vcopy2_drive copy2_drive 0 dc 0 ac 0

* expander and next stage, the expander's regulated cascode broken at its sense input
Xexpander gr2 vr iout expander_sense expander_ed vbn vcref vdd 0 rota_expander
Xnext iout next_copy vdd next_stage
Vnext_copy next_copy 0 0.9
Lexpander_break expander_ed expander_sense 1G
Cexpander_break expander_sense expander_drive 1k
Vexpander_drive expander_drive 0 dc 0 ac 0

.control
set num_threads=1

* each loop: its name, sensed node, broken input and injection source
set names = ( input rail copy1 copy2 expander reference )
set sensed = ( iin rail_drive copy1_drain copy2_drain expander_ed rail_replica )
set broken = ( input_sense rail_shunt copy1_sense copy2_sense expander_sense rail_sense )
set drives = ( vinput_drive vrail_drive vcopy1_drive vcopy2_drive vexpander_drive vreference_drive )

* run every loop at the least, middle and greatest mixer current of full scale at the
* default code, and at codes 0 and 7 at the middle current
set steps = ( 3 3 3 0 7 )
set currents = ( 1.6u 8u 14.4u 8u 8u )
set runs = ( )
foreach point 1 2 3 4 5
  alterparam code = $steps[$point]
  reset
  alter imix dc = $currents[$point]
  foreach index 1 2 3 4 5 6
    set drive = $drives[$index]
    alter $drive ac = 1
    ac dec 40 1k 1G
    set runs = ( $runs $curplot )
    alter $drive ac = 0
  end
end

* measure each run, and keep each loop's worst margin
* Counters are variables, not vectors, because a vector belongs to the plot it was made in.
set pm_min = 999
foreach index 1 2 3 4 5 6
  set name = $names[$index]
  set sense = $sensed[$index]
  set input = $broken[$index]
  set pm_loop = 999
  foreach point 1 2 3 4 5
    let number = ($point - 1)*6 + $index
    set run = "$&number"
    setplot $runs[$run]
    let gain = -v($sense)/v($input)
    source tb/measure_loop.ngspice
    let dc_gain = db(abs(gain[0]))
    echo "$name loop at code $steps[$point], $currents[$point]: dc gain $&dc_gain dB, crossover $&crossover_hz Hz, margin $&margin_deg deg"
    let worst = min(margin_deg, $pm_loop)
    set pm_loop = "$&worst"
  end
  echo "pm_{$name}_deg = $pm_loop"
  let worst = min($pm_loop, $pm_min)
  set pm_min = "$&worst"
end

* least margin of all loops in this deck
echo "pm_min_deg = $pm_min"
.endc
.end

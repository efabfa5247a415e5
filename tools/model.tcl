#!/usr/bin/env tclsh
# Real-number model from block runs, against the transistors

# Block benches fill the parameter file; the core's AC sets C m; the whole filter's AC at the
# default code is the transistors' cutoff that the model is held to. Runs in $SIGNOFF_DIR with
# the corner's models ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST).

set boltzmann_over_charge 8.617333262e-5
set mixer_dc 8e-6
set default_code 3

# design ratios of the core: two element copies in M_k, half an element in N_k, a unit loop
# mirror, I_D and I_r of two sink units each, and the core bench's own lines
set lambda_m 2
set lambda_n 0.5
set loop_gain 1.0
set id_per_it 2.0
set ir_per_it 2.0
set bench_it_unit [expr {45e-6 / 28}]
set bench_ib_units 7

source [file join [file dirname [info script]] model_lib.tcl]

# check the environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run through signoff sim or signoff run"
    }
}
set run_dir $env(SIGNOFF_DIR)
set temp_c $env(SIGNOFF_TEMP)
if {![string is double -strict $temp_c]} {
    fail "SIGNOFF_TEMP '$temp_c' is not a number"
}
set temp_ratio [expr {($temp_c + 273.15) / 300.15}]
set thermal_voltage [expr {$boltzmann_over_charge * ($temp_c + 273.15)}]

# write a bench into the run folder with the corner's models and cells
# The project's cells come from the netlist, so the bench's own includes of them are dropped.
proc compose {bench} {
    global run_dir env
    set source [open tb/$bench.spice]
    set lines [split [read $source] \n]
    close $source
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+spice/rota_\w+\.spice\s*$} $line]} {
            continue
        }
        lappend body $line
    }
    set deck [file join $run_dir $bench.sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out [join $body \n]
    close $out
    return $deck
}

# run one bench and return its log
proc simulate {bench} {
    global run_dir
    set deck [compose $bench]
    set log [file join $run_dir $bench.log]
    progress "simulating $bench"
    if {[catch {exec ngspice -b $deck > $log 2>@1} problem]} {
        fail "ngspice failed on $bench ($problem); see $log"
    }
    set source [open $log]
    set text [read $source]
    close $source
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} {
            fail "$bench: $line; see $log"
        }
    }
    return $text
}

# build the model and its bench once for this run
set model_binary [file join $run_dir model.vvp]
progress "building the model"
if {[catch {exec iverilog -g2012 -o $model_binary model/rota_logband_model.sv model/rota_logband_tb.sv 2>@1} problem]} {
    fail "iverilog failed: $problem"
}

# run the model's cutoff mode
proc model_cutoff {parameters args} {
    global model_binary
    if {[catch {exec vvp -n $model_binary +params=$parameters +mode=cutoff {*}$args 2>@1} output]} {
        fail "the model failed on $parameters: $output"
    }
    return $output
}

# read the bias, input and expander blocks
set blocks [simulate model_blocks]
for {set code 0} {$code < 8} {incr code} {
    set it($code) [figure $blocks it_a_code$code model_blocks]
}
set bias_current [figure $blocks ib_a model_blocks]
set expander_gain [figure $blocks expander_gain model_blocks]
set expander_offset [figure $blocks expander_offset_a model_blocks]

# read the element's lag over current at its three loads
set elements [simulate model_element]
array set poles [pole_tables $elements]

# read the core alone and the whole filter at the default code
set core [simulate core_ac]
set core_cutoff [figure $core fc_hz core_ac]
set core_output [expr {1e-6 * [figure $core core_iout_dc_ua core_ac]}]
set filter [simulate filter_ac]
set filter_cutoff [figure $filter fc_hz filter_ac]
set filter_output [expr {1e-6 * [figure $filter iout_dc_ua filter_ac]}]

# derive I_Y from the core's output, I_E and the bench's input current
set core_input [expr {$mixer_dc + $bench_ib_units * 1e-6 * $temp_ratio}]
set y_current [expr {$core_input - 2.0 * ($core_output + $expander_offset) / $expander_gain}]
if {$y_current <= 0} {
    fail "derived I_Y [format %.3g $y_current] A is not positive"
}

# fill a parameter set for an input current, a tuning current at each code, and C m
proc parameter_set {input_bias tuning cm} {
    global temp_c thermal_voltage mixer_dc y_current lambda_m lambda_n loop_gain
    global expander_gain expander_offset id_per_it ir_per_it poles
    set values [list temp_c $temp_c ut_v $thermal_voltage iin_a $mixer_dc ib_a $input_bias \
        iy_a $y_current lambda_m $lambda_m lambda_n $lambda_n loop_gain $loop_gain \
        expander_gain $expander_gain expander_offset_a $expander_offset cm1_f $cm cm2_f $cm]
    set source [expr {$mixer_dc + $input_bias}]
    set d1 [expr {($source + $y_current) / 2.0}]
    set d2 [expr {($source - $y_current) / 2.0}]
    for {set code 0} {$code < 8} {incr code} {
        lappend values id_a_code$code [expr {$id_per_it * [lindex $tuning $code]}]
    }
    for {set code 0} {$code < 8} {incr code} {
        lappend values ir_a_code$code [expr {$ir_per_it * [lindex $tuning $code]}]
    }
    foreach {name load current} [list d1 d $d1 d2 d $d2] {
        for {set code 0} {$code < 8} {incr code} {
            lappend values pole_${name}_hz_code$code [pole_at $poles($load) $current "D_$name"]
        }
    }
    foreach name {r1 r2} {
        for {set code 0} {$code < 8} {incr code} {
            set current [expr {$ir_per_it * [lindex $tuning $code]}]
            lappend values pole_${name}_hz_code$code [pole_at $poles($name) $current "R_$name"]
        }
    }
    return $values
}

# fit C m so that the model of the core bench has the core's cutoff
# The model's cutoff scales nearly as 1/(C m), so a few proportional steps converge.
set bench_tuning {}
for {set code 0} {$code < 8} {incr code} {
    lappend bench_tuning [expr {($code + 1) * $bench_it_unit * $temp_ratio}]
}
set bench_bias [expr {$bench_ib_units * 1e-6 * $temp_ratio}]
set bench_id [expr {$id_per_it * [lindex $bench_tuning $default_code]}]
set cm [expr {sqrt(2.0) * $bench_id / (2.0 * acos(-1) * $core_cutoff * $thermal_voltage)}]
set core_parameters [file join $run_dir core_params.txt]
set converged 0
for {set step 1} {$step <= 6} {incr step} {
    write_parameters $core_parameters "core bench, corner $env(SIGNOFF_CORNER)" \
        [parameter_set $bench_bias $bench_tuning $cm]
    set output [model_cutoff $core_parameters +code=$default_code]
    set model_core [figure $output model_fc_code${default_code}_hz "model of the core"]
    progress [format "C m %.4g F gives %.5g Hz against the core's %.5g Hz" $cm $model_core $core_cutoff]
    if {abs($model_core / $core_cutoff - 1.0) < 2e-4} {
        set converged 1
        break
    }
    set cm [expr {$cm * $model_core / $core_cutoff}]
}
if {!$converged} {
    fail "C m did not converge in six steps"
}

# fill the filter's parameters from the blocks and run the model at every code
set filter_tuning {}
for {set code 0} {$code < 8} {incr code} {
    lappend filter_tuning $it($code)
}
set parameters [file join $run_dir params.txt]
write_parameters $parameters "whole filter, corner $env(SIGNOFF_CORNER)" \
    [parameter_set $bias_current $filter_tuning $cm]
set output [model_cutoff $parameters]

# print the model's figures and its error against the transistors
for {set code 0} {$code < 8} {incr code} {
    set model_fc($code) [figure $output model_fc_code${code}_hz "model"]
    puts [format "model_fc_code%d_hz = %.6g" $code $model_fc($code)]
}
puts [format "model_cm_pf = %.5g" [expr {$cm * 1e12}]]
puts [format "model_iy_ua = %.5g" [expr {$y_current * 1e6}]]
puts [format "core_fc_hz = %.6g" $core_cutoff]
puts [format "transistor_fc_hz = %.6g" $filter_cutoff]
puts [format "transistor_iout_dc_ua = %.5g" [expr {$filter_output * 1e6}]]
puts [format "model_fc_hz = %.6g" $model_fc($default_code)]
puts [format "fc_error_pct = %.4g" [expr {100.0 * abs($model_fc($default_code) / $filter_cutoff - 1.0)}]]

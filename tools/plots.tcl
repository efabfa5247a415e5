#!/usr/bin/env tclsh
# Datasheet curves from the drawn core at tt

set usage "usage: plots.tcl ?-reuse? ?-element DIR? ?-model FILE?"
set config build/plots/rota_logband_plots.toml
set config_name rota_logband_plots
set plots build/plots
set docs doc
set model_thd build/model/thd_tt.txt
set gds build/layout/rota_core.gds
set view "extracted core, tt (1.8 V, 27 C)"
set codes_response {0 3 7}
set codes_power {0 1 2 3 4 5 6 7}
set modulations {0.1 0.3 0.5 0.7 0.9}
set png_limit 60000
set started [clock milliseconds]

proc progress {message} {
    puts "plots: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc seconds {milliseconds} {
    return [format %.0f [expr {$milliseconds / 1000.0}]]
}

# options
set reuse 0
set element_dir ""
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        -reuse {
            set reuse 1
        }
        -element - -model {
            if {![llength $argv]} {
                fail $usage
            }
            set argv [lassign $argv value]
            if {$option eq "-element"} {
                set element_dir $value
            } else {
                set model_thd $value
            }
        }
        default {
            fail "unknown option '$option'\n$usage"
        }
    }
}

# tools and the drawn core
if {![file isfile $gds]} {
    fail "$gds not found; make layout draws it"
}
if {[catch {exec gnuplot --version} version]} {
    fail "gnuplot does not run: $version"
}
file mkdir $plots/logs $docs

# runs: name, bench, configuration, sweep
set runs [list \
    plot_power    plot_power    $config "code=[join $codes_power ,]" \
    plot_thd      plot_thd      $config "modulation=[join $modulations ,]" \
    plot_response plot_response $config "code=[join $codes_response ,]" \
    plot_noise    plot_noise    $config "" \
    element       element       signoff/rota_logband.toml ""]
if {$element_dir ne ""} {
    set runs [lrange $runs 0 end-4]
}

proc out_dir {name} {
    return build/signoff/$::config_name.sim.$name
}

proc command_of {name bench configuration sweep} {
    set command [list signoff sim $configuration $bench --corner tt -j 1 --out [out_dir $name]]
    if {$sweep ne ""} {
        lappend command --at $sweep
    }
    return $command
}

# start one run, its output going to its own log
proc start {name bench configuration sweep} {
    global running
    set command [command_of $name $bench $configuration $sweep]
    progress "starting $name: [join $command]"
    set log [open $::plots/logs/$name.log w]
    puts $log [join $command]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    dict set running $name [list $pipe $log [clock milliseconds]]
    fileevent $pipe readable [list drain $name]
}

# copy a run's output into its log, and take its status at the end
proc drain {name} {
    global running failed
    lassign [dict get $running $name] pipe log begun
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe} message]} {
        set status "failed: [string trim $message]"
        lappend failed $name
    }
    close $log
    dict unset running $name
    progress "$name $status in [seconds [expr {[clock milliseconds] - $begun}]] s"
    set ::event $name
}

# two runs at a time, each ngspice on one thread
if {!$reuse} {
    progress "writing $config"
    if {[catch {exec tclsh tools/simconfig.tcl -layout -name $config_name -corner tt tt 1.8 27 \
                    $config "" tb/plots.toml 2>@1} message]} {
        fail "simconfig: $message"
    }
    set running {}
    set failed {}
    set queue $runs
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < 2 && ![llength $failed]} {
            set queue [lassign $queue name bench configuration sweep]
            start $name $bench $configuration $sweep
        }
        if {[llength $failed] && [llength $queue]} {
            progress "leaving [expr {[llength $queue] / 4}] runs out after the failure"
            set queue {}
        }
        if {[dict size $running]} {
            vwait ::event
        }
    }
    if {[llength $failed]} {
        foreach name $failed {
            puts stderr "plots: $name failed, its log is $plots/logs/$name.log:"
            set handle [open $plots/logs/$name.log]
            puts stderr [join [lrange [split [string trim [read $handle]] \n] end-9 end] \n]
            close $handle
        }
        exit 1
    }
    progress "runs done in [seconds [expr {[clock milliseconds] - $started}]] s"
}

# The configuration keeps the core's layout key, and a missing GDS or a dropped key would
# quietly put the schematic back.
foreach {name bench configuration sweep} $runs {
    if {$name eq "element"} {
        continue
    }
    set netlists [out_dir $name]/netlists
    if {![file isfile $netlists/rota_core.spice] || [file exists $netlists/rota_core.schematic.spice]} {
        fail "$name did not run on the extracted core (see $netlists)"
    }
}

# figures that a run printed as name = number
proc run_figures {folder wanted} {
    set path $folder/run.log
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set handle [open $path]
    set figures {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            fail "$path: no figure $name"
        }
        if {![finite [dict get $figures $name]]} {
            fail "$path: $name = [dict get $figures $name] is not a finite number"
        }
    }
    return $figures
}

# the runs of a swept bench, keyed by the value that each printed
proc sweep_runs {name bench key values} {
    set folders [glob -nocomplain -type d [out_dir $name]/spec/$bench/*]
    if {[llength $folders] != [llength $values]} {
        fail "[out_dir $name]/spec/$bench: [llength $folders] runs, [llength $values] expected"
    }
    set found {}
    foreach folder $folders {
        set value [dict get [run_figures $folder [list $key]] $key]
        foreach wanted $values {
            if {abs($value - $wanted) < 1e-6} {
                if {[dict exists $found $wanted]} {
                    fail "$folder: $key $wanted printed by two runs"
                }
                dict set found $wanted $folder
            }
        }
    }
    foreach wanted $values {
        if {![dict exists $found $wanted]} {
            fail "[out_dir $name]/spec/$bench: no run printed $key = $wanted"
        }
    }
    return $found
}

# named columns of a table with a header line, which may itself be a '#' comment
proc read_table {path names {least 2}} {
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set handle [open $path]
    set header {}
    set rows {}
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[string index $line 0] eq "#" || [string index [lindex $fields 0] 0] eq "#"} {
            set fields [regexp -all -inline {\S+} [string trimleft [string trim $line] #]]
            set named 1
            foreach name $names {
                if {$name ni $fields} {
                    set named 0
                }
            }
            if {[llength $header] || !$named} {
                continue
            }
        }
        if {![llength $header]} {
            set header $fields
            set columns {}
            foreach name $names {
                set column [lsearch -exact -all $header $name]
                if {[llength $column] != 1} {
                    close $handle
                    fail "$path: header '$header' has no single column $name"
                }
                lappend columns $column
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            close $handle
            fail "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach column $columns {
            set value [lindex $fields $column]
            if {![finite $value]} {
                close $handle
                fail "$path:$number: '$value' is not a finite number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    close $handle
    if {![llength $header]} {
        fail "$path: no header line"
    }
    if {[llength $rows] < $least} {
        fail "$path: [llength $rows] data lines, at least $least expected"
    }
    return $rows
}

# a column that must be positive and rising, such as frequency or current
proc check_rising {path rows {column 0}} {
    set last ""
    foreach row $rows {
        set value [lindex $row $column]
        if {$value <= 0 || ($last ne "" && $value <= $last)} {
            fail "$path: column [expr {$column + 1}] is not positive and rising at $value"
        }
        set last $value
    }
}

proc write_data {path rows} {
    set handle [open $path w]
    puts $handle "# Generated by tools/plots.tcl from the runs named in the plots"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Plots are drawn once every table has been read, so that a failed run leaves doc/ as it was.
set pending {}
proc draw {name run script} {
    lappend ::pending [list $name $run $script]
}

# draw one PNG with gnuplot, the run that made it at the foot, and check its size
proc draw_now {name run script} {
    set path $::plots/$name.gp
    set png $::docs/$name.png
    set handle [open $path w]
    puts $handle "# Generated by tools/plots.tcl"
    puts $handle "set terminal pngcairo size 640,400 font 'DejaVu Sans,9' noenhanced"
    puts $handle "set output '$png'"
    puts $handle "set bmargin 5"
    puts $handle "set label 99 \"$run\" at screen 0.01, screen 0.025 font ',7' tc rgb '#555555'"
    puts $handle [string trim $script]
    close $handle
    file delete $png
    if {[catch {exec gnuplot $path 2>@1} message]} {
        fail "gnuplot $path: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    set size [file size $png]
    progress "wrote $png ([expr {$size / 1000}] kB)"
    if {$size > $::png_limit} {
        progress "note: $png is over [expr {$::png_limit / 1000}] kB"
    }
}

# the run as a reader would repeat it, without the cores and the output folder
proc command_text {name} {
    foreach {run bench configuration sweep} $::runs {
        if {$run eq $name} {
            set text "signoff sim $configuration $bench --corner tt"
            if {$sweep ne ""} {
                append text " --at $sweep"
            }
            return $text
        }
    }
    fail "no run $name"
}

# magnitude response at three codes
progress "reading plot_response"
set response_runs [sweep_runs plot_response plot_response code $codes_response]
set plot_lines {}
foreach code $codes_response {
    set folder [dict get $response_runs $code]
    set figures [run_figures $folder {fc_hz gain_dc_db}]
    set cutoff [dict get $figures fc_hz]
    if {$cutoff <= 0} {
        fail "$folder: no cutoff found (fc_hz = $cutoff)"
    }
    set rows [read_table $folder/response.txt {frequency gain_db} 100]
    check_rising $folder/response.txt $rows
    write_data $plots/response_code$code.dat $rows
    if {$cutoff < 1e6} {
        set cutoff_text [format "%.0f kHz" [expr {$cutoff / 1e3}]]
    } else {
        set cutoff_text [format "%.2f MHz" [expr {$cutoff / 1e6}]]
    }
    lappend plot_lines "'$plots/response_code$code.dat' using 1:2 with lines lw 2 title 'code $code, fc $cutoff_text'"
    puts [format "fc_code%s_hz = %.6g" $code $cutoff]
}
draw response "make plots: [command_text plot_response]" [format {
set title "Magnitude response, whole filter, %s"
set logscale x
set xrange [1e4:3e7]
set yrange [-60:5]
set format x "%%.0s%%c"
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set grid
set key bottom left
set arrow from 1e4, -3 to 3e7, -3 nohead dt 2 lc rgb "#888888"
plot %s
} $view [join $plot_lines ", \\\n     "]]

# input-referred noise density at code 3
progress "reading plot_noise"
set folder [out_dir plot_noise]/spec/plot_noise/tt
set figures [run_figures $folder {noise_10k_pa noise_100k_pa noise_1m_pa}]
set rows [read_table $folder/noise_density.txt {frequency density_pa} 80]
check_rising $folder/noise_density.txt $rows
foreach row $rows {
    if {[lindex $row 1] <= 0} {
        fail "$folder/noise_density.txt: density [lindex $row 1] is not positive"
    }
}
write_data $plots/noise_density.dat $rows
foreach name {noise_10k_pa noise_100k_pa noise_1m_pa} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}
draw noise_density "make plots: [command_text plot_noise]" [format {
set title "Input-referred noise, .noise estimate, code 3, %s"
set logscale xy
set xrange [1e3:1e7]
set format x "%%.0s%%c"
set xlabel "Frequency (Hz)"
set ylabel "Noise current density (pA/sqrt(Hz))"
set grid
set key top left
plot '%s/noise_density.dat' using 1:2 with lines lw 2 title 'input-referred, from iin'
} $view $plots]

# THD against the modulation index, with the model beside it when it exists
progress "reading plot_thd"
set thd_runs [sweep_runs plot_thd plot_thd modulation $modulations]
set rows {}
foreach modulation $modulations {
    set figures [run_figures [dict get $thd_runs $modulation] {thd_dbc fundamental_ua}]
    set thd [dict get $figures thd_dbc]
    lappend rows [list $modulation $thd]
    puts [format "thd_m%s_dbc = %.4g" [string map {. p} $modulation] $thd]
}
write_data $plots/thd.dat $rows
set plot_lines [list "'$plots/thd.dat' using 1:2 with linespoints lw 2 pt 7 title 'transistors, $view'"]
if {[file exists $model_thd]} {
    set model_rows {}
    set handle [open $model_thd]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        # A header of two names may lead the data.
        if {![llength $model_rows] && [llength $fields] == 2 && ![string is double [lindex $fields 0]] && ![string is double [lindex $fields 1]]} {
            continue
        }
        if {[llength $fields] != 2 || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            close $handle
            fail "$model_thd:$number: not two finite numbers: $line"
        }
        lappend model_rows $fields
    }
    close $handle
    if {[llength $model_rows] < 2} {
        fail "$model_thd: [llength $model_rows] data lines, at least 2 expected"
    }
    check_rising $model_thd $model_rows
    write_data $plots/thd_model.dat $model_rows
    lappend plot_lines "'$plots/thd_model.dat' using 1:2 with linespoints lw 2 pt 5 dt 2 title 'model, $model_thd'"
    progress "drawing the model's THD from $model_thd beside the transistors"
} else {
    progress "note: no $model_thd, so the THD plot shows the transistors alone"
}
draw thd "make plots: [command_text plot_thd]" [format {
set title "THD of a 100 kHz tone, code 3, %s"
set xrange [0:1]
set xlabel "Modulation index"
set ylabel "THD (dBc)"
set grid
set key bottom right
plot %s
} $view [join $plot_lines ", \\\n     "]]

# element error and bandwidth against current
if {$element_dir eq ""} {
    set element_dir [out_dir element]/spec/element/tt
    set element_run "make plots: [command_text element]"
} else {
    set element_run "tables from $element_dir"
}
progress "reading the element tables in $element_dir"
set fit_path $element_dir/element_fit.txt
set fit [read_table $fit_path {current_a hbte_error_pct bare_error_pct}]
check_rising $fit_path $fit
set width_path $element_dir/element_bandwidth.txt
set width [read_table $width_path {current_a hbte_copy_hz hbte_r2_hz bare_copy_hz bare_r2_hz}]
check_rising $width_path $width
foreach row $width {
    foreach value [lrange $row 1 end] {
        if {$value <= 0} {
            fail "$width_path: bandwidth $value is not positive"
        }
    }
}
write_data $plots/element_fit.dat $fit
write_data $plots/element_bandwidth.dat $width
draw element $element_run [format {
set multiplot layout 1,2 title "HBTE and loopless element, HBTE schematic, tt (1.8 V, 27 C)"
set logscale x
set autoscale xfix
set format x "%%.0s%%c"
set xlabel "Current (A)"
set grid
set key bottom center
set ylabel "Error from fitted exponential (%%)"
set arrow 1 from graph 0, first 5 to graph 1, first 5 nohead dt 3 lc rgb "#888888"
set arrow 2 from graph 0, first -5 to graph 1, first -5 nohead dt 3 lc rgb "#888888"
plot '%1$s/element_fit.dat' using 1:2 with lines lw 2 title 'HBTE', \
     '%1$s/element_fit.dat' using 1:3 with lines lw 2 dt 2 title 'loopless'
unset arrow 1
unset arrow 2
set logscale y
set format y "%%.0s%%c"
set ylabel "Bandwidth (Hz)"
set key top left
plot '%1$s/element_bandwidth.dat' using 1:2 with lines lw 2 lc 1 title 'HBTE, one copy', \
     '%1$s/element_bandwidth.dat' using 1:3 with lines lw 2 lc 2 title 'HBTE, R2 load', \
     '%1$s/element_bandwidth.dat' using 1:4 with lines lw 2 lc 1 dt 2 title 'loopless, one copy', \
     '%1$s/element_bandwidth.dat' using 1:5 with lines lw 2 lc 2 dt 2 title 'loopless, R2 load'
unset multiplot
} $plots]

# quiet power at every code
progress "reading plot_power"
set power_runs [sweep_runs plot_power plot_power code $codes_power]
set handle [open $plots/power.txt w]
puts $handle "# Generated by tools/plots.tcl: quiet supply power, $view, [command_text plot_power]"
puts $handle "code power_uw drift_uw"
foreach code $codes_power {
    set figures [run_figures [dict get $power_runs $code] {power_uw power_drift_uw}]
    set power [dict get $figures power_uw]
    set drift [dict get $figures power_drift_uw]
    if {$power <= 0} {
        close $handle
        fail "plot_power code $code: power $power uW is not positive"
    }
    puts $handle [format "%s %.4f %.4f" $code $power $drift]
    puts [format "power_code%s_uw = %.2f" $code $power]
    if {abs($drift) > 0.001 * $power} {
        progress [format "note: power at code %s changed by %.3f uW from 80 to 90 us and 90 to 100 us" $code $drift]
    }
}
close $handle
progress "wrote $plots/power.txt"

foreach plot $pending {
    draw_now {*}$plot
}

progress "done in [seconds [expr {[clock milliseconds] - $started}]] s"

#!/usr/bin/env tclsh
# Grouped noise contributors of filter_noise

# groups in the order they are tried, matched against the device path
# The drawn core's extraction renumbers its devices, so there every core device falls in core.
set groups {
    elements    {^xdut\.xcore\.x[dr][12]\.xelement\. ^xdut\.xcore\.xm[12][ab]\. ^xdut\.xcore\.xn[12]\. ^xdut\.xexpander\.xe\.}
    hbte_excess {^xdut\.xcore\.x[dr][12]\.}
    readout     {^xdut\.xcore\.xread}
    sinks       {^xdut\.xcore\.xsink ^xdut\.xcore\.xtune}
    loop_mirror {^xdut\.xcore\.xloop}
    core        {^xdut\.xcore\.}
    input       {^xdut\.xinput\.}
    bias        {^xdut\.xbias\. ^xref\.}
    other       {.}
}

# The grouped powers must add up to the deck's own total within this fraction.
set tolerance 0.01

proc fail {message} {
    puts stderr "noisegroups: $message"
    exit 1
}

proc group_of {path} {
    foreach {name patterns} $::groups {
        foreach pattern $patterns {
            if {[regexp -- $pattern $path]} {
                return $name
            }
        }
    }
    fail "no group for $path"
}

# find the contributions file
if {$argc == 1} {
    set file [lindex $argv 0]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
    set file [file join $env(SIGNOFF_DIR) noise_contributions.txt]
} else {
    puts stderr "usage: noisegroups.tcl ?FILE? (default \$SIGNOFF_DIR/noise_contributions.txt)"
    exit 2
}
puts stderr "noisegroups: reading $file"
if {![file isfile $file]} {
    fail "$file: file not found"
}

# read the header and the single row of integrated values
set handle [open $file]
set lines {}
foreach line [split [read $handle] \n] {
    if {[string trim $line] ne ""} {
        lappend lines $line
    }
}
close $handle
if {[llength $lines] != 2} {
    fail "$file: [llength $lines] lines, a header and one row of values expected"
}
set names [regexp -all -inline {\S+} [lindex $lines 0]]
set values [regexp -all -inline {\S+} [lindex $lines 1]]
if {[llength $names] != [llength $values]} {
    fail "$file: [llength $names] names but [llength $values] values"
}
set total ""
set devices 0
foreach {name} $names {value} $values {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$file: value '$value' of $name is not a finite number"
    }
    if {$name eq "inoise_total"} {
        set total $value
        continue
    }

    # keep one total per device, not its parts
    if {[regexp {^inoise_total\.m\.(.*\.[^.]*sky130_fd_pr__[^.]+)$} $name -> path]} {
    } elseif {[regexp {^inoise_total_r\.(.*)$} $name -> path] && ![regexp {_(1overf|thermal)$} $path]} {
    } else {
        continue
    }
    set group [group_of $path]
    if {![info exists power($group)]} {
        set power($group) 0.0
    }
    set power($group) [expr {$power($group) + $value * $value}]
    incr devices
}
if {$total eq ""} {
    fail "$file: no inoise_total"
}
if {$devices == 0 || $total <= 0} {
    fail "$file: no device contributions"
}

# check the groups against the total, then print them
set sum 0.0
foreach {group patterns} $groups {
    if {![info exists power($group)]} {
        set power($group) 0.0
    }
    set sum [expr {$sum + $power($group)}]
}
set ratio [expr {$sum / ($total * $total)}]
if {abs($ratio - 1) > $tolerance} {
    fail [format "grouped power is %.4f of the total" $ratio]
}
puts stderr "noisegroups: $devices devices in [expr {[llength $groups] / 2}] groups"
foreach {group patterns} $groups {
    puts [format "noise_%s_na = %.4g" $group [expr {1e9 * sqrt($power($group))}]]
    puts [format "noise_%s_pct = %.3g" $group [expr {100 * $power($group) / ($total * $total)}]]
}

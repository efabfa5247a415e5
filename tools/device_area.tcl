#!/usr/bin/env tclsh
# Drawn device area of the blocks

proc fail {message} {
    puts stderr "device_area: $message"
    exit 1
}

proc number {text where} {
    if {![string is double -strict $text] || $text <= 0} {
        fail "$where: '$text' is not a positive number"
    }
    return $text
}

# read one file into joined, comment-free lines
proc logical_lines {path} {
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim [regsub {\$.*$} $raw ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# area of one kit device, or "" for a subcircuit instance
proc device_area {model parameters where} {
    set multiplier 1
    if {[dict exists $parameters m]} {
        set multiplier [number [dict get $parameters m] "$where m"]
    }
    foreach {pattern needed} {
        {^sky130_fd_pr__[np]fet_}         {w l}
        {^sky130_fd_pr__cap_mim_m3_1$}    {w l}
        {^sky130_fd_pr__res_high_po_0p35$} {l}
    } {
        if {![regexp $pattern $model]} {
            continue
        }
        set area $multiplier
        foreach name $needed {
            if {![dict exists $parameters $name]} {
                fail "$where: $model without $name"
            }
            set area [expr {$area * [number [dict get $parameters $name] "$where $name"]}]
        }
        if {$needed eq "l"} {
            set area [expr {$area * 0.35}]
        }
        return $area
    }
    if {[string match sky130_fd_pr__* $model]} {
        fail "$where: no area rule for $model"
    }
    if {[dict exists $parameters m]} {
        fail "$where: m= on the subcircuit $model, repeat the instance instead"
    }
    return ""
}

# parse every block into its own area and the instances it holds
proc read_blocks {path} {
    global own children order
    set block ""
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        set kind [string index [lindex $tokens 0] 0]

        if {[lindex $tokens 0] eq ".subckt"} {
            if {$block ne ""} {
                fail "$where: .subckt inside $block"
            }
            set block [lindex $tokens 1]
            if {$block eq "" || [info exists own($block)]} {
                fail "$where: subcircuit '$block' is unnamed or defined twice"
            }
            set own($block) 0.0
            set children($block) {}
            lappend order $block
            continue
        }
        if {[lindex $tokens 0] eq ".ends"} {
            if {$block eq ""} {
                fail "$where: .ends with no .subckt"
            }
            set block ""
            continue
        }
        if {$block eq ""} {
            fail "$where: line outside a subcircuit: $line"
        }

        # ideal capacitors are wire estimates, not drawn
        if {$kind eq "c"} {
            if {[llength $tokens] != 4 || ![regexp {^[0-9.]+(e-?[0-9]+)?[fpnu]?$} [lindex $tokens 3]]} {
                fail "$where: cannot read capacitor line: $line"
            }
            continue
        }
        if {$kind ni {x m}} {
            fail "$where: cannot read device line: $line"
        }

        # split nodes and model from parameters
        set positional {}
        set parameters {}
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([a-z_][a-z0-9_]*)=(.*)$} $token -> name value]} {
                dict set parameters $name $value
            } elseif {[string first = $token] >= 0} {
                fail "$where: cannot read parameter '$token'"
            } elseif {[dict size $parameters]} {
                fail "$where: node or model '$token' after the parameters"
            } else {
                lappend positional $token
            }
        }
        if {[llength $positional] < 2} {
            fail "$where: cannot read device line: $line"
        }
        set model [lindex $positional end]
        set area [device_area $model $parameters $where]
        if {$area eq ""} {
            lappend children($block) $model
        } else {
            set own($block) [expr {$own($block) + $area}]
        }
    }
    if {$block ne ""} {
        fail "$path: $block has no .ends"
    }
}

proc block_area {block {path {}}} {
    global own children total
    if {[info exists total($block)]} {
        return $total($block)
    }
    if {$block in $path} {
        fail "subcircuit loop: [join [concat $path $block] { -> }]"
    }
    set area $own($block)
    foreach child $children($block) {
        if {![info exists own($child)]} {
            fail "$block holds '$child', which no block file defines"
        }
        set area [expr {$area + [block_area $child [concat $path $block]]}]
    }
    set total($block) $area
    return $area
}

# block files from the command line, or every rota block
set files $argv
if {![llength $files]} {
    set files [lsort [glob -nocomplain spice/rota_*.spice]]
    if {![llength $files]} {
        fail "no spice/rota_*.spice under [pwd]"
    }
}
set order {}
foreach path $files {
    puts stderr "device_area: reading $path"
    read_blocks $path
}
if {![llength $order]} {
    fail "no subcircuit in [join $files {, }]"
}

# every block with its instances, then the blocks that nothing holds
set held {}
foreach block $order {
    lappend held {*}$children($block)
}
set tops {}
set sum 0.0
foreach block $order {
    block_area $block
    if {$block ni $held} {
        lappend tops $block
        set sum [expr {$sum + $total($block)}]
    }
}
foreach block $order {
    puts [format "area_%s_um2 = %.2f" $block $total($block)]
}
puts stderr "device_area: total of [join $tops {, }]"
puts [format "area_total_um2 = %.2f" $sum]

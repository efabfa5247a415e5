# rota_core layout

# sizes: W and L of one finger in um, fingers, resistor length in um and its segments,
# MIM side in um, and counts of repeated units
set size {
    element        {w 10 l 0.25 nf 36}
    copy           {w 10 l 0.25 nf 36}
    output_copy    {w 10 l 0.25 nf 18}
    sink           {w 32 l 4 nf 2}
    sink_r         {l 14 nx 1}
    readout        {w 16 l 4 nf 4}
    readout_r      {l 24 nx 2}
    state_c        {w 30 columns 20 rows 5}
    copy_cascode   {w 10 l 0.5 nf 6}
    amp_pair       {w 4 l 1}
    amp_load       {w 2 l 4}
    amp_tail       {w 2 l 4}
    amp_c          {w 11.2}
    loop           {w 8 l 1 nf 32}
    loop_cascode   {w 4 l 1 nf 16}
    loop_gate      {w 8 l 4}
    loop_bias      {w 2 l 4}
    level_cascode  {w 8 l 0.5}
    n1_cascode     {w 12 l 0.5}
    filter_r       {l 80 nx 4}
    gate_c         {w 40 l 20 tune 6 read 6 iy 2 rail 2}
    source         {w 4 l 4}
    source_cascode {w 4 l 1}
    iy             {units 4}
    iy_sink        {w 4 l 4}
    iy_r           {l 75 nx 3}
    iy_filter      {l 450 nx 18}
    rail_filter    {l 300 nx 12}
    follower       {w 8 l 0.5 units 8}
    shunt          {w 4 l 0.5 nf 2}
    rail_cx        {w 7}
    rail_cz        {w 30}
    rail_zero      {l 20 nx 1}
}

# element drive: name, model, W, L, fingers and the nets on A B G (A the even strips, or
# the left one of a single finger); c s g e vbn vcref vdd vss are ports, the rest its own
set drive {
    ref_n    nfet_01v8     2    16   1  {pbias vss vbn}
    ref_p    pfet_01v8_lvt 1    4    1  {pbias vdd pbias}
    tail     pfet_01v8_lvt 4    16   1  {tail vdd pbias}
    floor    pfet_01v8_lvt 2    4    1  {g vdd pbias}
    pair_s   pfet_01v8_lvt 16   8    1  {load tail s}
    pair_r   pfet_01v8_lvt 16   8    1  {amp tail vcref}
    load_d   nfet_01v8_lvt 2    4    1  {load vss load}
    load_o   nfet_01v8_lvt 2    4    1  {fold vss load}
    cascode  nfet_01v8_lvt 1    1    1  {amp fold vcref}
    follow   pfet_01v8_lvt 20   0.35 16 {g vss amp}
    replica  nfet_01v8_lvt 5    0.25 1  {track e g}
    track_d  pfet_01v8_lvt 4    4    1  {track vdd track}
    track_s  pfet_01v8_lvt 8    4    28 {vdd g track_filtered}
    return_p pfet_01v8_lvt 4    4    1  {return vdd track}
    return_d nfet_01v8     2    4    1  {return vss return}
    return_s nfet_01v8     2    4    1  {e vss return}
}
# its resistors (name, l, segments, nets on the ends) and MIMs (name, side, top and bottom plate)
set drive_r {track_r 300 12 {track track_filtered} lead 0.8 1 {c lead}}
set drive_c {collector 19 {lead vss} feed 30 {s amp}}

set ports {in gr2 vr itn vbn vbp vcp vcn vcref vrg rail_drive rail_shunt m1d m1s m2d m2s vdd vss}

proc size {name key} {
    global size
    return [dict get $size $name $key]
}

# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# draw one via of the kit's minimum size, centred
proc via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [expr {$x-$h}]um [expr {$y-$h}]um [expr {$x+$h}]um [expr {$y+$h}]um
    sky130::via${n}_draw
}

# The generator draws each new size once in a scratch cell; placed devices are copies.
# getcell aligns a device's abutment box, which a guard ring sets inside the drawn one.
proc proto {device params} {
    global made
    set key "$device $params"
    if {![info exists made($key)]} {
        set name proto[array size made]
        load scratch
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
        lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
        set made($key) [list [instance list celldef $name] [expr {$x2-$x1}] [expr {$y2-$y1}] $x1 $y1]
        load rota_core
    }
    return $made($key)
}

# place a kit device centred at x y; returns its bounding box
proc place {name device x y params} {
    lassign [proto $device $params] cell w h dx dy
    set x1 [expr {round(200*($x - $w/2.0))/200.0}]
    set y1 [expr {round(200*($y - $h/2.0))/200.0}]
    box values 0 0 0 0
    getcell $cell child ll parent [expr {$x1-$dx}]um [expr {$y1-$dy}]um
    identify $name
    return [list $x1 $y1 [expr {$x1+$w}] [expr {$y1+$h}]]
}

proc ringed {w l nf} {
    return [list w $w l $l nf $nf guard 1 viagt 100 viagb 100]
}

proc height {model w l nf} {
    return [lindex [proto $model [ringed $w $l $nf]] 2]
}

# MOS in its own guard ring, the ring contacted in m1 along its top and bottom
# Landings are {layer y x_lo x_hi}: A on the even strips, B on the odd ones, G on the gate
# bar, T and U on the ring. One finger has A and B at height at, and G left of its ring.
proc mos {name model w l nf x y {at {}}} {
    global land
    set bb [place $name $model $x $y [ringed $w $l $nf]]
    set p [expr {$l + 0.29}]
    set gy [expr {$y + $w/2.0 + ([string match p* $model] ? 0.32 : 0.275)}]
    set gb [expr {2*$y - $gy}]
    set left [expr {$x - $nf*$p/2.0}]
    set right [expr {$x + $nf*$p/2.0}]
    set half [expr {max(0.145, ($l-0.16)/2 + 0.06)}]
    set g1 [expr {$left + $p/2 - $half - 0.05}]
    set g2 [expr {$right - $p/2 + $half + 0.05}]
    rect m1 $g1 [expr {$gy-0.115}] $g2 [expr {$gy+0.115}]
    rect m1 $g1 [expr {$gb-0.115}] $g2 [expr {$gb+0.115}]
    lassign $bb x1 y1 x2 y2
    set land($name,T) [list m1 [expr {$y2-0.265}] [expr {$x1+0.6}] [expr {$x2-0.6}]]
    set land($name,U) [list m1 [expr {$y1+0.265}] [expr {$x1+0.6}] [expr {$x2-0.6}]]
    if {$nf == 1} {
        if {$at eq {}} {set at $y}
        via 1 $left $at
        via 1 $right $at
        set land($name,A) [list m2 $at $left $left]
        set land($name,B) [list m2 $at $right $right]
        set xg [expr {$x1 - 0.735}]
        rect m1 [expr {$xg-0.18}] [expr {$gy-0.115}] $g1 [expr {$gy+0.115}]
        via 1 $xg $gy
        set land($name,G) [list m2 $gy $xg $xg]
        return $bb
    }

    # source and drain buses
    set ya [expr {$y + $w/2.0 - 0.35}]
    set yb [expr {$y - $w/2.0 + 0.35}]
    for {set k 0} {$k <= $nf} {incr k} {
        via 1 [expr {$left + $k*$p}] [expr {$k % 2 ? $yb : $ya}]
    }
    set even [expr {$left + 2*($nf/2)*$p}]
    set odd [expr {$left + (2*(($nf-1)/2)+1)*$p}]
    rect m2 [expr {$left-0.18}] [expr {$ya-0.2}] [expr {$even+0.18}] [expr {$ya+0.2}]
    rect m2 [expr {$left+$p-0.18}] [expr {$yb-0.2}] [expr {$odd+0.18}] [expr {$yb+0.2}]
    set land($name,A) [list m2 $ya [expr {$left+$p/2}] [expr {$right-$p/2}]]
    set land($name,B) [list m2 $yb [expr {$left+$p/2}] [expr {$right-$p/2}]]

    # Short gates have their contacts at alternate ends, so the bottom bar is joined to the
    # top one in m2 just outside the last strip.
    if {$l < 0.26} {
        set xj [expr {$right + 0.53}]
        rect m1 $g2 [expr {$gy-0.115}] [expr {$xj+0.13}] [expr {$gy+0.115}]
        rect m1 $g2 [expr {$gb-0.115}] [expr {$xj+0.13}] [expr {$gb+0.115}]
        via 1 $xj $gy
        via 1 $xj $gb
        rect m2 [expr {$xj-0.18}] [expr {$gb-0.18}] [expr {$xj+0.18}] [expr {$gy+0.18}]
    }
    for {set k 1} {$k < $nf} {incr k 4} {
        via 1 [expr {$left + $p/2 + $k*$p}] $gy
    }
    rect m2 $g1 [expr {$gy-0.18}] $g2 [expr {$gy+0.18}]
    set land($name,G) [list m2 $gy $g1 $g2]
    return $bb
}

# high-resistance poly of nx equal segments in series, joined in m1
# Landings: P on the first segment's top, N on the last segment's free end.
proc res {name l nx x y} {
    global land
    set bb [place $name res_high_po_0p35 $x $y [list l [expr {double($l)/$nx}] nx $nx guard 0]]
    set head [expr {([lindex $bb 3] - [lindex $bb 1])/2.0 - 1.08}]
    set first [expr {[lindex $bb 0] + 0.175}]
    for {set k 1} {$k < $nx} {incr k} {
        set xk [expr {$first + $k*0.83}]
        set ye [expr {$k % 2 ? $y-$head : $y+$head}]
        rect m1 [expr {$xk-0.955}] [expr {$ye-0.3}] [expr {$xk+0.125}] [expr {$ye+0.3}]
    }
    set last [expr {$first + ($nx-1)*0.83}]
    set land($name,P) [list m1 [expr {$y+$head}] $first $first]
    set land($name,N) [list m1 [expr {$nx % 2 ? $y-$head : $y+$head}] $last $last]
    return $bb
}

# MIM capacitor with its left edge 2.2 um right of x and its top at y; returns its right
# end. The top plate's landing P is on m3 out to its left, the bottom plate's N on m3
# to its right.
proc mim {name w x y} {
    global land
    lassign [proto cap_mim_m3_1 [list w $w l $w]] cell bw bh
    lassign [place $name cap_mim_m3_1 [expr {$x + 2.2 + $bw/2.0}] [expr {$y - $bh/2.0}] [list w $w l $w]] x1 y1 x2 y2
    set ym [expr {($y1+$y2)/2.0}]
    set xp [expr {$x1 - 1.8}]
    rect m4 [expr {$xp-0.25}] [expr {$ym-0.5}] [expr {$x1+2}] [expr {$ym+0.5}]
    via 3 $xp $ym
    rect m3 [expr {$x2-1}] [expr {$ym-0.5}] [expr {$x2+0.95}] [expr {$ym+0.5}]
    set land($name,P) [list m3 $ym $xp $xp]
    set land($name,N) [list m3 $ym [expr {$x2+0.7}] [expr {$x2+0.7}]]
    return [expr {$x2 + 1.5}]
}

# Wiring: each landing is tied by an m3 stub at x to the m4 track of its net in the
# current channel. A landing met outside its span is first extended in m2.
proc tie {landing net x} {
    global track span channel
    lassign $landing layer y lo hi
    if {$layer eq "m1"} {
        via 1 [expr {min(max($x,$lo),$hi)}] $y
    }
    if {$layer ne "m3" && ($x < $lo || $x > $hi)} {
        rect m2 [expr {min($x,$lo)-0.2}] [expr {$y-0.2}] [expr {max($x,$hi)+0.2}] [expr {$y+0.2}]
    }
    set net $net$channel
    set yt [dict get $track $net]
    if {$layer ne "m3"} {via 2 $x $y}
    via 3 $x $yt
    rect m3 [expr {$x-0.21}] [expr {min($y,$yt)-0.2}] [expr {$x+0.21}] [expr {max($y,$yt)+0.2}]
    lappend span($net) $x
}

# fraction f along a landing's span
proc along {landing f} {
    lassign $landing layer y lo hi
    return [expr {round(100*($lo + $f*($hi-$lo)))/100.0}]
}

# give each net in the list a track, 0.8 um apart from y down; returns the next free y
proc tracks {y nets suffix} {
    global track
    foreach net $nets {
        set half [expr {[width [lindex $net 0]]/2.0}]
        set y [expr {$y - $half + 0.25}]
        foreach name $net {dict set track $name$suffix $y}
        set y [expr {$y - $half - 0.55}]
    }
    return $y
}

# track width of a net, with or without its channel suffix
proc width {net} {
    global wide
    set net [regsub {\.[0-9]$} $net {}]
    return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.5}]
}

# devices of one kind in a row whose ring sides are shared; members are name and fingers
# The ring's top (T) or bottom (U) rail is tied at the right end to the supply or to ring.
proc group {model w l members x y {side T} {ring {}}} {
    global land
    set x0 $x
    foreach {name nf} $members {
        set width [expr {[lindex [proto $model [ringed $w $l $nf]] 1] - 0.53}]
        mos $name $model $w $l $nf [expr {$x + $width/2.0}] $y
        set x [expr {$x + $width}]
    }
    foreach edge {T U} {
        set yr [lindex $land($name,$edge) 1]
        rect m1 [expr {$x0+0.2}] [expr {$yr-0.115}] [expr {$x-0.2}] [expr {$yr+0.115}]
    }
    set yr [lindex $land($name,$side) 1]
    rect m1 [expr {$x-0.3}] [expr {$yr-0.115}] [expr {$x+1.2}] [expr {$yr+0.115}]
    if {$ring eq {}} {set ring [expr {[string match p* $model] ? "vdd" : "vss"}]}
    tie [list m1 $yr [expr {$x+0.7}] [expr {$x+0.7}]] $ring [expr {$x+0.7}]
    return [expr {$x + 1.2}]
}

# one-finger devices left to right, top edges at y, each with room for its gate landing
# Items are name model w l. The rings' top rails are joined and tied at the right end,
# and PMOS wells are merged.
proc singles {x y items {at {}}} {
    global land
    set x0 $x
    set pmos 0
    set depth 0
    foreach {name model w l} $items {
        lassign [proto $model [ringed $w $l 1]] cell bw bh
        set yd [expr {$y - $bh/2.0}]
        mos $name $model $w $l 1 [expr {$x + 1.5 + $bw/2.0}] $yd [expr {$at eq {} ? $yd : $y - $at}]
        set x [expr {$x + 1.5 + $bw}]
        set depth [expr {max($depth, $bh)}]
        if {[string match p* $model]} {set pmos 1}
    }
    set yr [expr {$y - 0.265}]
    rect m1 [expr {$x0+1.5}] [expr {$yr-0.115}] [expr {$x+1.2}] [expr {$yr+0.115}]
    tie [list m1 $yr [expr {$x+0.7}] [expr {$x+0.7}]] [expr {$pmos ? "vdd" : "vss"}] [expr {$x+0.7}]
    if {$pmos} {rect nwell [expr {$x0+1.5}] [expr {$y-$depth}] [expr {$x+1.2}] $y}
    return [expr {$x + 1.2}]
}

# tie the A, B and G landings of one-finger devices; items are name and the three nets
proc tie_singles {items} {
    global land
    foreach {name a b g} $items {
        foreach side {A B G} net [list $a $b $g] {
            if {$net ne {}} {tie $land($name,$side) $net [lindex $land($name,$side) 2]}
        }
    }
}

# resistor tied at both ends, top at y; N is brought out right of the last segment
proc resistor {name l nx x y p n} {
    global land
    set bb [res $name $l $nx [expr {$x + 0.175 + 0.415*($nx-1)}] [expr {$y - ($l/$nx + 4.16)/2.0}]]
    tie $land($name,P) $p [lindex $land($name,P) 2]
    tie $land($name,N) $n [expr {[lindex $land($name,N) 2] + ($nx % 2 ? 0.8 : 0)}]
    return [expr {[lindex $bb 2] + 1.2}]
}

drc off
units internal
snap internal
cellname create scratch
cellname create rota_core
load rota_core

# MIM array
# Columns alternate C1 and C2 as ABBA, so both centroids sit in the middle, and a ring of
# dummies with both plates on vr surrounds them. The m3 bottom plates form one vr sheet.
# Each column of C1 leaves its bottom unit on m5 to the x1 track, C2 to the x2 track. The
# top plates are contacted over a quarter of their width, because Magic counts the m4 over
# a plate as coupling to vr.
puts "rota_core: state capacitors"
set pitch_x 33.06
set pitch_y 31.6
set columns [expr {[size state_c columns] + 2}]
set rows [expr {[size state_c rows] + 2}]
set w [size state_c w]
for {set i 0} {$i < $columns} {incr i} {
    set net [expr {($i/2) % 2 ? "x2" : "x1"}]
    for {set j 0} {$j < $rows} {incr j} {
        set cx [expr {15.2 + $i*$pitch_x}]
        set cy [expr {15.2 + $j*$pitch_y}]
        place c_${i}_$j cap_mim_m3_1 [expr {$cx + 0.73}] $cy [list w $w l $w ccov 25]
        if {$i == 0 || $j == 0 || $i == $columns-1 || $j == $rows-1} {
            rect m4 [expr {$cx+3}] [expr {$cy-10}] [expr {$cx+16.6}] [expr {$cy+10}]
            continue
        }
        if {$j < $rows-2} {
            rect m4 [expr {$cx-3}] [expr {$cy+14}] [expr {$cx+3}] [expr {$cy+$pitch_y-14}]
        }
        if {$j == 1} {
            set exit($i) $net
            box values [expr {$cx-1.5}]um [expr {$cy+15.1}]um [expr {$cx+1.5}]um [expr {$cy+16.5}]um
            sky130::via4_draw
        }
    }
}
set array_right [expr {$columns*$pitch_x - 1.2}]
rect m3 0 -3 $array_right [expr {$rows*$pitch_y - 1.2}]

# vr, x1 and x2 tracks under the array; vr is wide and contacts the plate sheet
set track [dict create vr -2.25 x1 -6 x2 -9]
rect m4 0 -4 $array_right -0.5
box values 1um -3.8um [expr {$array_right-1}]um -0.7um
sky130::via3_draw
foreach net {x1 x2} {
    set y [dict get $track $net]
    rect m4 0 [expr {$y-1.2}] $array_right [expr {$y+1.2}]
}
foreach net {vr x1 x2} {lappend span($net) 1}
foreach i [array names exit] {
    set cx [expr {15.2 + $i*$pitch_x}]
    set y [dict get $track $exit($i)]
    rect m5 [expr {$cx-1.7}] [expr {$y-0.8}] [expr {$cx+1.7}] [expr {31.9 + $pitch_y}]
    box values [expr {$cx-0.7}]um [expr {$y-0.7}]um [expr {$cx+0.7}]um [expr {$y+0.7}]um
    sky130::via4_draw
}

# blocks

# element groups
# Each input diode sits between the halves of one copy, with the other copy in the
# middle; each readout diode between the halves of its output copy.
set copy_half [expr {[size copy nf]/2}]
set element_half [expr {[size element nf]/2}]
set output_half [expr {[size output_copy nf]/2}]
set groups [list \
    d1 [list m1a_l $copy_half d1_l $element_half m1b [size copy nf] d1_r $element_half m1a_r $copy_half] \
    r1 [list n1_l $output_half r1 [size element nf] n1_r $output_half] \
    r2 [list n2_l $output_half r2 [size element nf] n2_r $output_half] \
    d2 [list m2a_l $copy_half d2_l $element_half m2b [size copy nf] d2_r $element_half m2a_r $copy_half]]
# source, drain and gate of each part
set nets {
    m1a_l {x1 m1d gd1} d1_l {vr in gd1} m1b {x1 m1d gd1} d1_r {vr in gd1} m1a_r {x1 m1d gd1}
    n1_l {vr n1d gr1} r1 {x1 cr1 gr1} n1_r {vr n1d gr1}
    n2_l {vr in gr2} r2 {x2 cr2 gr2} n2_r {vr in gr2}
    m2a_l {x2 m2d gd2} d2_l {vr c2 gd2} m2b {x2 m2d gd2} d2_r {vr c2 gd2} m2a_r {x2 m2d gd2}
}
proc element_group {members x} {
    global land nets top
    set w [size element w]
    set l [size element l]
    set ye [expr {$top - [height nfet_01v8_lvt $w $l [lindex $members 1]]/2.0}]
    set x [group nfet_01v8_lvt $w $l $members $x $ye U]
    foreach {name nf} $members {
        foreach side {A B G} net [dict get $nets $name] f {0.3 0.55 0.8} {
            tie $land($name,$side) $net [along $land($name,$side) $f]
        }
    }
    return $x
}

# state sinks, tuning diode and readout generator, each a unit with its degeneration
# The source bar meets the top of its resistor in m2, and the resistor's foot the ring.
# The resistor sits 1.5 um below the bar, because its head would touch the ring rail.
# The order 1 2 1 2 T G 2 1 2 1 puts both sinks' centroids in the middle.
set sinks {
    sink1a x1 vtnf sink2a x2 vtnf sink1b x1 vtnf sink2b x2 vtnf tune_d tune_d itn
    read_g read_gc vtnf sink2c x2 vtnf sink1c x1 vtnf sink2d x2 vtnf sink1d x1 vtnf
}
proc sink_group {x} {
    global land sinks top
    set w [size sink w]
    set l [size sink l]
    set nf [size sink nf]
    set lr [size sink_r l]
    set nx [size sink_r nx]
    lassign [proto nfet_01v8 [ringed $w $l $nf]] cell bw bh
    set rh [lindex [proto res_high_po_0p35 [list l [expr {double($lr)/$nx}] nx $nx guard 0]] 2]
    set ys [expr {$top - $bh/2.0}]
    set ya [expr {$ys + $w/2.0 - 0.35}]
    set x0 $x
    foreach {name drain gate} $sinks {
        set xd [expr {$x + 1.235 + $bw/2.0}]
        set xr [expr {$xd + $bw/2.0 + 0.935}]
        res ${name}_r $lr $nx $xr [expr {$ya - 1.5 - $rh/2.0 + 1.08}]
        lassign $land(${name}_r,P) layer yp
        lassign $land(${name}_r,N) layer yn
        mos $name nfet_01v8 $w $l $nf $xd $ys
        set yu [lindex $land($name,U) 1]
        rect m2 [lindex $land($name,A) 3] [expr {$ya-0.2}] [expr {$xr+0.2}] [expr {$ya+0.2}]
        rect m2 [expr {$xr-0.2}] [expr {$yp-0.2}] [expr {$xr+0.2}] $ya
        via 1 $xr $yp
        rect m1 [expr {$xr-0.125}] [expr {$yu-0.115}] [expr {$xr+0.125}] $yn
        tie $land($name,B) $drain [along $land($name,B) 0.5]
        tie $land($name,G) $gate [along $land($name,G) 0.1]
        set x [expr {$xr + 0.6}]
    }
    foreach side {T U} {
        set yr [lindex $land($name,$side) 1]
        rect m1 [expr {$x0+1.5}] [expr {$yr-0.115}] [expr {$x-0.6}] [expr {$yr+0.115}]
    }
    tie $land($name,U) vss [expr {$x-1.2}]
    return $x
}

# rail followers and the shunt
proc rail_followers {x} {
    global land top
    set items {}
    set ties {}
    for {set k 0} {$k < [size follower units]} {incr k} {
        lappend items rail_f$k nfet_01v8_lvt [size follower w] [size follower l]
        lappend ties rail_f$k rail_drive vr vrgf
    }
    set x [singles $x $top $items]
    tie_singles $ties
    set w [size shunt w]
    set l [size shunt l]
    set nf [size shunt nf]
    set x [group nfet_01v8 $w $l [list rail_h $nf] [expr {$x + 1}] [expr {$top - [height nfet_01v8 $w $l $nf]/2.0}]]
    tie $land(rail_h,A) vss [expr {[lindex $land(rail_h,A) 3] + ($l+0.29)/2.0}]
    tie $land(rail_h,B) vr [along $land(rail_h,B) 0.5]
    tie $land(rail_h,G) rail_shunt [expr {[lindex $land(rail_h,G) 2] - 1.2}]
    return $x
}

# copy cascode and its amplifier, for cell k
proc amplifier {k x} {
    global land top
    set x [singles $x $top [list \
        m${k}at nfet_01v8 [size amp_tail w] [size amp_tail l] \
        m${k}ar nfet_01v8_lvt [size amp_pair w] [size amp_pair l] \
        m${k}as nfet_01v8_lvt [size amp_pair w] [size amp_pair l]]]
    tie_singles [list m${k}at m${k}at vss vbn m${k}ar m${k}ar m${k}at vcref m${k}as m${k}g m${k}at m${k}s]

    set w [size copy_cascode w]
    set l [size copy_cascode l]
    set nf [size copy_cascode nf]
    lassign [proto nfet_01v8_lvt [ringed $w $l $nf]] cell bw bh
    set x [expr {$x + 1.5 + $bw/2.0}]
    mos m${k}c nfet_01v8_lvt $w $l $nf $x [expr {$top - $bh/2.0}]
    tie $land(m${k}c,A) m${k}d [along $land(m${k}c,A) 0.2]
    tie $land(m${k}c,B) vdd [along $land(m${k}c,B) 0.5]
    tie $land(m${k}c,G) m${k}g [along $land(m${k}c,G) 0.8]
    set x [expr {$x + $bw/2.0}]
    set yr [lindex $land(m${k}c,T) 1]
    rect m1 [expr {$x-1}] [expr {$yr-0.115}] [expr {$x+1.2}] [expr {$yr+0.115}]
    tie [list m1 $yr [expr {$x+0.7}] [expr {$x+0.7}]] vss [expr {$x+0.7}]

    set w [size amp_load w]
    set l [size amp_load l]
    set x [singles [expr {$x + 1.2}] $top [list m${k}ald pfet_01v8_lvt $w $l m${k}alo pfet_01v8_lvt $w $l]]
    tie_singles [list m${k}ald m${k}ar vdd m${k}ar m${k}alo m${k}g vdd m${k}ar]
    set x [mim m${k}acc [size amp_c w] $x [expr {$top - 1}]]
    tie $land(m${k}acc,P) m${k}g [lindex $land(m${k}acc,P) 2]
    tie $land(m${k}acc,N) vss [lindex $land(m${k}acc,N) 2]
    return $x
}

# loop mirror and its cascodes, each device split in halves, and the cascode gate
# The mirror halves sit in two rows, A B over B A; the cascodes in a row as ABBA.
proc loop_mirror {x} {
    global land top
    set w [size loop w]
    set l [size loop l]
    set h [expr {[size loop nf]/2}]
    set bh [height pfet_01v8_lvt $w $l $h]
    set x0 $x
    set ya [expr {$top - $bh/2.0}]
    set yb [expr {$ya - $bh + 0.53}]
    group pfet_01v8_lvt $w $l [list la1 $h lb1 $h] $x $ya
    set x [group pfet_01v8_lvt $w $l [list lb2 $h la2 $h] $x $yb]
    foreach {name side f} {la1 a 0.25 lb1 b 0.25 lb2 b 0.1 la2 a 0.1} {
        tie $land($name,A) vdd [along $land($name,A) $f]
        tie $land($name,B) loop${side}_m [along $land($name,B) [expr {$f + 0.25}]]
    }
    foreach {first last f} {la1 lb1 0.75 lb2 la2 0.6} {
        set gy [lindex $land($first,G) 1]
        rect m2 [lindex $land($first,G) 2] [expr {$gy-0.18}] [lindex $land($last,G) 3] [expr {$gy+0.18}]
        tie $land($first,G) mi [along $land($first,G) $f]
    }
    rect nwell $x0 [expr {$yb - $bh/2.0}] $x $top

    set w [size loop_cascode w]
    set l [size loop_cascode l]
    set h [expr {[size loop_cascode nf]/2}]
    set bh [height pfet_01v8_lvt $w $l $h]
    set x0 [expr {$x + 2}]
    set x [group pfet_01v8_lvt $w $l [list ca1 $h cb1 $h cb2 $h ca2 $h] $x0 [expr {$top - $bh/2.0}]]
    foreach {name side drain} {ca1 a mi cb1 b c2 cb2 b c2 ca2 a mi} {
        tie $land($name,A) loop${side}_m [along $land($name,A) 0.1]
        tie $land($name,B) $drain [along $land($name,B) 0.5]
    }
    set gy [lindex $land(ca1,G) 1]
    rect m2 [lindex $land(ca1,G) 2] [expr {$gy-0.18}] [lindex $land(ca2,G) 3] [expr {$gy+0.18}]
    tie $land(ca1,G) loop_cg [along $land(ca1,G) 0.9]
    rect nwell [expr {$x0 - 2}] [expr {$top - $bh}] $x $top

    # cascode gate, a PMOS diode on a vbn unit
    set x [singles [expr {$x + 1}] $top [list loop_g pfet_01v8_lvt [size loop_gate w] [size loop_gate l]]]
    set x [singles [expr {$x + 1}] $top [list loop_gs nfet_01v8 [size loop_bias w] [size loop_bias l]]]
    tie_singles {loop_g loop_cg vdd loop_cg loop_gs loop_cg vss vbn}
    return $x
}

# readout units and the readout diode, each with its degeneration; order 1 2 D 2 1
# Each resistor is set so that its free end lies level with the source bar of its device,
# which an m2 strap then reaches straight across the ring.
proc readout_group {x} {
    global land top
    set w [size readout w]
    set l [size readout l]
    set nf [size readout nf]
    set lr [size readout_r l]
    set nx [size readout_r nx]
    set bh [height pfet_01v8_lvt $w $l $nf]
    set rh [lindex [proto res_high_po_0p35 [list l [expr {double($lr)/$nx}] nx $nx guard 0]] 2]
    set yd [expr {$top - $bh/2.0}]
    set ys [expr {$yd + $w/2.0 - 0.35}]
    foreach {name drain gate} {read1a cr1 vtpf read2a cr2 vtpf read_d read_p read_p read2b cr2 vtpf read1b cr1 vtpf} {
        set bb [res ${name}_r $lr $nx [expr {$x + 0.5 + 0.415*($nx-1)}] [expr {$ys - $rh/2.0 + 1.08}]]
        lassign $land(${name}_r,N) layer yn xn
        set x0 [expr {[lindex $bb 2] + 0.5}]
        set x [group pfet_01v8_lvt $w $l [list $name $nf] [expr {$x0 + 1.5}] $yd]
        rect nwell [expr {$x0 + 1.5}] [expr {$top - $bh}] $x $top
        rect m2 $xn [expr {$yn-0.2}] [lindex $land($name,A) 2] [expr {$yn+0.2}]
        via 1 $xn $yn
        tie $land(${name}_r,P) vdd [lindex $land(${name}_r,P) 2]
        tie $land($name,B) $drain [along $land($name,B) 0.5]
        tie $land($name,G) $gate [along $land($name,G) 0.8]
        set x [expr {$x + 1}]
    }
    return $x
}

# level cascodes of the tuning diode and the readout generator, N1's cascode, and the
# filters of the tuning, readout and rail gate lines
proc tuning {x} {
    global land top
    set wl [list [size level_cascode w] [size level_cascode l]]
    set x [singles $x $top [list \
        tune_c nfet_01v8_lvt {*}$wl read_gc nfet_01v8_lvt {*}$wl \
        n1c nfet_01v8_lvt [size n1_cascode w] [size n1_cascode l]]]
    tie_singles {tune_c itn tune_d vrgf read_gc read_p read_gc vrgf n1c mi n1d vcn}
    foreach {name p n} {tune_f itn vtnf read_f read_p vtpf} {
        set x [resistor $name [size filter_r l] [size filter_r nx] [expr {$x + 0.3}] [expr {$top - 1}] $p $n]
    }
    return [resistor rail_gate [size rail_filter l] [size rail_filter nx] [expr {$x + 0.3}] [expr {$top - 1}] vrg vrgf]
}

# current sources of I_Y and of the rail driver: vbp unit and vcp cascode in series
proc sources {x prefix count drain} {
    global land top
    set items {}
    for {set k 0} {$k < $count} {incr k} {
        lappend items ${prefix}p$k pfet_01v8_lvt [size source w] [size source l]
        lappend items ${prefix}c$k pfet_01v8_lvt [size source_cascode w] [size source_cascode l]
    }
    set x [singles $x $top $items]
    for {set k 0} {$k < $count} {incr k} {
        lassign $land(${prefix}p$k,B) layer y xb
        rect m2 $xb [expr {$y-0.2}] [lindex $land(${prefix}c$k,A) 2] [expr {$y+0.2}]
        tie_singles [list ${prefix}p$k vdd {} vbp ${prefix}c$k {} $drain vcp]
    }
    return $x
}

# I_Y: four sources into a degenerated diode, filtered, and its degenerated copy into c2
proc iy_block {x} {
    global land top
    set x [sources $x iy [size iy units] iy_d]
    set wl [list [size iy_sink w] [size iy_sink l]]
    set x [singles [expr {$x + 1}] $top [list iy_diode nfet_01v8 {*}$wl iy_copy nfet_01v8 {*}$wl]]
    tie_singles {iy_diode iy_d iy_ds iy_d iy_copy c2 iy_ss iy_g}
    set x [resistor iy_dr [size iy_r l] [size iy_r nx] [expr {$x + 1}] [expr {$top - 1}] iy_ds vss]
    set x [resistor iy_sr [size iy_r l] [size iy_r nx] $x [expr {$top - 1}] iy_ss vss]
    return [resistor iy_f [size iy_filter l] [size iy_filter nx] $x [expr {$top - 1}] iy_d iy_g]
}

# rail driver current sources and the rail loop's compensation
proc rail_sources {x} {
    global land top
    set x [sources $x rail [size follower units] rail_drive]
    set x [mim rail_cx [size rail_cx w] $x [expr {$top - 1}]]
    tie $land(rail_cx,P) rail_drive [lindex $land(rail_cx,P) 2]
    tie $land(rail_cx,N) vss [lindex $land(rail_cx,N) 2]
    set x [mim rail_cz [size rail_cz w] $x [expr {$top - 1}]]
    tie $land(rail_cz,P) rail_drive [lindex $land(rail_cz,P) 2]
    tie $land(rail_cz,N) rail_zero [lindex $land(rail_cz,N) 2]
    return [resistor rail_rz [size rail_zero l] [size rail_zero nx] [expr {$x + 0.5}] [expr {$top - 1}] rail_zero vss]
}

# gate capacitors; items are name, model and gate net
proc gate_caps {x items} {
    global land top
    set w [size gate_c w]
    set l [size gate_c l]
    set list {}
    foreach {name model gate} $items {lappend list $name $model $w $l}
    set x [singles $x $top $list]
    foreach {name model gate} $items {
        set yr [lindex $land($name,T) 1]
        foreach side {A B} {
            lassign $land($name,$side) layer y xs
            rect m2 [expr {$xs-0.2}] $y [expr {$xs+0.2}] $yr
            via 1 $xs $yr
        }
        tie $land($name,G) $gate [lindex $land($name,G) 2]
    }
    return $x
}

# element drive of element tag, with its ports on the core's nets
set drive_ports {
    d1 {c in s in g gd1 e vr}
    r1 {c cr1 s cr1 g gr1 e x1}
    r2 {c cr2 s cr2 g gr2 e x2}
    d2 {c c2 s c2 g gd2 e vr}
}
proc net_of {tag net} {
    global drive_ports
    if {[dict exists $drive_ports $tag $net]} {return [dict get $drive_ports $tag $net]}
    if {$net in {vbn vcref vdd vss}} {return $net}
    return ${tag}_$net
}

proc drive_block {tag x} {
    global drive drive_r drive_c land top
    foreach type {p n} {
        set singles($type) {}
        set fingered($type) {}
    }
    foreach {name model w l nf nets} $drive {
        set type [string index $model 0]
        if {$nf > 1} {
            lappend fingered($type) $model $w $l $nf ${tag}_$name
        } else {
            lappend singles($type) ${tag}_$name $model $w $l
        }
    }

    # PMOS in one well, then NMOS
    foreach type {p n} gap {0 2} {
        set x0 [expr {$x + $gap}]
        set x $x0
        if {[llength $singles($type)]} {set x [singles $x0 $top $singles($type)]}
        set depth 0
        foreach {model w l nf name} $fingered($type) {
            set bh [height $model $w $l $nf]
            set depth [expr {max($depth, $bh)}]
            set x [group $model $w $l [list $name $nf] [expr {$x + 1.5}] [expr {$top - $bh/2.0}]]
        }
        if {$type eq "p" && $depth > 0} {rect nwell [expr {$x0 + 1.5}] [expr {$top - $depth}] $x $top}
    }

    # Stubs of a close-pitched single finger would touch, so its A stub moves left.
    foreach {name model w l nf nets} $drive {
        lassign $nets a b g
        set n ${tag}_$name
        if {$nf > 1} {
            tie $land($n,A) [net_of $tag $a] [along $land($n,A) 0.2]
            tie $land($n,B) [net_of $tag $b] [along $land($n,B) 0.5]
            tie $land($n,G) [net_of $tag $g] [along $land($n,G) 0.8]
        } else {
            set shift [expr {$l + 0.29 < 0.75 ? 0.7 : 0}]
            tie $land($n,A) [net_of $tag $a] [expr {[lindex $land($n,A) 2] - $shift}]
            tie $land($n,B) [net_of $tag $b] [lindex $land($n,B) 2]
            tie $land($n,G) [net_of $tag $g] [lindex $land($n,G) 2]
        }
    }

    foreach {name l nx nets} $drive_r {
        lassign $nets p n
        set x [resistor ${tag}_$name $l $nx [expr {$x + 1}] [expr {$top - 1}] [net_of $tag $p] [net_of $tag $n]]
    }
    foreach {name w nets} $drive_c {
        lassign $nets p n
        set x [mim ${tag}_$name $w $x [expr {$top - 1}]]
        tie $land(${tag}_$name,P) [net_of $tag $p] [lindex $land(${tag}_$name,P) 2]
        tie $land(${tag}_$name,N) [net_of $tag $n] [lindex $land(${tag}_$name,N) 2]
    }
    return $x
}

# floor plan
# Row 1 holds cell 1's elements with their drives, row 2 cell 2's. Rows 3 and 4 hold the
# sinks, mirrors, filters and rail driver. Each channel of m4 tracks lies under a row:
# row 1 stubs down into the upper tracks of channel 1, row 2 up into its lower tracks,
# and each further row up into the channel over it. The two drives of a row lie apart,
# so each track of a drive's own net serves both.
set own {}
foreach {name model w l nf ends} $drive {lappend own {*}$ends}
foreach {name l nx ends} $drive_r {lappend own {*}$ends}
foreach {name w ends} $drive_c {lappend own {*}$ends}
set own [lsort -unique [lmap net $own {expr {$net in {c s g e vbn vcref vdd vss} ? [continue] : $net}}]]
proc drive_tracks {tags} {return [lmap net $::own {lmap tag $tags {string cat ${tag}_$net}}]}

# tracks of an element row, one for each net its groups and drive ports reach
proc row_tracks {y tags suffix} {
    global groups nets drive_ports track
    set list {vss vdd vbn vcref}
    foreach tag $tags {
        foreach {name nf} [dict get $groups $tag] {lappend list {*}[dict get $nets $name]}
        lappend list {*}[dict values [dict get $drive_ports $tag]]
    }
    set unique {}
    foreach net $list {
        if {$net ni $unique && ![dict exists $track $net$suffix]} {lappend unique $net}
    }
    return [tracks $y $unique $suffix]
}

# vr is wide, because it returns the current of every element to the rail driver
set wide {vr 3}

set row1_top -12
set y [row_tracks [expr {$row1_top - 36}] {d1 r1} {}]
set y [tracks $y [drive_tracks {d1 r1}] {}]
set y [tracks $y [drive_tracks {r2 d2}] .2]
set row2_top [expr {[row_tracks $y {r2 d2} .2] - 1}]

puts "rota_core: cell 1"
set top $row1_top
set channel {}
set x [drive_block d1 10]
set x [element_group [dict get $groups d1] [expr {$x + 4}]]
set x [element_group [dict get $groups r1] [expr {$x + 6}]]
set x [drive_block r1 [expr {$x + 4}]]

puts "rota_core: cell 2"
set top $row2_top
set channel .2
set x [drive_block r2 10]
set x [element_group [dict get $groups r2] [expr {$x + 4}]]
set x [element_group [dict get $groups d2] [expr {$x + 6}]]
set x [drive_block d2 [expr {$x + 4}]]

puts "rota_core: sinks, mirrors, filters and rail driver"
set y [tracks [expr {$row2_top - 37}] {
    vss vdd x1 x2 vr vtnf itn tune_d read_gc vrg vrgf rail_drive rail_shunt vbp vcp vcn mi n1d c2 cr1 cr2
    read_p vtpf loopa_m loopb_m loop_cg vbn iy_d iy_g iy_ds iy_ss rail_zero
} .3]
set top [expr {$y - 1}]
set channel .3
set x [sink_group 10]
set x [rail_followers [expr {$x + 3}]]
set x [tuning [expr {$x + 2}]]
set x [readout_group [expr {$x + 2}]]
set x [loop_mirror [expr {$x + 2}]]
set x [iy_block [expr {$x + 2}]]
set x [rail_sources [expr {$x + 2}]]

puts "rota_core: amplifiers and gate capacitors"
set y [tracks [expr {$top - 37}] {vss vdd vbn vcref m1d m2d m1g m2g m1s m2s m1ar m2ar m1at m2at vtnf vtpf iy_g vrgf} .4]
set top [expr {$y - 1}]
set channel .4
set x [amplifier 1 10]
set x [amplifier 2 [expr {$x + 2}]]
set items {}
for {set k 0} {$k < [size gate_c tune]} {incr k} {lappend items tune_c$k nfet_01v8 vtnf}
for {set k 0} {$k < [size gate_c iy]} {incr k} {lappend items iy_c$k nfet_01v8 iy_g}
for {set k 0} {$k < [size gate_c rail]} {incr k} {lappend items rail_c$k nfet_01v8_lvt vrgf}
set x [gate_caps [expr {$x + 2}] $items]
set items {}
for {set k 0} {$k < [size gate_c read]} {incr k} {lappend items read_c$k pfet_01v8 vtpf}
set x [gate_caps [expr {$x + 2}] $items]

# risers at the channels' left end, each joining a net to its track in the nearest channel above
puts "rota_core: risers, tracks and ports"
set channel {}
set xr 9
set channels {{} .2 .3 .4}
for {set k 1} {$k < [llength $channels]} {incr k} {
    set from [lindex $channels $k]
    foreach net [lsort [array names span *$from]] {
        set net [string range $net 0 end-2]
        for {set j [expr {$k-1}]} {$j >= 0} {incr j -1} {
            set to [lindex $channels $j]
            if {[info exists span($net$to)]} break
        }
        if {$j < 0} continue
        set y1 [dict get $track $net$to]
        set y2 [dict get $track $net$from]
        set half [expr {[width $net] > 0.5 ? [width $net]/2.0 : 0.21}]
        set xr [expr {$xr - $half + 0.21}]
        foreach y [list $y1 $y2] {
            if {$half > 0.21} {
                box values [expr {$xr-$half+0.1}]um [expr {$y-$half+0.1}]um [expr {$xr+$half-0.1}]um [expr {$y+$half-0.1}]um
                sky130::via3_draw
            } else {
                via 3 $xr $y
            }
        }
        rect m3 [expr {$xr-$half}] [expr {$y2-$half}] [expr {$xr+$half}] [expr {$y1+$half}]
        lappend span($net$to) $xr
        lappend span($net$from) $xr
        set xr [expr {$xr - $half - 0.79}]
    }
}

# draw the tracks
foreach net [array names span] {
    set y [dict get $track $net]
    set lo [tcl::mathfunc::min {*}$span($net)]
    set hi [tcl::mathfunc::max {*}$span($net)]
    set half [expr {[width $net]/2.0}]
    set end [expr {max(0.3, $half)}]
    rect m4 [expr {$lo-$end}] [expr {$y-$half}] [expr {$hi+$end}] [expr {$y+$half}]
}

# label the ports on their highest track
foreach port $ports {
    foreach suffix $channels {
        if {[info exists span($port$suffix)]} break
    }
    set x [expr {[tcl::mathfunc::min {*}$span($port$suffix)] + 0.3}]
    set y [dict get $track $port$suffix]
    box values ${x}um ${y}um ${x}um ${y}um
    label $port FreeSans 0.3 0 0 0 c metal4
}

gds write build/layout/rota_core.gds
puts "rota_core: wrote build/layout/rota_core.gds"
quit -noprompt

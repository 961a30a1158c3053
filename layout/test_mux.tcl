set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build layout test_mux.gds]

drc off
load test_mux
units microns

source [file join $root layout place.tcl]

# FLOORPLAN
# The replica array sits on the left, with the vcn inputs on its left edge, where the core's vcn
# lines arrive on Metal2. The transmission gates and the test-mode detect sit on the right, as an
# nMOS row under a pMOS row with a Metal2 channel between them. The rep lines cross from the
# array into that channel at the same height.

set supply_strip 1.4
set frame 1.4

# Replica rows: the current source (XMS) under its cascode (XMC), gates contacted outwards
set source_bottom 3.0
set source_w 2.6
set cascode_bottom 6.2   ;# two poly end caps and their space above the source row
set cascode_w 2.0

# Logic rows: nMOS tops and pMOS bottoms aligned on the channel, gates contacted towards it
set nmos_top 7.4
set pmos_bottom 16.8

# Metal2 rows, bottom edges of 0.4 um tracks
set rows {
    vcn0 9.07 vcn1 9.87 vcn2 10.67 vcn3 11.47
    sel 8.27 tmode_b 9.07 s_a 9.87 s_b 10.67 selb 11.47 atest 12.27
    rep0 13.07 rep1 13.87 rep2 14.67 rep3 15.47
}

proc row_middle {name} {
    global rows
    return [expr {[dict get $rows $name] + 0.2}]
}

proc track {name x1 x2} {
    global rows
    set bottom [dict get $rows $name]
    rect m2 $x1 $bottom $x2 [expr {$bottom + 0.4}]
}

# REPLICA ARRAY
# Eight stacks about one centre: the branch-3 stacks split evenly, the branch-2 stacks mirrored,
# branches 0 and 1 on either side of the centre, and a dummy stack at each end.

set stacks {DUMMY_L XR3A XR2A XR3B XR0 XR1 XR3C XR2B XR3D DUMMY_R}
set pitch 5.6
set first_stack [expr {$frame + 0.6}]
set source_width 5.06    ;# two 2 um fingers at a 2.38 um pitch with 0.3 um of ends
set cascode_offset 1.87  ;# puts the cascode's middle strip over the source's

proc stack_left {index} {
    global first_stack pitch
    return [expr {$first_stack + $index * $pitch}]
}

proc branch {stack} {
    return [string index $stack 2]
}

# The source's middle strip and the cascode's middle strip are the inner node x. They keep Metal1
# alone, so the vss and rep straps cross them on Metal2.
foreach stack $stacks index [lsearch -all $stacks *] {
    set x [stack_left $index]
    set middle_vias [expr {[string match DUMMY* $stack] ? 100 : 0}]
    device ${stack}_XMS sg13_lv_nmos [list w $source_w l 2 nf 2 topc 0 botc 1 viasrc $middle_vias] $x $source_bottom
    device ${stack}_XMC sg13_lv_nmos [list w $cascode_w l 0.13 nf 2 topc 1 botc 0 viasrc $middle_vias] \
        [expr {$x + $cascode_offset}] $cascode_bottom
}

# The vbn strap stays 0.21 um below the source strips' Metal2, which it passes between the pads
set source_gate_band [list [expr {$source_bottom - 0.58}] [expr {$source_bottom - 0.18}]]
set cascode_gate [expr {$cascode_bottom + $cascode_w + 0.22}]
set cascode_gate_band [list [expr {$cascode_gate - 0.145}] [expr {$cascode_gate + 0.245}]]
set frame_top [lindex $cascode_gate_band 1]
set vss_strap [list [expr {$source_bottom + 0.3}] [expr {$source_bottom + 1.1}]]
set rep_strap [list [expr {$cascode_bottom + 0.3}] [expr {$cascode_bottom + 0.8}]]

set vcn_taps {}
set rep_taps {}
foreach stack $stacks index [lsearch -all $stacks *] {
    set x [stack_left $index]
    set cascode [expr {$x + $cascode_offset}]

    # The generator leaves 0.08 um between the Metal1 pads of the two gate contacts
    rect m1 [expr {$cascode + 0.19}] [expr {$cascode_gate - 0.105}] [expr {$cascode + 1.13}] [expr {$cascode_gate + 0.105}]

    if {[string match DUMMY* $stack]} {
        # Gate, source and drain of both dummies under one Metal2 plate, joined to the frame
        if {$index == 0} {
            rect m2 0 [lindex $source_gate_band 0] [expr {$x + $source_width}] $frame_top
        } else {
            rect m2 $x [lindex $source_gate_band 0] [expr {$x + $source_width + 0.54 + $frame}] $frame_top
        }
        continue
    }

    # Inner node x on Metal1
    rect m1 [expr {$x + 2.40}] [expr {$source_bottom + 2.4}] [expr {$x + 2.66}] [expr {$cascode_bottom + 0.2}]

    # Cascode drains onto the rep strap, gates onto the vcn strap
    lassign $rep_strap low high
    rect m2 [expr {$cascode + 0.05}] $low [expr {$cascode + 2.0}] $high
    lassign $cascode_gate_band low high
    rect m2 [expr {$cascode - 0.8}] $low [expr {$cascode + 1.015}] $high

    set k [branch $stack]
    link [expr {$cascode - 0.55}] [middle $cascode_gate_band] [row_middle vcn$k]
    link [expr {$cascode + 1.7}] [middle $rep_strap] [row_middle rep$k]
    dict lappend vcn_taps $k [expr {$cascode - 0.55}]
    dict lappend rep_taps $k [expr {$cascode + 1.7}]
}

# vbn joins the source gates of the eight stacks, and the vss strap their sources
lassign $source_gate_band low high
set vbn_left [expr {[stack_left 1] + 0.45}]
rect m2 $vbn_left $low [expr {[stack_left 8] + 4.61}] $high

set array_right [expr {[stack_left 9] + $source_width + 0.54 + $frame}]
lassign $vss_strap low high
rect m2 0 $low $array_right $high

# vcn lines run from the left edge to their last stack
foreach k {0 1 2 3} {
    track vcn$k 0 [expr {[lindex [lsort -real [dict get $vcn_taps $k]] end] + 0.4}]
}

# LOGIC
# One device a column: the inverter making selb, the transmission gate and one NOR input for each
# select, then the tmode inverter. Each column lists its nMOS and pMOS as width, gate, left strip
# and right strip. Supply strips reach their strip on Metal1, every other node goes up or down on
# Metal3 to its channel track, and a node that both devices share on the same side is one link
# across the channel.

set columns {}
foreach k {0 1 2 3} {
    lappend columns [list 1 sel$k vss selb$k] [list 2 sel$k vdd selb$k]
    lappend columns [list 4 sel$k rep$k atest] [list 8 selb$k rep$k atest]
    set left [expr {$k == 0 ? "vdd" : "s[expr {$k - 1}]"}]
    set right [expr {$k == 3 ? "tmode_b" : "s$k"}]
    lappend columns [list 1 sel$k vss tmode_b] [list 4 sel$k $left $right]
}
lappend columns [list 1 tmode_b vss tmode] [list 2 tmode_b vdd tmode]

set logic_left [expr {$array_right + 1.6}]
set logic_pitch 2.0
set logic_width 0.81   ;# one 0.13 um finger

set nmos_gate [expr {$nmos_top + 0.22}]
set nmos_gate_band [list [expr {$nmos_gate - 0.145}] [expr {$nmos_gate + 0.245}]]
set pmos_gate [expr {$pmos_bottom - 0.22}]
set pmos_gate_band [list [expr {$pmos_gate - 0.245}] [expr {$pmos_gate + 0.145}]]
set pmos_top [expr {$pmos_bottom + 8.0}]   ;# the 8 um pass pMOS
set vdd_strip [expr {$pmos_top + 0.6}]

# The s nodes of the series pMOS alternate between two tracks, since one column carries two of them
proc track_of {net} {
    switch -glob $net {
        sel* - selb* { return [string trimright $net 0123] }
        s0 - s2 { return s_a }
        s1 { return s_b }
        tmode { return s_a }
        default { return $net }
    }
}

set taps {}
set index 0
foreach {nmos pmos} $columns {
    set x [expr {$logic_left + $index * $logic_pitch}]
    lassign $nmos nmos_w nmos_gate_net nmos_left nmos_right
    lassign $pmos pmos_w pmos_gate_net pmos_left pmos_right
    set name [format L%02d $index]
    device ${name}_N sg13_lv_nmos [list w $nmos_w l 0.13 nf 1 topc 1 botc 0] $x [expr {$nmos_top - $nmos_w}]
    device ${name}_P sg13_lv_pmos [list w $pmos_w l 0.13 nf 1 topc 0 botc 1] $x $pmos_bottom

    # Gate straps reach out to the left of each device for the gate link
    set gate_x [expr {$x - 0.45}]
    foreach band [list $nmos_gate_band $pmos_gate_band] {
        rect m2 [expr {$x - 0.6}] [lindex $band 0] [expr {$x + 0.505}] [lindex $band 1]
    }
    set nmos_via [middle $nmos_gate_band]
    set pmos_via [middle $pmos_gate_band]
    if {$nmos_gate_net eq $pmos_gate_net} {
        link $gate_x $nmos_via $pmos_via 0.13
        via2 $gate_x [row_middle [track_of $nmos_gate_net]]
    } else {
        link $gate_x $nmos_via [row_middle [track_of $nmos_gate_net]] 0.13
        link $gate_x $pmos_via [row_middle [track_of $pmos_gate_net]] 0.13
    }
    dict lappend taps $nmos_gate_net $gate_x
    dict lappend taps $pmos_gate_net $gate_x

    # Strips: the supply on Metal1 to its strip, signals on Metal3 from a Via2 pad near the channel
    foreach strip {left right} offset {0.15 0.66} {
        set strip_x [expr {$x + $offset}]
        set nmos_net [set nmos_$strip]
        set pmos_net [set pmos_$strip]
        set nmos_pad [expr {$nmos_top - 0.4}]
        set pmos_pad [expr {$pmos_bottom + 0.4}]
        foreach net [list $nmos_net $pmos_net] pad [list $nmos_pad $pmos_pad] {
            if {$net ni {vdd vss}} {
                rect m2 [expr {$strip_x - 0.13}] [expr {$pad - 0.15}] [expr {$strip_x + 0.13}] [expr {$pad + 0.15}]
            }
        }
        if {$nmos_net eq "vss"} {
            rect m1 [expr {$strip_x - 0.13}] 1.0 [expr {$strip_x + 0.13}] [expr {$nmos_top - $nmos_w + 0.2}]
        }
        if {$pmos_net eq "vdd"} {
            rect m1 [expr {$strip_x - 0.13}] [expr {$pmos_bottom + $pmos_w - 0.2}] [expr {$strip_x + 0.13}] [expr {$vdd_strip + 0.4}]
        }
        if {$nmos_net eq $pmos_net} {
            link $strip_x $nmos_pad $pmos_pad 0.13
            via2 $strip_x [row_middle [track_of $nmos_net]]
            dict lappend taps $nmos_net $strip_x
            continue
        }
        foreach net [list $nmos_net $pmos_net] pad [list $nmos_pad $pmos_pad] {
            if {$net ni {vdd vss}} {
                link $strip_x $pad [row_middle [track_of $net]] 0.13
                dict lappend taps $net $strip_x
            }
        }
    }
    incr index
}
set width [expr {$logic_left + ($index - 1) * $logic_pitch + $logic_width + 1.4}]

# CHANNEL TRACKS
# Each node's track spans its taps. The rep lines start at their stacks.

dict for {net points} $taps {
    set points [lsort -real $points]
    set left [expr {[lindex $points 0] - 0.3}]
    if {[string match rep* $net]} {
        set left [expr {[lindex [lsort -real [dict get $rep_taps [string index $net 3]]] 0] - 0.4}]
    }
    track [track_of $net] $left [expr {[lindex $points end] + 0.3}]
}

# SUPPLY STRIPS, FRAMES AND TAPS
# vss runs along the bottom of the whole block and up both sides of the array over substrate taps.
# vdd runs along the top of the logic over n-well taps.

rect m2 0 0 $width $supply_strip
rect psd 0.3 0.3 [expr {$width - 0.3}] [expr {$supply_strip - 0.3}]
rect m1 0.35 0.35 [expr {$width - 0.35}] [expr {$supply_strip - 0.35}]
rect psc 0.4 0.4 [expr {$width - 0.4}] 0.56
rect via1 0.4 [expr {$supply_strip - 0.6}] [expr {$width - 0.4}] [expr {$supply_strip - 0.4}]

foreach left [list 0 [expr {$array_right - $frame}]] {
    set right [expr {$left + $frame}]
    rect m2 $left 0 $right $frame_top
    rect psd [expr {$left + 0.3}] 0.3 [expr {$right - 0.3}] [expr {$frame_top - 0.3}]
    rect m1 [expr {$left + 0.35}] 0.35 [expr {$right - 0.35}] [expr {$frame_top - 0.35}]
    rect psc [expr {$left + 0.4}] 0.4 [expr {$left + 0.56}] [expr {$frame_top - 0.4}]
    rect via1 [expr {$left + 0.8}] [expr {$supply_strip - 0.6}] [expr {$left + 1.0}] [expr {$frame_top - 0.4}]
}

set logic_edge [expr {$array_right + 0.4}]
set vdd_top [expr {$vdd_strip + $supply_strip}]
rect nwell $logic_edge [expr {[lindex $pmos_gate_band 0] - 0.3}] $width $vdd_top
rect m2 $logic_edge $vdd_strip $width $vdd_top
rect nsd [expr {$logic_edge + 0.3}] [expr {$vdd_strip + 0.3}] [expr {$width - 0.3}] [expr {$vdd_top - 0.3}]
rect m1 [expr {$logic_edge + 0.35}] [expr {$vdd_strip + 0.35}] [expr {$width - 0.35}] [expr {$vdd_top - 0.35}]
rect nsc [expr {$logic_edge + 0.4}] [expr {$vdd_top - 0.56}] [expr {$width - 0.4}] [expr {$vdd_top - 0.4}]
rect via1 [expr {$logic_edge + 0.4}] [expr {$vdd_strip + 0.4}] [expr {$width - 0.4}] [expr {$vdd_strip + 0.6}]

# PORTS

set index 0
pin vbn metal2 [expr {$vbn_left + 0.2}] [middle $source_gate_band] [incr index]
foreach k {0 1 2 3} {
    pin vcn$k metal2 0.2 [row_middle vcn$k] [incr index]
}
foreach k {0 1 2 3} {
    pin sel$k metal2 [expr {[lindex [lsort -real [dict get $taps sel$k]] 0] - 0.2}] [row_middle sel] [incr index]
}
foreach net {atest tmode tmode_b} {
    pin $net metal2 [expr {[lindex [lsort -real [dict get $taps $net]] end] + 0.2}] [row_middle [track_of $net]] [incr index]
}
pin vdd metal2 [expr {($logic_edge + $width) / 2.0}] [expr {$vdd_top - 0.2}] [incr index]
pin vss metal2 [expr {$width / 2.0}] 0.2 [incr index]

# INNER NODE NAMES
# Labels only, so the extracted netlist names the rep, selb and s nodes as the schematic does

dict for {net points} $taps {
    if {[regexp {^(rep|selb|s)[0-3]$} $net]} {
        set x [expr {[lindex [lsort -real $points] end] + 0.2}]
        if {[string match rep* $net]} {
            set x [expr {[lindex [lsort -real $points] 0] - 0.2}]
        }
        name $net metal2 $x [row_middle [track_of $net]]
    }
}

# OUTPUT

file mkdir [file dirname $gds_file]
select top cell
gds write $gds_file
quit -noprompt

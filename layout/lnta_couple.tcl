set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build layout lnta_couple.gds]

drc off
load lnta_couple
units microns

source [file join $root layout place.tcl]

# UNITS
# Every capacitor is a row of 30 um cap_cmim units. The leg-P coupling units keep a size of their
# own, which the coupling fault test shrinks.

set unit 30.0
set coupling_unit 30.0
set pitch 31.8          ;# a 30 um unit's Metal5 plate and the 0.6 um Metal5 space
set axis_gap 4.0
set output_gap 15.0     ;# keeps the output row off the gate rows

# Rows of each leg from the axis outwards: top plate net, bottom plate net, instance prefix,
# first index, columns
set legs {
    p {{gnp inp XCNP 1 {0 1 2 3 4 5 6}} {gpp inp XCPP 1 {0 1 2 3 4 5 6}} {gpp inp XCPP 8 {1 2 3 4 5 6}} {outp_i outp XCOP 1 {0 1 2 3 4 5 6}}}
    n {{gnn inn XCNN 1 {0 1 2 3 4 5 6}} {gpn inn XCPN 1 {0 1 2 3 4 5 6}} {gpn inn XCPN 8 {1 2 3 4 5 6}} {outn_i outn XCON 1 {0 1 2 3 4 5 6}}}
}
set sign_of {p 1 n -1}

set row_centres {}
set bottom [expr {$axis_gap / 2.0}]
foreach row {0 1 2 3} {
    if {$row == 3} {
        set bottom [expr {$bottom + $output_gap}]
    }
    lappend row_centres [expr {$bottom + $pitch / 2.0 - 0.3}]
    set bottom [expr {$bottom + $pitch}]
}

proc column_centre {column} {
    global pitch
    return [expr {$pitch / 2.0 - 0.3 + $column * $pitch}]
}

# STRIP
# Between the capacitors and the core side: the gate risers, the bias resistors and precharge
# switches at the axis, then the vertical lines that they share, the inverter and the pins.

set left_edge -6.0
set array_right [expr {[column_centre 6] + $pitch / 2.0 - 0.3}]
set riser {gn 226.0 gp 228.5}
set resistor_centre 242.0
set switch_left 232.0
set lines {vbn 255.0 vbp 257.0 pre 259.0 preb 261.0 vss 263.0 vdd 265.0}
set inverter_left 268.0
set drop 273.0
set right_edge 276.0

proc line {name} {
    global lines
    return [dict get $lines $name]
}

# MIRRORED PAINT
# Leg P is drawn above the axis and leg N below it, so every shape of a leg takes the leg's sign

proc mrect {sign layer x1 y1 x2 y2} {
    set a [expr {$sign * $y1}]
    set b [expr {$sign * $y2}]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc mvia {sign layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    mrect $sign $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via stack from TopMetal1 or Metal5 down to Metal2 or Metal3
proc stack {sign x y from to} {
    set order {m6 m5 m4 m3 m2}
    set cuts {m6 via5 m5 via4 m4 via3 m3 via2}
    set pads {m6 0.85 m5 0.5 m4 0.3 m3 0.3 m2 0.3}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    foreach layer [lrange $order $first $last] {
        set half [dict get $pads $layer]
        mrect $sign $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$layer ne $to} {
            set cut [dict get $cuts $layer]
            mvia $sign $cut $x $y [expr {$cut eq "via5" ? 0.62 : 0.2}]
        }
    }
}

# CAPACITOR ROWS
# Each unit is centred on its grid point. Metal5 bridges below the row centre join the bottom
# plates, and TopMetal1 bridges above it join the top plates and carry the top net to the strip,
# so the two bridges never overlap between units.

proc capacitor {name size x y} {
    global staging
    box values $staging $staging $staging $staging
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

dict for {leg rows} $legs {
    set sign [dict get $sign_of $leg]
    foreach row {0 1 2 3} spec $rows {
        lassign $spec top_net bottom_net prefix index columns
        set centre [lindex $row_centres $row]
        set size [expr {$leg eq "p" && $row < 3 ? $coupling_unit : $unit}]
        foreach column $columns {
            capacitor $prefix$index $size [column_centre $column] [expr {$sign * $centre}]
            incr index
        }
        set first [column_centre [lindex $columns 0]]
        mrect $sign m5 $left_edge [expr {$centre - 5.0}] [column_centre 6] [expr {$centre - 2.0}]
        set end [expr {$row == 2 ? [dict get $riser gp] + 0.85 : $drop + 0.85}]
        mrect $sign m6 $first [expr {$centre + 1.5}] $end [expr {$centre + 3.5}]
    }

    # The input rows meet at the pin edge
    mrect $sign m5 $left_edge [expr {[lindex $row_centres 0] - 5.0}] [expr {$left_edge + 3.0}] [expr {[lindex $row_centres 2] - 2.0}]
}

# GATE RISERS
# The gate rows drop to Metal3 beside the array and run on to the resistor ends at the axis

set pad_offset 9.44     ;# resistor contact from the group centre
set resistor_rows {1.47 gp 0.49 gn}

foreach sign {1 -1} {
    set gn_top [expr {[lindex $row_centres 0] + 2.5}]
    set gp_top [expr {[lindex $row_centres 2] + 2.5}]
    stack $sign [dict get $riser gn] $gn_top m6 m3
    stack $sign [dict get $riser gp] [expr {[lindex $row_centres 1] + 2.5}] m6 m3
    stack $sign [dict get $riser gp] $gp_top m6 m3
    foreach {y kind} $resistor_rows {
        set x [dict get $riser $kind]
        set top [expr {$kind eq "gn" ? $gn_top : $gp_top}]
        mrect $sign m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] $top
        mvia $sign via2 $x $y
    }
}

# BIAS RESISTORS
# One rhigh group of six at the axis, with a dummy at each end. From the top: dummy, gpp, gnp,
# gnn, gpn, dummy. The gate ends face the array and the bias ends face the core.

box values $staging $staging $staging $staging
magic::gencell sg13g2::rhigh XRES {*}[dict merge [sg13g2::rhigh_defaults] {w 0.5 l 18.4 nx 6 bar 0 vias 0}]
select cell XRES
clockwise 90
select cell XRES
lassign [box values] x1 y1 x2 y2
move to [expr {$resistor_centre - ($x2 - $x1) / 2.0}] [expr {-($y2 - $y1) / 2.0}]
select clear

# The generator's end contacts are too small to hold Via1 alone
proc end_pad {sign x y} {
    mrect $sign m1 [expr {$x - 0.15}] [expr {$y - 0.23}] [expr {$x + 0.15}] [expr {$y + 0.23}]
}

set gate_end [expr {$resistor_centre - $pad_offset}]
set bias_end [expr {$resistor_centre + $pad_offset}]

foreach sign {1 -1} {
    foreach {y kind} $resistor_rows {
        end_pad $sign $gate_end $y
        mvia $sign via1 $gate_end $y
        mrect $sign m2 [expr {[dict get $riser $kind] - 0.2}] [expr {$y - 0.15}] [expr {$gate_end + 0.15}] [expr {$y + 0.15}]
    }

    # Dummies tied to the guard ring at both ends
    foreach x [list $gate_end $bias_end] {
        mrect $sign m1 [expr {$x - 0.145}] 2.45 [expr {$x + 0.145}] 3.25
    }

    # vbp ends
    end_pad $sign $bias_end 1.47
    mvia $sign via1 $bias_end 1.47
    mrect $sign m2 [expr {$bias_end - 0.15}] 1.32 [expr {[line vbp] + 0.2}] 1.62
    mvia $sign via2 [line vbp] 1.47
}

# vbn ends, joined across the axis
rect m1 [expr {$bias_end - 0.15}] -0.72 [expr {$bias_end + 0.15}] 0.72
mvia 1 via1 $bias_end 0
rect m2 [expr {$bias_end - 0.15}] -0.15 $right_edge 0.15
via2 [line vbn] 0

# Guard ring to vss
set ring_right [expr {$resistor_centre + 10.11}]
rect m1 $ring_right -2.7 [expr {$ring_right + 0.5}] -2.2
mvia 1 via1 [expr {$ring_right + 0.3}] -2.45

# PRECHARGE SWITCHES
# Stacked above the resistors in leg P and mirrored below them in leg N. Each device has its own
# guard ring. Its source fingers carry the gate net on a Metal2 band at the axis side, which runs
# back to the riser, and its drain fingers the bias line on a band at the far side, which runs on
# to the shared lines with the gate and guard ring straps.

set switches {
    XMSN {kind sg13_lv_nmos fingers 4 bottom 5.5 gate pre drain vbn source gn ring vss}
    XMSP {kind sg13_lv_pmos fingers 4 bottom 12.5 gate preb drain vbp source gp ring vdd}
    XMSQ {kind sg13_lv_nmos fingers 2 bottom 19.5 gate pre drain vbp source gp ring vss}
}

dict for {leg sign} $sign_of {
    dict for {prefix device} $switches {
        set fingers [dict get $device fingers]
        set y [dict get $device bottom]
        set x $switch_left
        device $prefix[string toupper $leg] [dict get $device kind] \
            [list w 4 l 0.13 nf $fingers guard 1 conn_gates 1 viasrc +40 viadrn -40] $x $y $sign
        set width [expr {0.3 + 0.51 * $fingers}]

        # Source band back to the riser
        set riser_x [dict get $riser [dict get $device source]]
        mrect $sign m2 [expr {$riser_x - 0.2}] [expr {$y + 0.245}] [expr {$x + 0.51 * $fingers - 0.26}] [expr {$y + 1.765}]
        mvia $sign via2 $riser_x [expr {$y + 1.0}]

        # Drain band and gate strap on to their lines
        set drain_x [line [dict get $device drain]]
        mrect $sign m2 [expr {$x + 0.05}] [expr {$y + 2.23}] [expr {$drain_x + 0.2}] [expr {$y + 3.815}]
        mvia $sign via2 $drain_x [expr {$y + 3.0}]
        set gate_x [line [dict get $device gate]]
        mrect $sign m2 [expr {$x + 0.15}] [expr {$y + 4.075}] [expr {$gate_x + 0.2}] [expr {$y + 4.365}]
        mvia $sign via2 $gate_x [expr {$y + 4.22}]

        # The ring is 0.16 um of Metal1, so a pad outside it holds the via
        set ring [expr {$x + $width + 0.28}]
        mrect $sign m1 $ring [expr {$y + 0.3}] [expr {$ring + 0.48}] [expr {$y + 0.75}]
        mvia $sign via1 [expr {$ring + 0.24}] [expr {$y + 0.525}]
        set supply_x [line [dict get $device ring]]
        mrect $sign m2 [expr {$ring + 0.14}] [expr {$y + 0.375}] [expr {$supply_x + 0.2}] [expr {$y + 0.675}]
        mvia $sign via2 $supply_x [expr {$y + 0.525}]
    }
}

# INVERTER
# preb for the pMOS switches. The 0.15 um devices are drawn without a ring, since their drain and
# gate pads are too close for Via1 inside one, and each has its own tap beside it: the pMOS above
# the axis and the nMOS below it.

set inverter {
    1 {name XMJP kind sg13_lv_pmos supply vdd tap nsd contact nsc}
    -1 {name XMJN kind sg13_lv_nmos supply vss tap psd contact psc}
}
set inverter_bottom 8.5

dict for {sign device} $inverter {
    set x $inverter_left
    set y $inverter_bottom
    device [dict get $device name] [dict get $device kind] \
        {w 0.15 l 0.13 nf 1 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0} $x $y $sign

    # Drain to preb, source to the supply, both from the axis side
    mrect $sign m1 [expr {$x + 0.02}] [expr {$y - 0.95}] [expr {$x + 0.28}] [expr {$y + 0.23}]
    mvia $sign via1 [expr {$x + 0.15}] [expr {$y - 0.75}]
    mrect $sign m2 [expr {[line preb] - 0.2}] [expr {$y - 0.9}] [expr {$x + 0.25}] [expr {$y - 0.6}]
    mvia $sign via2 [line preb] [expr {$y - 0.75}]

    set supply_x [line [dict get $device supply]]
    mrect $sign m1 [expr {$x + 0.59}] [expr {$y - 1.55}] [expr {$x + 0.85}] [expr {$y + 0.23}]
    mvia $sign via1 [expr {$x + 0.72}] [expr {$y - 1.35}]
    mrect $sign m2 [expr {$supply_x - 0.2}] [expr {$y - 1.5}] [expr {$x + 0.82}] [expr {$y - 1.2}]
    mvia $sign via2 $supply_x [expr {$y - 1.35}]

    # Gate to pre, from the far side
    mrect $sign m1 [expr {$x + 0.305}] [expr {$y + 0.44}] [expr {$x + 0.565}] [expr {$y + 1.35}]
    mvia $sign via1 [expr {$x + 0.435}] [expr {$y + 1.15}]
    mrect $sign m2 [expr {[line pre] - 0.2}] [expr {$y + 1.0}] [expr {$x + 0.53}] [expr {$y + 1.3}]
    mvia $sign via2 [line pre] [expr {$y + 1.15}]

    # Tap, 1 um square
    mrect $sign [dict get $device tap] [expr {$x + 1.45}] $y [expr {$x + 2.45}] [expr {$y + 1.0}]
    mrect $sign [dict get $device contact] [expr {$x + 1.87}] [expr {$y + 0.42}] [expr {$x + 2.03}] [expr {$y + 0.58}]
    mrect $sign m1 [expr {$x + 1.5}] [expr {$y + 0.05}] [expr {$x + 2.4}] [expr {$y + 0.95}]
    mvia $sign via1 [expr {$x + 1.95}] [expr {$y + 0.5}]
    mrect $sign m2 [expr {$supply_x - 0.2}] [expr {$y + 0.35}] [expr {$x + 2.05}] [expr {$y + 0.65}]
    mvia $sign via2 $supply_x [expr {$y + 0.5}]
    if {[dict get $device kind] eq "sg13_lv_pmos"} {
        mrect $sign nwell [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 2.75}] [expr {$y + 1.3}]
    }
}

# SHARED LINES
# Metal3 from the leg-N switches to the leg-P switches. preb is labelled but is no port.

dict for {name x} $lines {
    rect m3 [expr {$x - 0.2}] -24.2 [expr {$x + 0.2}] 24.2
}
name preb metal3 [line preb] 20.0

# CORE-SIDE PINS
# The rows drop to Metal2 at the edge. vbn runs out from the resistor ends, and the +1.47 um vbp
# strap runs on to the edge.

foreach sign {1 -1} {
    foreach row {0 1 3} {
        set y [expr {[lindex $row_centres $row] + 2.5}]
        stack $sign $drop $y m6 m2
        mrect $sign m2 $drop [expr {$y - 0.15}] $right_edge [expr {$y + 0.15}]
    }
}
rect m2 [line vbp] 1.32 $right_edge 1.62
rect m2 [expr {[line pre] - 0.2}] -1.62 $right_edge -1.32
via2 [line pre] -1.47
rect m2 [expr {$ring_right + 0.14}] -2.6 $right_edge -2.3
via2 [line vss] -2.45
rect m2 [expr {[line vdd] - 0.2}] 2.3 $right_edge 2.6
via2 [line vdd] 2.45

# PORTS

set edge [expr {$right_edge - 0.2}]
set gate_pin [expr {[lindex $row_centres 0] + 2.5}]
set gpp_pin [expr {[lindex $row_centres 1] + 2.5}]
set output_pin [expr {[lindex $row_centres 3] + 2.5}]
set input_pin [lindex $row_centres 1]
set outer_pin [expr {[lindex $row_centres 3] - 3.5}]

set index 0
foreach {name layer x y} [list \
    inp metal5 [expr {$left_edge + 1.5}] $input_pin \
    inn metal5 [expr {$left_edge + 1.5}] [expr {-$input_pin}] \
    gnp metal2 $edge $gate_pin \
    gpp metal2 $edge $gpp_pin \
    gnn metal2 $edge [expr {-$gate_pin}] \
    gpn metal2 $edge [expr {-$gpp_pin}] \
    vbn metal2 $edge 0 \
    vbp metal2 $edge 1.47 \
    outp_i metal2 $edge $output_pin \
    outn_i metal2 $edge [expr {-$output_pin}] \
    outp metal5 [expr {$left_edge + 0.5}] $outer_pin \
    outn metal5 [expr {$left_edge + 0.5}] [expr {-$outer_pin}] \
    pre metal2 $edge -1.47 \
    vdd metal2 $edge 2.45 \
    vss metal2 $edge -2.45] {
    pin $name $layer $x $y [incr index]
}

# OUTPUT
# Magic writes the rhigh body without its nSD and EXTBlock layers, which a step on the GDS adds

file mkdir [file dirname $gds_file]
select top cell
gds write $gds_file
exec $env(PYTHON_EXE) [file join $root layout rhigh_layers.py] $gds_file
quit -noprompt

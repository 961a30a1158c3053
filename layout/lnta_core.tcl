set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build layout lnta_core.gds]

drc off
load lnta_core
units microns

source [file join $root layout place.tcl]

# ROWS
# Fingers are w/11 wide and 0.13 um long, with gates contacted on one side only. Coverage is the
# share of a strip's height that carries Via1, anchored at the bottom (+) or the top (-), so each
# strap lies over the end of the device where its node leaves. Signal straps are kept short, since
# each one crosses the other node's Metal1 strips. The CS sources take half the device as rails.

set rows {
    pcs {kind sg13_lv_pmos w 4.8 gate top    source -50 drain +10}
    pcg {kind sg13_lv_pmos w 3.2 gate bottom source -10 drain +10}
    ncg {kind sg13_lv_nmos w 1.6 gate top    source +20 drain -20}
    ncs {kind sg13_lv_nmos w 3.2 gate bottom source +45 drain -12}
}
set nodes {
    pcs {source vdd drain xp}
    pcg {source xp drain out}
    ncg {source xn drain out}
    ncs {source vss drain xn}
}
set fingers 11

proc row {name key} {
    global rows
    return [dict get $rows $name $key]
}

proc top_of {name} {
    return [expr {[row $name bottom] + [row $name w]}]
}

# The generator starts Via1 0.28 um inside each end of the diffusion and spans w - 0.36 um at full
# coverage. A strap is 0.05 um longer than its vias at both ends.
proc band {name node} {
    set bottom [row $name bottom]
    set width [row $name w]
    set coverage [row $name $node]
    set span [expr {max(0.2, abs($coverage) / 100.0 * ($width - 0.36))}]
    if {$coverage > 0} {
        set low [expr {$bottom + 0.28}]
        set high [expr {$low + $span}]
    } else {
        set high [expr {$bottom + $width - 0.28}]
        set low [expr {$high - $span}]
    }
    return [list [lower [expr {$low - 0.05}]] [upper [expr {$high + 0.05}]]]
}

# Gate contacts sit 0.22 um beyond the diffusion under a 0.29 um Metal2 pad. The gate strap is
# 0.1 um taller, away from the device, to hold Via2.
proc gate_centre {name} {
    if {[row $name gate] eq "top"} {
        return [expr {[top_of $name] + 0.22}]
    }
    return [expr {[row $name bottom] - 0.22}]
}

proc gate_band {name} {
    set centre [gate_centre $name]
    if {[row $name gate] eq "top"} {
        return [list [expr {$centre - 0.145}] [expr {$centre + 0.245}]]
    }
    return [list [expr {$centre - 0.245}] [expr {$centre + 0.145}]]
}

proc parameters {name fingers} {
    set gate [row $name gate]
    set list [list w [row $name w] l 0.13 nf $fingers topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]]
    if {$fingers > 1} {
        lappend list viasrc [row $name source] viadrn [row $name drain]
    }
    return $list
}

# VERTICAL STACK
# From the bottom: vss strip, gn buses, nCS, nCG, the channel, pCG, pCS, gp buses, vdd strip.
# The outputs sit mid-channel between the branch-3 lines, so both legs see the same neighbours.

set cursor 0.0
set buses {}

proc skip {distance} {
    global cursor
    set cursor [expr {$cursor + $distance}]
}

proc track {name width} {
    global cursor buses
    dict set buses $name [list $cursor [expr {$cursor + $width}]]
    skip $width
}

proc device_row {name} {
    global cursor rows
    if {[row $name gate] eq "bottom"} {
        skip 0.465
    }
    dict set rows $name bottom $cursor
    skip [row $name w]
    if {[row $name gate] eq "top"} {
        skip 0.465
    }
}

set supply_strip 1.4
set row_gap 0.54   ;# two poly end caps and their space

skip $supply_strip
skip 1.0
track gnn 0.5
skip 1.0
track gnp 0.5
skip 0.6
device_row ncs
skip $row_gap
device_row ncg
foreach name {vcn0 vcn1 vcn2 vcn3} {
    skip 0.4
    track $name 0.4
}
foreach name {outn_i outp_i} {
    skip 0.8
    track $name 0.4
}
skip 0.8
track vcp3 0.4
foreach name {vcp2 vcp1 vcp0} {
    skip 0.4
    track $name 0.4
}
skip 0.4
device_row pcg
skip $row_gap
device_row pcs
skip 0.6
track gpp 0.5
skip 1.0
track gpn 0.5
skip 1.0
set vdd_strip $cursor
skip $supply_strip
set height $cursor

proc bus_middle {name} {
    global buses
    return [middle [dict get $buses $name]]
}

# COLUMNS
# Sixteen units, a dummy at both ends of every row, and a supply frame at each side

set columns {XN3A XP3A XN2A XP2A XN3B XP3B XP0 XN1 XP1 XN0 XP3C XN3C XP2B XN2B XP3D XN3D}
set device_width 5.91   ;# 11 fingers at a 0.51 um pitch with 0.34 um ends
set dummy_width 0.81
set pitch 6.4
set frame 1.4
set first_dummy 1.9
set first_column 3.2
set last_dummy [expr {$first_column + 15 * $pitch + $device_width + 0.49}]
set width [expr {$last_dummy + $dummy_width + 0.5 + $frame}]

proc column_left {unit} {
    global columns first_column pitch
    return [expr {$first_column + [lsearch $columns $unit] * $pitch}]
}

proc leg {unit} {
    return [string tolower [string index $unit 1]]
}

proc branch {unit} {
    return [string index $unit 2]
}

# Metal3 links, from a column's left diffusion edge
set gate_link 1.0
set output_link 2.955
set supply_link 4.9

# DEVICES

foreach unit $columns {
    set x [column_left $unit]
    foreach name {pcs pcg ncg ncs} {
        device ${unit}_M[string toupper $name] [row $name kind] [parameters $name $fingers] $x [row $name bottom]
    }
}

foreach name {pcs pcg ncg ncs} {
    foreach side {L R} x [list $first_dummy $last_dummy] {
        device DUMMY_${side}_[string toupper $name] [row $name kind] [parameters $name 1] $x [row $name bottom]
    }
}

# CG CONTACTS
# The outputs couple to xp and xn mostly through the Metal1 of neighbouring source and drain strips
# in the CG devices. The kit's diffcov shortens a contact about the strip centre, away from the
# vias, so the generated cell is trimmed instead. Each strip keeps its contacts and Metal1 for the
# given share of its length from the end under its strap, which holds its vias, and source and
# drain strips meet end to end. All sixteen devices of a row share the one cell, and erasing
# Metal1 over a contact leaves bare diffusion.

set reach {pcg 50 ncg 50}

proc trim {name share} {
    global columns fingers diffusion_of
    set def [instance list celldef [lindex $columns 0]_M[string toupper $name]]
    load $def
    select top cell
    select area [dict get $diffusion_of [row $name kind]]
    lassign [select bbox] left bottom right top
    select clear
    set low [expr {$bottom + 0.07}]
    set high [expr {$top - 0.07}]
    set kept [expr {$share / 100.0 * ($high - $low)}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set node [expr {$strip % 2 ? "source" : "drain"}]
        set x [expr {$left + 0.15 + $strip * 0.51}]
        if {[row $name $node] > 0} {
            box values [lower [expr {$x - 0.13}]] [lower [expr {$low + $kept}]] [upper [expr {$x + 0.13}]] [upper $top]
        } else {
            box values [lower [expr {$x - 0.13}]] [lower $bottom] [upper [expr {$x + 0.13}]] [upper [expr {$high - $kept}]]
        }
        erase m1
    }
    load lnta_core
}

dict for {name share} $reach {
    trim $name $share
}

# DEVICE STRAPS
# Source fingers are the odd strips and drain fingers the even ones, counted from the left. The
# supply straps are drawn with the rails.

foreach unit $columns {
    set x [column_left $unit]
    foreach name {pcs pcg ncg ncs} {
        foreach node {source drain} first {0.56 0.05} {
            if {[dict get $nodes $name $node] ni {vdd vss}} {
                lassign [band $name $node] low high
                rect m2 [expr {$x + $first}] $low [expr {$x + $first + 5.3}] $high
            }
        }

        lassign [gate_band $name] low high
        rect m2 [expr {$x + 0.305}] $low [expr {$x + $device_width - 0.305}] $high

        # The generator leaves 0.08 um between the Metal1 pads of neighbouring gate contacts, below
        # the 0.18 um Metal1 space, so a Metal1 strap closes the gaps.
        set centre [gate_centre $name]
        rect m1 [expr {$x + 0.19}] [expr {$centre - 0.105}] [expr {$x + $device_width - 0.19}] [expr {$centre + 0.105}]
    }

    # CS to CG links, at the column centre and away from the pCS gate
    set centre [expr {$x + $device_width / 2.0}]
    rect m2 [expr {$centre - 0.5}] [lindex [band pcg source] 0] [expr {$centre + 0.5}] [lindex [band pcs drain] 1]
    rect m2 [expr {$centre - 0.5}] [lindex [band ncs drain] 0] [expr {$centre + 0.5}] [lindex [band ncg source] 1]
}

# DUMMIES
# Each dummy lies under one Metal2 plate that joins its gate, source and drain to the frame

foreach name {pcs pcg ncg ncs} {
    if {[row $name gate] eq "top"} {
        set low [expr {[row $name bottom] + 0.1}]
        set high [expr {[top_of $name] + 0.415}]
    } else {
        set low [expr {[row $name bottom] - 0.415}]
        set high [expr {[top_of $name] - 0.1}]
    }
    rect m2 0 $low [expr {$first_dummy + $dummy_width}] $high
    rect m2 $last_dummy $low $width $high
}

# RAILS
# The CS source straps run the whole row as the vdd and vss rails

foreach name {pcs ncs} {
    lassign [band $name source] low high
    rect m2 0 $low $width $high
}

# SUPPLY FRAME AND TAPS
# vdd runs along the top and down both sides to the pCG row, over n-well taps. vss runs along the
# bottom and up both sides to the nCG row, over substrate taps.

set well_bottom [lindex [gate_band pcg] 0]
set frame_top [lindex [gate_band ncg] 1]
rect nwell 0 $well_bottom $width $height

set vdd_top [expr {$vdd_strip + $supply_strip}]
rect m2 0 $vdd_strip $width $vdd_top
rect nsd 0.3 [expr {$vdd_strip + 0.3}] [expr {$width - 0.3}] [expr {$vdd_top - 0.3}]
rect m1 0.35 [expr {$vdd_strip + 0.35}] [expr {$width - 0.35}] [expr {$vdd_top - 0.35}]
rect nsc 0.4 [expr {$vdd_top - 0.56}] [expr {$width - 0.4}] [expr {$vdd_top - 0.4}]
rect via1 0.4 [expr {$vdd_strip + 0.4}] [expr {$width - 0.4}] [expr {$vdd_strip + 0.6}]

rect m2 0 0 $width $supply_strip
rect psd 0.3 0.3 [expr {$width - 0.3}] [expr {$supply_strip - 0.3}]
rect m1 0.35 0.35 [expr {$width - 0.35}] [expr {$supply_strip - 0.35}]
rect psc 0.4 0.4 [expr {$width - 0.4}] 0.56
rect via1 0.4 [expr {$supply_strip - 0.6}] [expr {$width - 0.4}] [expr {$supply_strip - 0.4}]

foreach left [list 0 [expr {$width - $frame}]] {
    set right [expr {$left + $frame}]
    rect m2 $left $well_bottom $right $height
    rect nsd [expr {$left + 0.3}] [expr {$well_bottom + 0.3}] [expr {$right - 0.3}] [expr {$vdd_top - 0.3}]
    rect m1 [expr {$left + 0.35}] [expr {$well_bottom + 0.35}] [expr {$right - 0.35}] [expr {$vdd_top - 0.35}]
    rect m2 $left 0 $right $frame_top
    rect psd [expr {$left + 0.3}] 0.3 [expr {$right - 0.3}] [expr {$frame_top - 0.3}]
    rect m1 [expr {$left + 0.35}] 0.35 [expr {$right - 0.35}] [expr {$frame_top - 0.35}]
}
foreach left [list 0.4 [expr {$width - 0.56}]] {
    rect nsc $left [expr {$well_bottom + 0.4}] [expr {$left + 0.16}] [expr {$vdd_top - 0.4}]
    rect psc $left 0.4 [expr {$left + 0.16}] [expr {$frame_top - 0.4}]
}
foreach left [list 0.8 [expr {$width - 1.0}]] {
    rect via1 $left [expr {$well_bottom + 0.4}] [expr {$left + 0.2}] [expr {$vdd_strip + 0.6}]
    rect via1 $left [expr {$supply_strip - 0.6}] [expr {$left + 0.2}] [expr {$frame_top - 0.4}]
}

# BUSES
# Each bus spans the links that tap it. The vcn lines run on to the right edge for the test mux.

set taps {}
foreach unit $columns {
    set x [column_left $unit]
    set k [branch $unit]
    foreach name [list gp[leg $unit] gn[leg $unit] vcp$k vcn$k] {
        dict lappend taps $name [expr {$x + $gate_link}]
    }
    dict lappend taps out[leg $unit]_i [expr {$x + $output_link}]
}

dict for {name band} $buses {
    set points [lsort -real [dict get $taps $name]]
    set right [expr {[lindex $points end] + 0.4}]
    if {[string match vcn* $name]} {
        set right $width
    }
    rect m2 [expr {[lindex $points 0] - 0.4}] [lindex $band 0] $right [lindex $band 1]
}

# COLUMN LINKS
# Metal3 from each gate strap to its bus, from the pCG drains across the channel to the nCG drains,
# and from the CS rails to the supply strips

set vdd_via [expr {$vdd_top - 0.3}]
set vss_via 0.3

foreach unit $columns {
    set x [column_left $unit]
    set k [branch $unit]
    set side [leg $unit]

    foreach name {pcs pcg ncg ncs} bus [list gp$side vcp$k vcn$k gn$side] {
        link [expr {$x + $gate_link}] [middle [gate_band $name]] [bus_middle $bus]
    }

    set output [expr {$x + $output_link}]
    link $output [middle [band ncg drain]] [middle [band pcg drain]]
    via2 $output [bus_middle out${side}_i]

    set supply [expr {$x + $supply_link}]
    link $supply [middle [band pcs source]] $vdd_via
    link $supply [middle [band ncs source]] $vss_via
}

# PORTS

set index 0
foreach name {gnp gpp gnn gpn outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3} {
    pin $name metal2 [expr {[lindex [lsort -real [dict get $taps $name]] 0] - 0.2}] [bus_middle $name] [incr index]
}
pin vdd metal2 [expr {$width / 2.0}] [expr {$vdd_top - 0.2}] [incr index]
pin vss metal2 [expr {$width / 2.0}] 0.2 [incr index]

# OUTPUT

file mkdir [file dirname $gds_file]
select top cell
gds write $gds_file
quit -noprompt

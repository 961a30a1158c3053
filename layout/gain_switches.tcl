set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build layout gain_switches.gds]

drc off
units microns

source [file join $root layout place.tcl]

# BRANCH CONNECTIONS
# Each branch's enable, inputs and output lines, by the bus or line that each one lands on. Any
# entry can name any bus of the connection band.

set connections {
    0 {en en0 vcn vcn vcp vcp vcnk vcn0 vcpk vcp0}
    1 {en en1 vcn vcn vcp vcp vcnk vcn1 vcpk vcp1}
    2 {en en2 vcn vcn vcp vcp vcnk vcn2 vcpk vcp2}
    3 {en en3 vcn vcn vcp vcp vcnk vcn3 vcpk vcp3}
}

# The band under the branches, from the top. The lines leave on the right in the core's channel
# order and the inputs enter on the left. Supply buses lie above vcp0 and on both sides of the
# vcn and vcp inputs, so every line has two neighbours at the same spacing and the inputs see
# neither a line nor an enable.
set band {vss vcp0 vcp1 vcp2 vcp3 vcn3 vcn2 vcn1 vcn0 vdd vcn vcp vss en0 en1 en2 en3}

# BRANCH ROW
# One row of devices, each given by its left strip, gate and right strip nets. Multi-finger
# devices give drain, gate and source, and are strapped on Metal2 as in the core. Supply nets drop
# to the rails under the row and every other net rises to its track in the channel above it.

set devices {
    XMNT  {kind sg13_lv_pmos w 4   l 0.13 nf 30 nets {tn ensb vdd}}
    XMNP  {kind sg13_lv_pmos w 4   l 0.13 nets {vcn ensb vcnk}}
    XMNN  {kind sg13_lv_nmos w 2   l 0.13 nets {vcn ens vcnk}}
    XMNO  {kind sg13_lv_nmos w 2   l 0.13 nets {vcnk park2 vss}}
    XMNK  {kind sg13_lv_nmos w 0.3 l 2    nets {tn park2 vcp}}
    XMIN  {kind sg13_lv_nmos w 0.5 l 0.13 nets {enb en vss}}
    XMSN  {kind sg13_lv_nmos w 0.3 l 3.3  nets {ensb en vss}}
    XMTN  {kind sg13_lv_nmos w 2   l 0.13 nets {ens enb vss}}
    XMQN1 {kind sg13_lv_nmos w 1   l 0.13 nets {park en vss}}
    XMQN2 {kind sg13_lv_nmos w 1   l 0.13 nets {park ens vss}}
    XMRN  {kind sg13_lv_nmos w 0.3 l 3.3  nets {parkb park vss}}
    XMUN  {kind sg13_lv_nmos w 1   l 0.13 nets {park2 parkb vss}}
    XMPN  {kind sg13_lv_nmos w 2   l 0.13 nets {vcp ens vcpk}}
    XMPT  {kind sg13_lv_nmos w 4   l 0.13 nf 15 nets {tp ens vss}}
    XMIP  {kind sg13_lv_pmos w 1   l 0.13 nets {enb en vdd}}
    XMSP  {kind sg13_lv_pmos w 2   l 0.13 nets {ensb en vdd}}
    XMTP  {kind sg13_lv_pmos w 1   l 3.3  nets {ens enb vdd}}
    XMQP1 {kind sg13_lv_pmos w 0.5 l 3.3  nets {pq en vdd}}
    XMQP2 {kind sg13_lv_pmos w 0.5 l 3.3  nets {park ens pq}}
    XMRP  {kind sg13_lv_pmos w 2   l 0.13 nets {parkb park vdd}}
    XMUP  {kind sg13_lv_pmos w 2   l 0.13 nets {park2 parkb vdd}}
    XMPK  {kind sg13_lv_pmos w 0.6 l 2    nets {tp parkb vcn}}
    XMPO  {kind sg13_lv_pmos w 4   l 0.13 nets {vcpk parkb vdd}}
    XMPP  {kind sg13_lv_pmos w 4   l 0.13 nets {vcp ensb vcpk}}
}

# Channel tracks from the bottom, with the cap nets on top under the capacitor tabs. Neighbouring
# tracks move the same way at an enable (en, ens and parkb rise, enb, ensb, park and park2 fall),
# since a neighbour swinging the other way slows the timed edges. Free tracks ("-") part the two
# groups, the inputs and the cap nets.
set tracks {en ens parkb - enb ensb park park2 pq - vcn vcp - tp vcpk - tn vcnk}

# Branch ports, which leave the cell at its bottom edge on Metal3 columns at the left. The line
# ports are wider, with four-cut vias, since they are in series with the decaps.
set ports {vcn 0.3 vcp 0.3 en 0.3 vcnk 0.72 vcpk 0.72}

proc value {name key} {
    global devices
    set device [dict get $devices $name]
    if {[dict exists $device $key]} {
        return [dict get $device $key]
    }
    return [dict get {nf 1} $key]
}

# The generator's strips are 0.3 um wide at a pitch of l + 0.38 um, from 0.15 um inside the
# diffusion
proc strip_pitch {name} {
    return [expr {[value $name l] + 0.38}]
}

proc diffusion_width {name} {
    return [expr {0.3 + [value $name nf] * [strip_pitch $name]}]
}

# VERTICAL STACK

set vss_rail {0.0 1.0}
set vdd_rail {1.4 2.4}
set tap_strip {2.9 4.1}
set row_bottom 5.0
set channel_bottom 9.8
set track_pitch 0.8
set track_width 0.3
set channel_top [expr {$channel_bottom + [llength $tracks] * $track_pitch}]
set cap_bottom [expr {$channel_top + 1.0}]

proc track_middle {net} {
    global tracks channel_bottom track_pitch track_width
    set index [lsearch $tracks $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {$channel_bottom + $index * $track_pitch + $track_width / 2.0}]
}

proc rail_middle {net} {
    global vss_rail vdd_rail
    return [middle [set ${net}_rail]]
}

# A Via2 of four cuts on a Metal2 pad, or a single one for a narrow column
proc port_via {x y column_width} {
    if {$column_width > 0.5} {
        rect m2 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        rect via2 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        via2 $x $y
    }
}

# A Metal3 column from y1 to y2 at x, with Via2 at both ends
proc column {net x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    port_via $x $y1 $width
    port_via $x $y2 $width
}

set reach {}

# Joins a terminal on Metal2 at x, y to its rail or track
proc connect {net x y {width 0.3}} {
    global reach
    if {$net in {vdd vss}} {
        column $net $x $y [rail_middle $net] $width
    } else {
        column $net $x $y [track_middle $net] $width
        dict lappend reach $net $x
    }
}

# BRANCH CELL

load gain_branch
set cursor 0.5
set port_x {}
dict for {net column_width} $ports {
    set x [expr {$cursor + $column_width / 2.0}]
    dict set port_x $net $x
    set y [track_middle $net]
    rect m3 [expr {$x - $column_width / 2.0}] 0 [expr {$x + $column_width / 2.0}] [expr {$y + $column_width / 2.0}]
    port_via $x $y $column_width
    dict lappend reach $net $x
    set cursor [expr {$cursor + $column_width + ($net eq "vcp" ? 1.0 : 0.4)}]
}
set cursor [expr {$cursor + 1.5}]

set group_kind ""
set groups {}
set placed {}

# Single-finger devices take their strips out sideways on Metal2 jogs at the bottom of the
# diffusion, so the three columns of a device never meet. The gate column stands on the
# generator's gate pad, which gets a wider top to meet the Metal2 area rule. Short gates get
# Metal1 jogs and no strip vias, since the generator's strip pads of a 0.5 um finger lie closer
# than the Metal2 space to its gate pad.
proc short_strips {name} {
    return [expr {[value $name w] < 0.58 && [value $name l] < 0.42}]
}

proc single {name x} {
    global row_bottom
    set width [diffusion_width $name]
    set top [expr {$row_bottom + [value $name w]}]
    lassign [value $name nets] left gate right
    set jog_top [expr {$row_bottom + 0.29}]
    set jog_middle [expr {$row_bottom + 0.145}]
    if {[short_strips $name]} {
        foreach inner [list [expr {$x + 0.3}] [expr {$x + $width - 0.3}]] outer [list [expr {$x - 0.55}] [expr {$x + $width + 0.55}]] {
            rect m1 [expr {min($inner, $outer - 0.2)}] [expr {$row_bottom - 0.05}] [expr {max($inner, $outer + 0.2)}] [expr {$row_bottom + 0.34}]
            rect m2 [expr {$outer - 0.25}] [expr {$row_bottom - 0.05}] [expr {$outer + 0.25}] [expr {$row_bottom + 0.35}]
            rect via1 [expr {$outer - 0.1}] [expr {$jog_middle - 0.1}] [expr {$outer + 0.1}] [expr {$jog_middle + 0.1}]
        }
    } else {
        rect m2 [expr {$x - 0.75}] $row_bottom [expr {$x + 0.25}] $jog_top
        rect m2 [expr {$x + $width - 0.25}] $row_bottom [expr {$x + $width + 0.75}] $jog_top
    }
    if {[value $name w] < 0.45} {
        rect m1 [expr {$x - 0.2}] [expr {$row_bottom + 0.045}] [expr {$x + 0.3}] [expr {$row_bottom + 0.255}]
        rect m1 [expr {$x + $width - 0.3}] [expr {$row_bottom + 0.045}] [expr {$x + $width + 0.2}] [expr {$row_bottom + 0.255}]
    }
    if {[value $name l] < 0.42} {
        rect m2 [expr {$x + 0.005}] [expr {$top + 0.3}] [expr {$x + 0.805}] [expr {$top + 0.55}]
    }
    connect $left [expr {$x - 0.55}] $jog_middle
    connect $right [expr {$x + $width + 0.55}] $jog_middle
    connect $gate [expr {$x + $width / 2.0}] [expr {$top + 0.22}]
}

# The generator's via coverage is either centred or anchored at the top of the strips, so the
# drains take its top 40 % and the source vias are drawn here over the bottom 40 %.
proc multiple {name x} {
    global row_bottom
    set width [diffusion_width $name]
    set fingers [value $name nf]
    set top [expr {$row_bottom + [value $name w]}]
    set span [expr {0.4 * ([value $name w] - 0.36)}]
    lassign [value $name nets] drain gate source
    set last_drain [expr {$fingers - $fingers % 2}]
    set last_source [expr {$fingers - 1 + $fingers % 2}]
    set source_band [list [expr {$row_bottom + 0.23}] [expr {$row_bottom + 0.33 + $span}]]
    set drain_band [list [expr {$top - 0.33 - $span}] [expr {$top - 0.23}]]
    rect m2 [expr {$x + 0.05}] [lindex $drain_band 0] [expr {$x + 0.25 + $last_drain * 0.51}] [lindex $drain_band 1]
    rect m2 [expr {$x + 0.56}] [lindex $source_band 0] [expr {$x + 0.25 + $last_source * 0.51}] [lindex $source_band 1]
    for {set strip 1} {$strip <= $last_source} {incr strip 2} {
        set centre [expr {$x + 0.15 + $strip * 0.51}]
        rect via1 [expr {$centre - 0.1}] [expr {[lindex $source_band 0] + 0.05}] [expr {$centre + 0.1}] [expr {[lindex $source_band 1] - 0.05}]
    }

    set centre [expr {$top + 0.22}]
    rect m2 [expr {$x + 0.305}] [expr {$centre - 0.13}] [expr {$x + $width - 0.305}] [expr {$centre + 0.26}]
    rect m1 [expr {$x + 0.19}] [expr {$centre - 0.105}] [expr {$x + $width - 0.19}] [expr {$centre + 0.105}]

    # The plate switches carry a line's whole decap current, so each strap has several wide columns
    foreach share {0.1 0.3 0.5 0.7 0.9} {
        connect $source [expr {$x + $share * $width}] [middle $source_band] 0.72
    }
    foreach share {0.2 0.4 0.6 0.8} {
        connect $drain [expr {$x + $share * $width}] [middle $drain_band] 0.72
    }
    connect $gate [expr {$x + 0.5 * $width}] [expr {$centre + 0.05}]
}

dict for {name device} $devices {
    set kind [dict get $device kind]
    if {$kind ne $group_kind} {
        if {$group_kind ne ""} {
            lappend groups [list $group_kind $group_left [expr {$cursor - 0.35}]]
            set cursor [expr {$cursor + 2.5}]
        }
        set group_kind $kind
        set group_left $cursor
    }
    set fingers [value $name nf]
    set parameters [list w [value $name w] l [value $name l] nf $fingers topc 1 botc 0 doports 0]
    if {$fingers == 1 && [short_strips $name]} {
        lappend parameters viasrc 0 viadrn 0
    }
    if {$fingers > 1} {
        lappend parameters viasrc 0 viadrn -40
        set x [expr {$cursor + 0.5}]
        device $name $kind $parameters $x $row_bottom
        multiple $name $x
        dict set placed $name [list $x [diffusion_width $name]]
        set cursor [expr {$x + [diffusion_width $name] + 0.5}]
    } else {
        set x [expr {$cursor + 0.75}]
        device $name $kind $parameters $x $row_bottom
        single $name $x
        set cursor [expr {$x + [diffusion_width $name] + 0.75 + 0.35}]
    }
}
lappend groups [list $group_kind $group_left [expr {$cursor - 0.35}]]
set row_right $cursor

# CAPACITORS
# Each line's two units abut, so their bottom plates join, and one TopMetal1 plate spans both. Both
# plates reach their tracks straight above the line's plate switch, the bottom plate on one of its
# drain columns, so its current stays off the tracks. The bottom plate drops on a Metal5 tab, and
# the top plate through TopVia1 on a Metal5 island below the bottom plate's edge, clear of the
# Via4 keep-out of the MIM.

set unit 25.5
set cap_cell [expr {$unit + 1.2}]
set pair_width [expr {2 * $cap_cell}]
set pair_gap 2.0
set width [expr {max($row_right, 2 * $pair_width + $pair_gap + 2.0)}]
set cap_left [expr {($width - 2 * $pair_width - $pair_gap) / 2.0}]

# Via2 to Via4 of four cuts each from a track to Metal5, and TopVia1 on top for a top plate
proc stack {net x y top} {
    rect m2 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    rect m3 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    rect m4 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    if {$top eq "m6"} {
        rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

foreach line {n p} index {0 1} switch {XMNT XMPT} offset {1.5 0.6} {
    set left [expr {$cap_left + $index * ($pair_width + $pair_gap)}]
    foreach copy {1 2} {
        box values [expr {$left + ($copy - 1) * $cap_cell}] $cap_bottom [expr {$left + ($copy - 1) * $cap_cell}] $cap_bottom
        magic::gencell sg13g2::cap_cmim XC[string toupper $line]$copy {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $unit l $unit doports 0]]
    }
    rect m6 [expr {$left + 0.8}] [expr {$cap_bottom + 0.8}] [expr {$left + $pair_width - 0.8}] [expr {$cap_bottom + $cap_cell - 0.8}]
    lassign [dict get $placed $switch] switch_x switch_width

    set plate t$line
    set x [expr {$switch_x + 0.6 * $switch_width}]
    set y [track_middle $plate]
    stack $plate $x $y m5
    rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$cap_bottom + 0.1}]
    dict lappend reach $plate $x

    # The top plate's stack stands clear of the drain columns, which end just under its track
    set line_net vc${line}k
    set x [expr {$switch_x + $offset}]
    set y [track_middle $line_net]
    stack $line_net $x $y m6
    rect m6 [expr {$x - 0.9}] [expr {$y - 0.75}] [expr {$x + 0.9}] [expr {$cap_bottom + 1.5}]
    dict lappend reach $line_net $x
}

# TRACKS

dict for {net points} $reach {
    set points [lsort -real $points]
    set y [track_middle $net]
    rect m2 [expr {[lindex $points 0] - 0.25}] [expr {$y - $track_width / 2.0}] [expr {[lindex $points end] + 0.25}] [expr {$y + $track_width / 2.0}]
}

# RAILS, WELLS AND TAPS
# The taps under each group reach their rail on Metal1, passing under the other rail.

foreach net {vss vdd} {
    rect m2 0 [lindex [set ${net}_rail] 0] $width [lindex [set ${net}_rail] 1]
}

lassign $tap_strip tap_low tap_high
foreach group $groups {
    lassign $group kind left right
    if {$kind eq "sg13_lv_pmos"} {
        rect nwell [expr {$left - 0.5}] [expr {$tap_low - 0.3}] [expr {$right + 0.5}] [expr {$channel_bottom - 0.1}]
        set implant nsd
        set contact nsc
        set rail vdd
    } else {
        set implant psd
        set contact psc
        set rail vss
    }
    set left [expr {$left + 0.2}]
    set right [expr {$right - 0.2}]
    rect $implant $left $tap_low $right $tap_high
    rect m1 [expr {$left + 0.05}] [expr {[lindex [set ${rail}_rail] 0] + 0.1}] [expr {$right - 0.05}] [expr {$tap_high - 0.05}]
    rect $contact [expr {$left + 0.1}] [expr {[middle $tap_strip] - 0.08}] [expr {$right - 0.1}] [expr {[middle $tap_strip] + 0.08}]
    set y [rail_middle $rail]
    rect via1 [expr {$left + 0.1}] [expr {$y - 0.1}] [expr {$right - 0.1}] [expr {$y + 0.1}]
}
set branch_width $width

# MACRO

load gain_switches
set margin 2.0
set band_top -1.0
set block_width [expr {2 * $margin + 4 * $branch_width}]

# The output lines are 1 um wide to keep the series resistance of the decaps down. Buses are
# 0.4 um apart.
set buses {}
set cursor $band_top
foreach net $band {
    set bus_width [expr {[string match vc?? $net] ? 1.0 : $track_width}]
    lappend buses [list $net [expr {$cursor - $bus_width}] $cursor]
    set cursor [expr {$cursor - $bus_width - 0.4}]
}

# A route lands on the first bus of its net
proc bus_span {net} {
    global buses
    foreach bus $buses {
        if {[lindex $bus 0] eq $net} {
            return [lrange $bus 1 2]
        }
    }
    error "no bus $net"
}

proc bus_middle {net} {
    return [middle [bus_span $net]]
}

foreach branch {0 1 2 3} {
    set left [expr {$margin + $branch * $branch_width}]
    box values $left 0 $left 0
    getcell gain_branch child 0 0 parent $left 0
}

foreach bus $buses {
    lassign $bus net low high
    rect m2 0 $low $block_width $high
}
foreach net {vss vdd} {
    rect m2 0 [lindex [set ${net}_rail] 0] $block_width [lindex [set ${net}_rail] 1]
}

# The supply buses join the rails in the left margin
set x 0.4
foreach bus $buses {
    lassign $bus net low high
    if {$net in {vdd vss}} {
        column $net $x [rail_middle $net] [middle [list $low $high]]
        set x [expr {$x + 0.6}]
    }
}

dict for {branch entries} $connections {
    dict for {port column_width} $ports {
        set bus [dict get $entries $port]
        set x [expr {$margin + $branch * $branch_width + [dict get $port_x $port]}]
        set y [bus_middle $bus]
        lassign [bus_span $bus] low high
        set half [expr {min($column_width, $high - $low) / 2.0}]
        rect m3 [expr {$x - $column_width / 2.0}] [expr {$y - $half}] [expr {$x + $column_width / 2.0}] 0.2
        port_via $x $y [expr {2 * $half}]
    }
}

# PORTS

set index 0
foreach name {en0 en1 en2 en3 vcn vcp} {
    pin $name metal2 0.1 [bus_middle $name] [incr index]
}
foreach name {vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3} {
    pin $name metal2 [expr {$block_width - 0.1}] [bus_middle $name] [incr index]
}
foreach name {vdd vss} {
    pin $name metal2 [expr {$block_width / 2.0}] [rail_middle $name] [incr index]
}

# OUTPUT

file mkdir [file dirname $gds_file]
select top cell
gds write $gds_file
quit -noprompt

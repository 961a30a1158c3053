# Placement and paint procedures that every block's layout script sources. Units are microns on
# the 5 nm grid of the kit.

# GRID AND PAINT

proc lower {value} {
    return [format %.3f [expr {floor($value / 0.005 + 1e-6) * 0.005}]]
}

proc upper {value} {
    return [format %.3f [expr {ceil($value / 0.005 - 1e-6) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [lower $x1] [lower $y1] [upper $x2] [upper $y2]
    paint $layer
}

# A 0.2 um Via2 centred on x, y
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A Metal3 link between two Via2 at x, from y1 to y2
proc link {x y1 y2 {half 0.15}} {
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
    via2 $x $y1
    via2 $x $y2
}

proc middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

# A label on metal, so the extracted netlist keeps the schematic's name of an inner net
proc name {net layer x y} {
    box values [lower $x] [lower $y] [lower $x] [lower $y]
    label $net c $layer
}

# Ports are labels on metal in the top cell, numbered in the order of the .subckt line
proc pin {net layer x y index} {
    name $net $layer $x $y
    port make $index
}

# DEVICES
# A MOS device is placed by the lower left corner of its diffusion. Its cell is made on a free spot
# first and measured there, since the cell outline also holds the well and the gate contacts. With
# sign -1 the cell is turned upside down and placed as the mirror image about y = 0 of where sign 1
# would place it.

set staging -100
set diffusion_of {sg13_lv_pmos pdiff sg13_lv_nmos ndiff}

proc device {name kind parameters x y {sign 1}} {
    global staging diffusion_of
    box values $staging $staging $staging $staging
    magic::gencell sg13g2::$kind $name {*}[dict merge [sg13g2::${kind}_defaults] $parameters]
    select cell $name
    if {$sign < 0} {
        upsidedown
        select cell $name
    }
    set outline [box values]
    select clear
    box values {*}$outline
    select area [dict get $diffusion_of $kind]
    lassign [select bbox] left low right high
    select clear
    select cell $name
    set target [expr {$sign > 0 ? $y : -$y - ($high - $low)}]
    move to [expr {$x - ($left - [lindex $outline 0])}] [expr {$target - ($low - [lindex $outline 1])}]
    select clear
}

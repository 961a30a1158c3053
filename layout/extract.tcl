# The drawn block named by the environment's CELL, from build/layout/CELL.gds into
# build/layout/CELL.pex.spice, with the port order of cells/CELL.spice
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "CELL names no block"
    exit 1
}
set cell $env(CELL)
set folder [file join $root build layout]
set gds_file [file join $folder $cell.gds]
set raw_file [file join $folder $cell.magic.spice]
set netlist_file [file join $folder $cell.pex.spice]
set schematic_file [file join $root cells $cell.spice]

# FLAT EXTRACTION
# The drawn cell is renamed and flattened into a new cell of its name, so coupling between the
# generator's cells and the wiring is found as on one plane. Capacitance only, down to the smallest
# coupling.

file delete -force $raw_file $netlist_file
gds read $gds_file
cellname rename $cell ${cell}_drawn
load ${cell}_drawn
select top cell
flatten $cell
load $cell
extract path $folder
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $folder -o $raw_file $cell

# PORTS AND DEVICES
# The flattened cell keeps its labels as net names but not as ports, so the port list is taken
# from the schematic. Magic writes one MOS for each finger, and the kit divides a device's fringe
# capacitance by its ng, so the fingers that share all four nets are merged back into one device
# of ng fingers with their summed junctions. Each gets pre_layout=1, since Magic adds no
# gate-to-contact capacitance.

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $value -> mantissa unit] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * ($unit eq "" ? 1.0 : [dict get $scale $unit])}]
    }
    error "unreadable value $value"
}

# Adds amount to the entry of a nested dictionary at path, which starts from zero
proc tally {name path amount} {
    upvar 1 $name table
    set sum [expr {[dict exists $table {*}$path] ? [dict get $table {*}$path] : 0}]
    dict set table {*}$path [expr {$sum + $amount}]
}

set ports {}
foreach line [split [read_file $schematic_file] "\n"] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> names]} {
        set ports $names
    }
}
if {[llength $ports] == 0} {
    puts stderr "no .subckt $cell in $schematic_file"
    exit 1
}

set lines {}
set devices [dict create]
set fingers 0
set nets {}
set wired {}
foreach line [split [read_file $raw_file] "\n"] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s*\$" $line]} {
        lappend lines ".subckt $cell $ports"
    } elseif {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> drain gate source bulk model values]} {
        set parameters [dict create]
        foreach pair $values {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                error "unreadable device parameter '$pair' in: $line"
            }
            dict set parameters $key [number $value]
        }
        foreach key {w l as ad ps pd} {
            if {![dict exists $parameters $key]} {
                error "device without $key in: $line"
            }
        }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$ends [dict get $parameters w] [dict get $parameters l]]
        foreach node [list $source $drain] area [list as ad] perimeter [list ps pd] {
            tally devices [list $key area $node] [dict get $parameters $area]
            tally devices [list $key perimeter $node] [dict get $parameters $perimeter]
        }
        tally devices [list $key fingers] 1
        incr fingers
        lappend nets $drain $gate $source $bulk
        lappend wired $drain $gate $source $bulk
    } elseif {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> a b]} {
        lappend nets $a $b
        lappend lines $line
    } elseif {[regexp {^X} $line]} {
        # Capacitors and resistors of the kit pass as Magic writes them: nodes, then the model
        set words [regexp -all -inline {\S+} $line]
        set first [lsearch -regexp $words {=}]
        if {$first < 3} {
            error "unreadable device line: $line"
        }
        lappend nets {*}[lrange $words 1 [expr {$first - 2}]]
        lappend wired {*}[lrange $words 1 [expr {$first - 2}]]
        lappend lines $line
    } elseif {![regexp -nocase {^\.ends} $line]} {
        lappend lines $line
    }
}
foreach port $ports {
    if {$port ni $nets} {
        puts stderr "port $port names no extracted net"
        exit 1
    }
}
# FLOATING NODES
# Magic gives each rhigh body a node of its own that only capacitors reach, which leaves the
# simulator a singular matrix. Capacitors on a node that no device or port touches are dropped.

set kept {}
set dropped 0.0
foreach line $lines {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value] && ($a ni $wired && $a ni $ports || $b ni $wired && $b ni $ports)} {
        set dropped [expr {$dropped + [number $value]}]
    } else {
        lappend kept $line
    }
}
set lines $kept

if {[dict size $devices] == 0} {
    puts stderr "no MOS in $raw_file"
    exit 1
}

set index 0
dict for {key device} $devices {
    lassign $key model gate bulk drain source width length
    set count [dict get $device fingers]
    lappend lines [format "XM%d %s %s %s %s %s w=%.4gu l=%.4gu ng=%d as=%.5gp ad=%.5gp ps=%.5gu pd=%.5gu pre_layout=1" \
        [incr index] $drain $gate $source $bulk $model [expr {$width * $count * 1e6}] [expr {$length * 1e6}] $count \
        [expr {[dict get $device area $source] * 1e12}] [expr {[dict get $device area $drain] * 1e12}] \
        [expr {[dict get $device perimeter $source] * 1e6}] [expr {[dict get $device perimeter $drain] * 1e6}]]
}
lappend lines ".ends $cell"

set handle [open $netlist_file w]
puts $handle "* $cell with Magic's wiring capacitance and the kit's pre_layout=1 devices, written by layout/extract.tcl"
puts $handle [join [lrange $lines 1 end] "\n"]
close $handle
puts "$fingers fingers merged into $index devices in $netlist_file"
puts [format "%.2f fF on floating nodes dropped" [expr {$dropped * 1e15}]]
quit -noprompt

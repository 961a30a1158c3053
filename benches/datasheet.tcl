# Rows table of the datasheet from one sign-off run: each row's limit, status and value at every corner
# Usage: tclsh benches/datasheet.tcl RUN_DIR DATASHEET REVISION CONFIG...
# RUN_DIR is build/signoff/NAME of the run, and CONFIG the configuration files that name each row's
# figure. The table replaces the lines between the two rows markers of DATASHEET.
package require json
source [file join [file dirname [info script]] measure.tcl]

set configs [lassign $argv run datasheet revision]
if {[llength $configs] == 0} {
    error "usage: datasheet.tcl RUN_DIR DATASHEET REVISION CONFIG..."
}
set corners {typ slow_hot slow_cold fast_cold}

# SOURCES
# What each figure is simulated on, by figure and then by bench. Every other row is the macro with its
# drawn blocks extracted and the others on their schematics.
set sources {
    ac.stack_margin_mv "schematic units at the extracted macro's bias"
    model "model against the macro, drawn blocks extracted"
    logic "RTL and model in Icarus"
    flow "routed logic"
}
set figures [dict create]
foreach config $configs {
    foreach {- name figure} [regexp -all -inline {name = "([^"]+)"\s*\nfigure = "([^"]+)"} [measure::read_text $config]] {
        dict set figures $name $figure
    }
}

proc source_of {name} {
    if {![dict exists $::figures $name]} {
        error "no configuration names the figure of row $name"
    }
    set figure [dict get $::figures $name]
    foreach key [list $figure [lindex [split $figure .] 0]] {
        if {[dict exists $::sources $key]} {
            return [dict get $::sources $key]
        }
    }
    return "macro, drawn blocks extracted"
}

# VALUES
# One line a row and corner (or mismatch sample): row, where, value, unit, netlist
set values [dict create]
set lines [split [string trim [measure::read_text [file join $run spec values.csv]]] "\n"]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "values.csv starts with '[lindex $lines 0]'"
}
foreach line [lrange $lines 1 end] {
    set fields [split $line ,]
    if {[llength $fields] != 5} {
        error "values.csv: unreadable line '$line'"
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        error "values.csv: '$value' of $row at $where is not a number"
    }
    dict lappend values $row [list $where $value $unit $netlist]
}

# LIMITS AND STATUS
# The spec check's items give each row's status and its limit in parentheses
set report [json::json2dict [measure::read_text [file join $run report.json]]]
set rows {}
foreach item [dict get $report checks spec items] {
    set name [dict get $item name]
    if {$name eq "corners"} {
        continue
    }
    set limit ""
    regexp {\((at (least|most)[^)]*)\)} [dict get $item text] -> limit
    lappend rows [list $name [dict get $item status] $limit]
}
if {[llength $rows] == 0} {
    error "the run has no rows"
}

proc cell {value unit} {
    format "%.4g %s" $value $unit
}

# TABLE
set table [list "| Row | Limit | [join $corners { | }] | Other runs | Source | Status |" \
    "|---|---|[string repeat {---|} [llength $corners]]---|---|---|"]
foreach row $rows {
    lassign $row name status limit
    set cells {}
    set extra {}
    set unit ""
    if {[dict exists $values $name]} {
        foreach corner $corners {
            set found "-"
            foreach entry [dict get $values $name] {
                lassign $entry where value unit netlist
                if {$where eq $corner} {
                    set found [cell $value $unit]
                }
            }
            lappend cells $found
        }
        foreach entry [dict get $values $name] {
            lassign $entry where value unit netlist
            if {$where ni $corners} {
                lappend extra $entry
            }
        }
    } else {
        set cells [lrepeat [llength $corners] "-"]
    }
    set extra_cell "-"
    if {[llength $extra] > 0} {
        set numbers [lmap entry $extra {lindex $entry 1}]
        set extra_cell "[cell [tcl::mathfunc::min {*}$numbers] $unit] to [cell [tcl::mathfunc::max {*}$numbers] $unit] ([llength $extra] runs)"
    }
    if {$limit ne ""} {
        set limit "$limit $unit"
    }
    lappend table "| $name | [string trim $limit] | [join $cells { | }] | $extra_cell | [source_of $name] | $status |"
}

# DATASHEET
set text [measure::read_text $datasheet]
set begin "<!-- rows: written by benches/datasheet.tcl from the sign-off run of revision"
set end "<!-- end of rows -->"
set first [string first "<!-- rows:" $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "$datasheet has no rows markers"
}
set head [string range $text 0 [expr {$first - 1}]]
set tail [string range $text [expr {$last + [string length $end]}] end]
set handle [open $datasheet w]
puts -nonewline $handle "$head$begin $revision -->\n[join $table \n]\n$end$tail"
close $handle

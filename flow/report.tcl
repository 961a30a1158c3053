package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval flow {
    # Rules that the kit's minimal deck runs under its densityRules switch. They hold the global
    # and 800 um window densities of a whole chip after its fill, which the kit's filler only
    # places inside a seal ring, so their markers on the bare block are counted apart.
    variable density_rules {
        AFil.g/g1 AFil.g2/g3 GFil.g
        M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
        M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k
        TM1.c/d TM2.c/d LBE.i
    }
}

proc flow::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc flow::count {value what} {
    if {![regexp {^[0-9]+$} $value]} {
        error "$what is not a count: '$value'"
    }
    scan $value %d
}

# Variables printed by the flow's print-NAME targets, as "NAME: value"
proc flow::make_variables {text names} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow gives no $name"
        }
    }
    return $values
}

# One value of a stage's metrics JSON
proc flow::metric {text name} {
    if {[catch {json::json2dict $text} metrics]} {
        error "metrics are not JSON: $metrics"
    }
    if {![dict exists $metrics $name]} {
        error "metric $name is missing"
    }
    number [dict get $metrics $name] "metric $name"
}

# The detailed router's violation report lists one "violation type" line for each marker.
proc flow::route_violations {text} {
    set total 0
    foreach line [split $text "\n"] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr total
        }
    }
    return $total
}

# Markers of a KLayout report database, by rule
proc flow::drc_markers {text} {
    if {![regexp {<report-database>} $text] || ![regexp {<items>.*</items>|<items/>} $text]} {
        error "not a KLayout report database"
    }
    set markers [dict create]
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> rule]} {
            error "a marker has no rule"
        }
        set multiplicity 1
        if {[regexp {<multiplicity>([^<]*)</multiplicity>} $body -> value]} {
            set multiplicity [count $value "multiplicity of a $rule marker"]
        }
        dict incr markers $rule $multiplicity
    }
    return $markers
}

# Markers summed over the rules that are (inside 1) or are not (inside 0) in rules
proc flow::marker_sum {markers rules inside} {
    set total 0
    dict for {rule number} $markers {
        if {($rule in $rules) == $inside} {
            incr total $number
        }
    }
    return $total
}

# Worst setup and hold slack of one corner, from the output of flow/timing.tcl
proc flow::slacks {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(setup|hold)_slack_ns = (.*)$} $line -> kind value]} {
            if {[dict exists $found $kind]} {
                error "$kind slack is given twice"
            }
            dict set found $kind [number [string trim $value] "$kind slack"]
        }
    }
    foreach kind {setup hold} {
        if {![dict exists $found $kind]} {
            error "no $kind slack"
        }
        # OpenSTA gives a huge slack where nothing is constrained
        if {abs([dict get $found $kind]) >= 1e6} {
            error "$kind slack [dict get $found $kind] has no constrained path"
        }
    }
    list [dict get $found setup] [dict get $found hold]
}

# The figures of one run: from the flow's reports (reports), its routing metrics (logs) and the
# timing logs of both corners (timing). Markers of the density rules are returned apart.
proc flow::figures {reports logs timing} {
    variable density_rules

    set route [route_violations [measure::read_text [file join $reports 5_route_drc.rpt]]]
    set metrics [measure::read_text [file join $logs 5_2_route.json]]
    set counted [count [metric $metrics detailedroute__route__drc_errors] "routing violations"]
    if {$route != $counted} {
        error "the router's report lists $route violations and its metrics $counted"
    }
    measure::read_text [file join $reports drt_antennas.log]
    set antenna [count [metric $metrics detailedroute__antenna__violating__nets] "antenna violations"]
    set markers [drc_markers [measure::read_text [file join $reports 6_drc.lyrdb]]]
    set drc [marker_sum $markers $density_rules 0]

    set figures [dict create violations [expr {$route + $drc + $antenna}]]
    foreach corner {slow fast} {
        lassign [slacks [measure::read_text [file join $timing timing_$corner.log]]] setup hold
        dict set figures setup_slack_${corner}_ns $setup
        dict set figures hold_slack_${corner}_ns $hold
    }
    dict set figures density_markers [marker_sum $markers $density_rules 1]
    dict set figures density_rules [lsort [lmap rule [dict keys $markers] {
        expr {$rule in $density_rules ? $rule : [continue]}
    }]]
    return $figures
}

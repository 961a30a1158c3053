set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow report.tcl]

set config [file join $root flow config.mk]
set work [file join $root build flow]
set threads 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow_make {log args} {
    set command [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$::config WORK_HOME=$::work \
        NUM_CORES=$::threads {*}$args]
    if {[catch {exec {*}$command >& $log}]} {
        fail "make [join $args] failed, see $log"
    }
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the flow's folder"
}
set start [clock seconds]

# FLOW
# Every run starts from an empty work folder, so no stage is taken from an earlier run. The flow's
# lvs target is left out because it does not work as installed: the platform names no LVS deck,
# and the platform's own deck reads its layout under another name than the target passes.
file delete -force $work
file mkdir $work
flow_make [file join $work finish.log] finish
flow_make [file join $work drc.log] drc

set names {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES OPENROAD_EXE}
set variables_log [file join $work variables.log]
flow_make $variables_log -s {*}[lmap name $names {string cat print- $name}]

if {[catch {
    set variables [flow::make_variables [measure::read_text $variables_log] $names]
    set results [dict get $variables RESULTS_DIR]
    set openroad [list [dict get $variables OPENROAD_EXE] -no_init -no_splash -exit]

    # TIMING
    # Each corner is timed alone by the flow's own openroad, with the corner's Liberty, the flow's
    # extraction and the SDC as written.
    foreach corner {slow fast} {
        set ::env(FLOW_LIBERTY) [dict get $variables [string toupper $corner]_LIB_FILES]
        set ::env(FLOW_ODB) [file join $results 6_final.odb]
        set ::env(FLOW_SPEF) [file join $results 6_final.spef]
        set ::env(FLOW_SDC) [file join $root flow seiga_ctrl.sdc]
        set ::env(FLOW_PATHS) [file join $work paths_$corner.rpt]
        set log [file join $work timing_$corner.log]
        if {[catch {exec {*}$openroad [file join $root flow timing.tcl] >& $log}]} {
            error "openroad failed at the $corner corner, see $log"
        }
    }

    set figures [flow::figures [dict get $variables REPORTS_DIR] [dict get $variables LOG_DIR] $work]
} message]} {
    fail $message
}

# FIGURES
if {[dict get $figures density_markers] > 0} {
    puts "flow: [dict get $figures density_markers] markers of the chip's density rules are not counted\
        ([join [dict get $figures density_rules] {, }])"
}
puts "flow: finished in [expr {[clock seconds] - $start}] s"
puts "violations = [dict get $figures violations]"
foreach corner {slow fast} {
    foreach kind {setup hold} {
        set name ${kind}_slack_${corner}_ns
        puts "$name = [format %.4f [dict get $figures $name]]"
    }
}

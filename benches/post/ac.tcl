# Gm per code at 2.44 GHz, gain steps, stack margins and output offsets
source [file join [file dirname [info script]] .. measure.tcl]

set records [measure::records [file join [measure::run_dir $argv] ac.txt]]

# GAIN
foreach code {8 4 2 1} {
    set values [measure::record $records ac$code 8]
    lassign $values ipr ipi inr ini vpr vpi vnr vni
    set gm($code) [measure::gm [list $ipr $ipi] [list $inr $ini] [list $vpr $vpi] [list $vnr $vni]]
}
measure::print gm_ms [expr {$gm(8) * 1e3}]
foreach code {1 2 4} {
    measure::print gm${code}_err_db [measure::step_error_db $gm($code) $gm(8) $code]
}

# STACK
# Vds - Vdsat of every core device at code 8, worst of each position and of all
set margins {}
foreach position {pcs pcg ncg ncs} {
    set position_margins {}
    dict for {key values} $records {
        set parts [split $key .]
        if {[lindex $parts 0] eq "stack8" && [lindex $parts 2] eq $position} {
            lassign $values vds vdsat
            lappend position_margins [expr {$vds - $vdsat}]
        }
    }
    if {[llength $position_margins] != 16} {
        error "stack margins of [llength $position_margins] $position devices, not 16"
    }
    measure::print stack_${position}_mv [expr {[measure::smallest $position_margins] * 1e3}]
    lappend margins {*}$position_margins
}
measure::print stack_margin_mv [expr {[measure::smallest $margins] * 1e3}]

# OUTPUT OFFSET
foreach code {1 8} {
    lassign [measure::record $records out$code 2] outp outn
    measure::print offset_code${code}_mv [expr {abs($outp - $outn) / 2.0 * 1e3}]
}
measure::print idd_code8_ma [expr {[measure::record $records idd8] * 1e3}]
measure::print unit_code8_ua [expr {[measure::record $records unit8] * 1e6}]

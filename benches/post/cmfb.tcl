# CMFB loop gain, phase margin and settled common mode per code
source [file join [file dirname [info script]] .. measure.tcl]

set dir [measure::run_dir $argv]
set records [measure::records [file join $dir cmfb.txt]]
set margins {}
set errors {}
set tail_vds {}
set tail_vdsat {}

foreach code {1 2 4 8} {
    # SETTLED COMMON MODE
    # Mean of the two outputs less VDD/2, averaged over the last microsecond of 5 us
    set table [measure::table [file join $dir cmfb_tran$code.txt]]
    set time [measure::column $table time]
    set error [measure::macro_common_mode $table]
    set stop [lindex $time end]
    set vocm [expr {[measure::mean $time $error [expr {$stop - 1e-6}] $stop] * 1e3}]
    lappend errors $vocm
    lassign [measure::record $records tail$code 2] vds vdsat
    lappend tail_vds [expr {$vds * 1e3}]
    lappend tail_vdsat [expr {$vdsat * 1e3}]

    # LOOP GAIN
    # T = Zopen / Zclosed - 1 at vbp
    set closed [measure::table [file join $dir cmfb_closed$code.txt]]
    set open [measure::table [file join $dir cmfb_open$code.txt]]
    set frequencies [measure::column $closed frequency]
    set gains {}
    foreach zclosed [measure::column $closed v(xdut.vbp)] zopen [measure::column $open v(xdut.vbp)] {
        set ratio [measure::cdiv $zopen $zclosed]
        lappend gains [list [expr {[lindex $ratio 0] - 1.0}] [lindex $ratio 1]]
    }
    lassign [measure::phase_margin $frequencies $gains] margin crossing
    lappend margins $margin
    measure::print pm_code${code}_deg $margin
    measure::print ugf_code${code}_mhz [expr {$crossing / 1e6}]
    measure::print loop_gain_code${code}_db [expr {20.0 * log10([measure::cmag [lindex $gains 0]])}]
    measure::print vocm_code${code}_mv $vocm
}

# WORST CODE
measure::print pm_deg [measure::smallest $margins]
measure::print vocm_err_mv [measure::farthest $errors]
measure::print ota_tail_vds_mv [measure::smallest $tail_vds]
measure::print ota_tail_vdss_mv [measure::largest $tail_vdsat]

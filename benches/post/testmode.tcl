# Production test sequence: atest and supply current of each slot against their 1:1:2:4 shares
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::table [file join [measure::run_dir $argv] testmode.txt]]
set time [measure::column $table time]
set busy [measure::column $table v(test_busy)]
set done [measure::column $table v(test_done)]
set atest [measure::column $table vam#branch]
set supply [measure::column $table vdd#branch]
set cycle 125e-9
set level [expr {[measure::largest $busy] / 2.0}]

# SLOT WINDOWS
# Cycles 32 to 62 of each slot, counted from the first rise of test_busy
set start [measure::crossing $time $busy $level rise]
set finish [measure::crossing $time $done $level rise]
set currents {}
set supplies {}
foreach slot {0 1 2 3} {
    set from [expr {$start + (64 * $slot + 32) * $cycle}]
    set to [expr {$start + (64 * $slot + 63) * $cycle}]
    lappend currents [measure::mean $time $atest $from $to]
    lappend supplies [expr {-[measure::mean $time $supply $from $to]}]
}

# Every branch off once the sequence has ended
set idle [expr {-[measure::mean $time $supply [expr {$finish + 3 * $cycle}] [expr {$finish + 10 * $cycle}]]}]
set steps {}
foreach current $supplies {
    lappend steps [expr {$current - $idle}]
}

set supply_errors [measure::branch_errors_pct $steps]
foreach slot {0 1 2 3} error [measure::branch_errors_pct $currents] current $supplies supply_error $supply_errors {
    measure::print b${slot}_err_pct $error
    measure::print idd_slot${slot}_ua [expr {$current * 1e6}]
    measure::print idd_b${slot}_err_pct $supply_error
}
measure::print idd_idle_ua [expr {$idle * 1e6}]
measure::print idd_err_pct [measure::farthest $supply_errors]
measure::print time_steps [llength $time]

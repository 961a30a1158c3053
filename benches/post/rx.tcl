# Receive run: Gm from the 2.44 GHz tone, supply power and the settled common mode
source [file join [file dirname [info script]] .. measure.tcl]

set dir [measure::run_dir $argv]
lassign [measure::record [measure::records [file join $dir rx_tone.txt]] tone 3] frequency start stop
set table [measure::table [file join $dir rx.txt]]
set time [measure::column $table time]
if {$stop > [lindex $time end]} {
    error "the run ended before the tone did"
}

set current [measure::drawn_current $table vdd]
set common [measure::macro_common_mode $table]

# GM
# Both tones over the last 61 periods, 25 ns at 2.44 GHz
set periods 61
set tones {}
foreach name {valp#branch valn#branch v(inp) v(inn)} {
    lappend tones [measure::tone $time [measure::column $table $name] $frequency $periods $stop]
}
lassign $tones ip in vp vn
measure::print gm_tran_ms [expr {[measure::gm $ip $in $vp $vn] * 1e3}]
measure::print vdm_tone_mv [expr {[measure::cmag [measure::csub $vp $vn]] * 1e3}]

# POWER
# VDD times the mean vdd current over the last ten periods
set window_start [expr {$stop - 10.0 / $frequency}]
set supply_voltage [measure::mean $time [measure::column $table v(vdd)] $window_start $stop]
measure::print p_mw [expr {$supply_voltage * [measure::mean $time $current $window_start $stop] * 1e3}]

# SETTLING
set window_start [expr {$stop - $periods / double($frequency)}]
measure::print vocm_rx_mv [expr {[measure::mean $time $common $window_start $stop] * 1e3}]
measure::print vocm_drift_mv [expr {([measure::at $time $common $start] - [measure::at $time $common [expr {$start - 1e-6}]]) * 1e3}]
measure::print idd_drift_ua [expr {([measure::at $time $current $start] - [measure::at $time $current [expr {$start - 1e-6}]]) * 1e6}]
measure::print rx_steps [llength $time]

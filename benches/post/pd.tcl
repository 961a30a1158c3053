# Supply current in power-down and the wake-up to a settled code 8, timed at the macro's pd pin
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::table [file join [measure::run_dir $argv] pd.txt]]
set time [measure::column $table time]
set pd [measure::column $table v(pd)]
set idd [measure::drawn_current $table vdd]
set error [measure::macro_common_mode $table]
set stop [lindex $time end]

# EVENTS
# One power-down, with en off and back on around it
set level [expr {[measure::largest [measure::column $table v(vdd)]] / 2.0}]
set edges [measure::level_crossings $time $pd $level]
if {[llength $edges] != 2 || [lindex $edges 0 1] ne "rise" || [lindex $edges 1 1] ne "fall"} {
    error "pd must rise once and fall once, not [llength $edges] edges"
}
set sleep [lindex $edges 0 0]
set wake [lindex $edges 1 0]
measure::macro_code_changes $table 2
if {$wake - $sleep < 5.5e-6 || $stop - $wake < 6e-6} {
    error "power-down of [expr {($wake - $sleep) * 1e6}] us or [expr {($stop - $wake) * 1e6}] us after it is too short"
}

# POWER-DOWN SUPPLY
# From 5 us after pd rises until 50 ns before it falls
set idd_pd [measure::mean $time $idd [expr {$sleep + 5e-6}] [expr {$wake - 50e-9}]]
measure::print idd_pd_ua [expr {$idd_pd * 1e6}]

# WAKE-UP
# Supply within 5 % of its code-8 value over the last 0.5 us before pd rose, and the common mode
# within 75 mV of VDD/2, whichever stays out longer
set settled [measure::mean $time $idd [expr {$sleep - 0.5e-6}] $sleep]
set supply [measure::settle_time $time [measure::relative_errors $idd $settled] $wake $stop 0.05]
set common [measure::settle_time $time $error $wake $stop 0.075]
measure::print wake_us [expr {max($supply, $common) * 1e6}]

# EXCURSION
# The common mode sits at a rail in power-down, so the excursion counts from its first arrival
# within 75 mV of VDD/2
set arrival [measure::first_within $time $error $wake 0.075]
measure::print cm_peak_mv [expr {[measure::farthest [measure::window $time $error $arrival $stop]] * 1e3}]

# Output common mode and supply current through the gain-code changes, timed at the macro's en pins
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::table [file join [measure::run_dir $argv] steps.txt]]
set time [measure::column $table time]
set error [measure::macro_common_mode $table]
set idd [measure::drawn_current $table vdd]

# CHANGES
# 0 to 8 at reset release, then 8 to 1, 1 to 8, 8 to 4 and 4 to 8
set changes [measure::macro_code_changes $table 5]

# SETTLING
# Each change is timed from its last en edge, and its window closes 50 ns before the next one starts
# because the disabling edges draw their line charge a few ps before they cross the level.
set ends {}
foreach change [lrange $changes 1 end] {
    lappend ends [expr {[lindex $change 0] - 50e-9}]
}
lappend ends [lindex $time end]
set settles {}
set excursions {}
foreach change $changes stop $ends {
    set start [lindex $change 1]
    lappend settles [measure::settle_time $time $error $start $stop 0.075]
    lappend excursions {*}[measure::window $time $error $start $stop]
}
foreach settle $settles name {reset 8to1 1to8 8to4 4to8} {
    measure::print settle_${name}_us [expr {$settle * 1e6}]
}
measure::print settle_us [expr {[measure::largest $settles] * 1e6}]
measure::print cm_peak_mv [expr {[measure::farthest $excursions] * 1e3}]

# SUPPLY PEAK
# From reset release to 50 ns before the next change, against the settled code-8 current over the
# last microsecond before 8 to 1. The peak over the whole run, disabling edges included, is printed
# beside it.
set release [lindex $changes 0 1]
set leave [lindex $changes 1 0]
set settled [measure::mean $time $idd [expr {$leave - 1.05e-6}] [expr {$leave - 50e-9}]]
measure::print idd8_ma [expr {$settled * 1e3}]
measure::print idd_peak_ratio [expr {[measure::peak $time $idd $release [lindex $ends 0]] / $settled}]
measure::print idd_peak_all_ratio [expr {[measure::peak $time $idd $release [lindex $time end]] / $settled}]

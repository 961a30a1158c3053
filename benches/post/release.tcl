# Output common mode after the return from code 0 to code 8, timed at the macro's en pins
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::table [file join [measure::run_dir $argv] release.txt]]
set time [measure::column $table time]
set error [measure::macro_common_mode $table]
set vbp [measure::column $table v(xdut.vbp)]

# CHANGES
# 8 to 0, then 0 to 8
set changes [measure::macro_code_changes $table 2]
lassign $changes leave back

# RETURN TO CODE 8
set stop [lindex $time end]
set settle [measure::settle_time $time $error [lindex $back 1] $stop 0.075]
measure::print settle_us [expr {$settle * 1e6}]
measure::print cm_peak_mv [expr {[measure::farthest [measure::window $time $error [lindex $back 0] $stop]] * 1e3}]

# VBP AT CODE 0
# Its walk over the code-0 interval, against its settled code-8 value over the last 0.5 us before
# the leaving edge
set before [measure::mean $time $vbp [expr {[lindex $leave 0] - 0.55e-6}] [expr {[lindex $leave 0] - 50e-9}]]
set walk [measure::at $time $vbp [expr {[lindex $back 0] - 10e-9}]]
measure::print vbp_walk_mv [expr {($walk - $before) * 1e3}]

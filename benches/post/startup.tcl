# Output common mode 20 us after the supply ramp, and 5 us after the code step back to 8
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::table [file join [measure::run_dir $argv] startup.txt]]
set time [measure::column $table time]
set error [measure::macro_common_mode $table]

# The step is timed at the macro pin, since the logic registers the gain a few cycles late
set en3 [measure::column $table v(en3)]
set level [expr {[measure::largest $en3] / 2.0}]
set step_down [measure::crossing $time $en3 $level fall]
set step_up [measure::crossing $time $en3 $level rise 2]
if {$step_down < 20e-6} {
    error "code 8 was left before 20 us"
}
measure::print vocm_err_mv [expr {[measure::at $time $error 20e-6] * 1e3}]
measure::print vocm_step_err_mv [expr {[measure::at $time $error [expr {$step_up + 5e-6}]] * 1e3}]
measure::print step_up_us [expr {$step_up * 1e6}]

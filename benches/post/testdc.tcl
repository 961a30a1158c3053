# Branch test currents at DC against their 1:1:2:4 shares
source [file join [file dirname [info script]] .. measure.tcl]

set records [measure::records [file join [measure::run_dir $argv] testdc.txt]]
set currents {}
foreach branch {0 1 2 3} {
    lappend currents [measure::record $records itest$branch]
}

foreach branch {0 1 2 3} error [measure::branch_errors_pct $currents] current $currents {
    measure::print b${branch}_err_pct $error
    measure::print itest${branch}_ua [expr {$current * 1e6}]
}

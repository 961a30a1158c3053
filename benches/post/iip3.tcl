# Two-tone run: third-order intercept at the 50 ohm port from line fits over the input levels
source [file join [file dirname [info script]] .. measure.tcl]

set dir [measure::run_dir $argv]
set records [measure::records [file join $dir iip3.txt]]
lassign [measure::record $records window 2] start stop
set levels {}
foreach key [lsort [dict keys $records level_*]] {
    lappend levels [measure::record $records $key]
}
if {[llength $levels] < 3} {
    error "three input levels are needed, got [llength $levels]"
}

# TONES
# The tones at 2.440 and 2.445 GHz and the products at 2.435 and 2.450 GHz, each over whole periods
# of the 200 ns window, from the differential output current
set tones {f1 2.440e9 f2 2.445e9 low 2.435e9 high 2.450e9}
set window [expr {$stop - $start}]
foreach level $levels {
    set table [measure::table [file join $dir iip3_$level.txt]]
    set time [measure::column $table time]
    if {$stop > [lindex $time end] * (1.0 + 1e-9)} {
        error "the run at $level dBm ended before the window did"
    }
    set current [lmap ip [measure::column $table valp#branch] in [measure::column $table valn#branch] {
        expr {($ip - $in) / 2.0}
    }]
    foreach {name frequency} $tones {
        set periods [expr {round($frequency * $window)}]
        set amplitude [measure::cmag [measure::tone $time $current $frequency $periods $stop]]
        if {$amplitude <= 0} {
            error "no $name tone at $level dBm"
        }
        dict lappend db $name [expr {20.0 * log10($amplitude)}]
    }
}

# FITS
# Each line is fitted with a free slope, and the levels count as linear only where the slopes
# come out near 1 and 3
set fundamental [lmap a [dict get $db f1] b [dict get $db f2] {expr {($a + $b) / 2.0}}]
set fit_fundamental [measure::line_fit $levels $fundamental]
set slope [lindex $fit_fundamental 1]
if {abs($slope - 1.0) > 0.1} {
    error "fundamental slope [format %.3f $slope], so the levels are not in the linear region"
}
set intercepts {}
foreach side {low high} {
    set fit [measure::line_fit $levels [dict get $db $side]]
    set third_slope [lindex $fit 1]
    if {abs($third_slope - 3.0) > 0.3} {
        error "$side product slope [format %.3f $third_slope], so the levels are not in the linear region"
    }
    set intercept [measure::intercept $fit_fundamental $fit]
    measure::print iip3_${side}_dbm $intercept
    measure::print im3_${side}_slope $third_slope
    lappend intercepts $intercept
}
measure::print fundamental_slope $slope
measure::print iip3_dbm [measure::smallest $intercepts]

# The products at the lowest level, against the tones
set lowest [lsearch -exact $levels [tcl::mathfunc::min {*}$levels]]
foreach side {low high} {
    measure::print im3_${side}_dbc_lowest [expr {[lindex [dict get $db $side] $lowest] - [lindex $fundamental $lowest]}]
}

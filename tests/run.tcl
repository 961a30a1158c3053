# Known-answer tests of the bench measurements: the library and each post script on its cases.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0

proc report {ok name detail} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

proc near {name value expected tolerance} {
    if {![string is double -strict $value]} {
        report 0 $name "no value"
        return
    }
    report [expr {abs($value - $expected) <= $tolerance}] $name "got $value, expected $expected within $tolerance"
}

proc fails {name script} {
    set code [catch {uplevel 1 $script} message]
    report [expr {$code == 1}] $name "no error raised ($message)"
}

# A post script run as signoff runs it, its figures read back from its output
proc post {bench folder} {
    if {[catch {exec tclsh [file join $::root benches post $bench.tcl] $folder 2>@1} output]} {
        report 0 "$bench on [file tail $folder]" $output
        return [dict create]
    }
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return ""
}

proc post_fails {name bench folder} {
    set code [catch {exec tclsh [file join $::root benches post $bench.tcl] $folder 2>@1} message]
    report [expr {$code != 0}] $name "post script accepted it: $message"
}

# LIBRARY
near "gm of a pure differential pair" [measure::gm {0.01 0} {-0.01 0} {0.5 0} {-0.5 0}] 0.01 1e-12
near "gm with a common-mode current" [measure::gm {0.012 0} {-0.008 0} {0.5 0} {-0.5 0}] 0.01 1e-12
near "gm with a phase turn" [measure::gm {0 0.01} {0 -0.01} {0.5 0} {-0.5 0}] 0.01 1e-12
near "step error high" [measure::step_error_db 0.0025 0.01 2] 0.0 1e-9
near "step error sign" [measure::step_error_db [expr {0.005 * 10 ** (0.3 / 20)}] 0.01 4] 0.3 1e-9
fails "step error of zero Gm" {measure::step_error_db 0 0.01 1}

# Gain table: 10 mS at code 8, and code n off n/8 of it by the error given for n
proc gain_table_of {errors} {
    set table [dict create 8 0.01]
    dict for {code error} $errors {
        dict set table $code [expr {0.01 * $code / 8.0 * 10 ** ($error / 20.0)}]
    }
    return $table
}
proc octave_step {code} {
    expr {20.0 * log10(($code + 1.0) / $code)}
}
set table [gain_table_of {1 0.4 2 -0.2 3 0.1 4 0.0 5 -0.7 6 0.3 7 0.2}]
set errors [measure::gain_errors_db $table]
near "gain table, error of code 2" [dict get $errors 2] -0.2 1e-9
near "gain table, error of code 7" [dict get $errors 7] 0.2 1e-9
lassign [measure::farthest_entry $errors] code error
near "gain table, farthest error negative in the middle" $error -0.7 1e-9
near "gain table, code of the farthest error" $code 5 0
set steps [measure::gain_steps_db $table]
near "gain table, step from 1 to 2" [dict get $steps 1] [expr {[octave_step 1] - 0.6}] 1e-9
lassign [measure::smallest_entry $steps] code step
near "gain table, least step last" $step [expr {[octave_step 7] - 0.2}] 1e-9
near "gain table, code of the least step last" $code 7 0
set table [gain_table_of {1 3.0 2 -2.9 3 0 4 0 5 0 6 0 7 0.5}]
lassign [measure::farthest_entry [measure::gain_errors_db $table]] code error
near "gain table, farthest error first" $error 3.0 1e-9
near "gain table, code of the farthest error first" $code 1 0
lassign [measure::smallest_entry [measure::gain_steps_db $table]] code step
near "gain table, least step first" $step [expr {[octave_step 1] - 5.9}] 1e-9
near "gain table, code of the least step first" $code 1 0
set table [gain_table_of {1 0.5 2 0 3 0 4 0 5 0 6 0.5 7 -0.9}]
lassign [measure::farthest_entry [measure::gain_errors_db $table]] code error
near "gain table, farthest error last" $error -0.9 1e-9
near "gain table, code of the farthest error last" $code 7 0
lassign [measure::smallest_entry [measure::gain_steps_db $table]] code step
near "gain table, falling step" $step [expr {[octave_step 6] - 1.4}] 1e-9
near "gain table, code of the falling step" $code 6 0
set records [measure::records [file join $cases ac_known ac.txt]]
near "gain table from records, code 8" [dict get [measure::gain_table $records] 8] 0.01 1e-11
near "gain table from records, code 3" [dict get [measure::gain_table $records] 3] [expr {0.00375 * 10 ** (-0.8 / 20)}] 1e-11
fails "gain table from records without code 5" {measure::gain_table [dict remove $records ac5]}
fails "gain table from a record one value short" {measure::gain_table [dict replace $records ac6 [lrange [dict get $records ac6] 0 6]]}
fails "gain table without code 5" {measure::gain_errors_db [dict remove $table 5]}
fails "gain steps without code 5" {measure::gain_steps_db [dict remove $table 5]}
fails "gain table without code 8" {measure::gain_errors_db [dict remove $table 8]}
fails "gain steps with a zero Gm" {measure::gain_steps_db [dict replace $table 3 0.0]}
near "farthest entry, positive first" [lindex [measure::farthest_entry {a 6 b -1 c -5}] 1] 6 0
near "farthest entry, negative last" [lindex [measure::farthest_entry {a 3 b -1 c -5}] 1] -5 0
report [expr {[lindex [measure::farthest_entry {a 3 b -1 c -5}] 0] eq "c"}] "farthest entry, key" "wrong key"
near "smallest entry, first" [lindex [measure::smallest_entry {a 1 b 2 c 3}] 1] 1 0
near "smallest entry, last" [lindex [measure::smallest_entry {a 3 b 2 c 1}] 1] 1 0
report [expr {[lindex [measure::smallest_entry {a 3 b 2 c 1}] 0] eq "c"}] "smallest entry, key" "wrong key"
fails "farthest entry of nothing" {measure::farthest_entry {}}
fails "smallest entry of nothing" {measure::smallest_entry {}}
near "nf of a noiseless amplifier" [measure::nf_db 0.0] 0.0 1e-12
near "nf at F = 2" [measure::nf_db [expr {4 * 1.380649e-23 * 290 * 50}]] 3.0103 1e-4
fails "nf of negative noise" {measure::nf_db -1e-18}
set omega [expr {2 * acos(-1) * 1e9}]
near "capacitance of 1 pF" [measure::capacitance [list 1e-6 [expr {$omega * 1e-12}]] {1 0} 1e9] 1e-12 1e-18
near "capacitance at 2 V" [measure::capacitance [list 0 [expr {2 * $omega * 1e-12}]] {2 0} 1e9] 1e-12 1e-18
near "capacitance sign" [measure::capacitance [list 0 [expr {-$omega * 1e-12}]] {1 0} 1e9] -1e-12 1e-18
fails "capacitance at zero frequency" {measure::capacitance {0 1e-3} {1 0} 0}
near "complex sum" [measure::cmag [measure::cadd {3 1} {0 3}]] 5.0 1e-12
near "s11 of a small reflection" [measure::s11_db {0.5005 0} {1 0}] -60.0 1e-9
near "s11 of an open port" [measure::s11_db {1 0} {1 0}] 0.0 1e-12
near "farthest, negative last" [measure::farthest {3 -1 -5}] -5 0
near "farthest, positive first" [measure::farthest {6 -1 -5}] 6 0
near "largest, first" [measure::largest {3 1 2}] 3 0
near "largest, last" [measure::largest {1 2 3}] 3 0
near "smallest, first" [measure::smallest {1 2 3}] 1 0
near "smallest, last" [measure::smallest {3 2 1}] 1 0
fails "largest of nothing" {measure::largest {}}
set errors [measure::branch_errors_pct {1e-5 1.2e-5 2e-5 4e-5}]
near "branch error 0" [lindex $errors 0] [expr {100 * (10 / 10.25 - 1)}] 1e-9
near "branch error 1" [lindex $errors 1] [expr {100 * (12 / 10.25 - 1)}] 1e-9
near "branch error 3" [lindex $errors 3] [expr {100 * (40 / 41.0 - 1)}] 1e-9
fails "three branch currents" {measure::branch_errors_pct {1 2 3}}
set margins [measure::stack_margins {{0.3 0.1} {0.25 0.2}}]
near "stack margin, first device" [lindex $margins 0] 0.2 1e-12
near "stack margin, second device" [lindex $margins 1] 0.05 1e-12
fails "stack device without its vdsat" {measure::stack_margins {{0.3 0.1} {0.3}}}
fails "stack device with a zero vdsat" {measure::stack_margins {{0.3 0}}}
fails "stack device with a negative vdsat" {measure::stack_margins {{0.3 -0.1}}}

# Two-pole loop, 100 at DC, poles at 100 kHz and 10 MHz
proc two_pole {f} {
    set a [list 1.0 [expr {$f / 1e5}]]
    set b [list 1.0 [expr {$f / 1e7}]]
    set product [list [expr {1.0 - ($f / 1e5) * ($f / 1e7)}] [expr {$f / 1e5 + $f / 1e7}]]
    measure::cdiv {100.0 0.0} $product
}
set frequencies {}
set gains {}
for {set decade 30} {$decade <= 90} {incr decade} {
    set f [expr {10 ** ($decade / 10.0)}]
    lappend frequencies $f
    lappend gains [two_pole $f]
}
# Exact crossing by bisection on the same function
set low 1e5
set high 1e8
for {set step 0} {$step < 200} {incr step} {
    set middle [expr {sqrt($low * $high)}]
    if {[measure::cmag [two_pole $middle]] > 1} {set low $middle} else {set high $middle}
}
set exact [expr {180.0 - atan($low / 1e5) * 180 / acos(-1) - atan($low / 1e7) * 180 / acos(-1)}]
lassign [measure::phase_margin $frequencies $gains] margin crossing
near "phase margin of a two-pole loop" $margin $exact 0.5
near "crossover of a two-pole loop" [expr {log10($crossing)}] [expr {log10($low)}] 0.01
set inverted {}
foreach gain $gains {
    lappend inverted [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]]
}
fails "phase margin of positive feedback" {measure::phase_margin $frequencies $inverted}
fails "phase margin of a loop below one" {measure::phase_margin {1 10} {{0.5 0} {0.1 0}}}

# Tone and mean on an uneven time grid
set times {}
set wave {}
set t 0.0
set index 0
while {$t < 10e-9} {
    lappend times $t
    lappend wave [expr {0.1 + 0.3 * cos(2 * acos(-1) * 2.44e9 * $t + 0.5)}]
    set t [expr {$t + ($index % 3 == 0 ? 3e-12 : 7e-12)}]
    incr index
}
set amplitude [measure::tone $times $wave 2.44e9 20 [lindex $times end]]
near "tone amplitude" [measure::cmag $amplitude] 0.3 1e-3
near "tone phase" [measure::cphase_deg $amplitude] [expr {0.5 * 180 / acos(-1)}] 0.5
near "mean over whole periods" [measure::mean $times $wave 0 [expr {20 / 2.44e9}]] 0.1 1e-3
fails "tone of part of a period" {measure::tone $times $wave 2.44e9 2.5 [lindex $times end]}
fails "mean beyond the run" {measure::mean $times $wave 0 1e-6}
near "rising crossing" [measure::crossing {0 1 2 3 4} {0 0 1 1 0} 0.5 rise] 1.5 1e-12
near "falling crossing" [measure::crossing {0 1 2 3 4} {0 0 1 1 0} 0.5 fall] 3.5 1e-12
fails "crossing that never comes" {measure::crossing {0 1 2} {0 0 0} 0.5 rise}
set crossings [measure::level_crossings {0 1 2 3 4} {0 0 1 1 0} 0.5]
near "level crossings, count" [llength $crossings] 2 0
near "level crossings, rise" [lindex $crossings 0 0] 1.5 1e-12
report [expr {[lindex $crossings 1 1] eq "fall"}] "level crossings, second falls" "got $crossings"
fails "level crossings of uneven lists" {measure::level_crossings {0 1 2} {0 1} 0.5}
near "window, first and last inside" [llength [measure::window {0 1 2 3} {5 6 7 8} 1 3]] 2 0
near "window, start kept" [lindex [measure::window {0 1 2 3} {5 6 7 8} 1 3] 0] 6 0
fails "window with no point" {measure::window {0 1 2} {5 6 7} 5 6}
near "drawn current" [lindex [measure::drawn_current [dict create vdd#branch {-0.002 0.001}] vdd] 0] 0.002 0
near "drawn current, returned" [lindex [measure::drawn_current [dict create vdd#branch {-0.002 0.001}] vdd] 1] -0.001 0
fails "drawn current of a missing source" {measure::drawn_current [dict create vdd#branch {-0.002}] vcc}
near "first within, after an excursion" [measure::first_within {0 1 2 3} {0.2 -0.3 0.05 0.01} 0 0.075] 2 0
near "first within, from a later start" [measure::first_within {0 1 2 3} {0.01 -0.3 0.2 -0.05} 1 0.075] 3 0
fails "first within, never" {measure::first_within {0 1 2} {0.2 -0.3 0.1} 0 0.075}
fails "first within of uneven lists" {measure::first_within {0 1 2} {0.2 0.01} 0 0.075}
near "relative error, high" [lindex [measure::relative_errors {2.2e-3 1.8e-3} 2e-3] 0] 0.1 1e-12
near "relative error, low" [lindex [measure::relative_errors {2.2e-3 1.8e-3} 2e-3] 1] -0.1 1e-12
fails "relative error against zero" {measure::relative_errors {1 2} 0}

near "common mode, both outputs high" [lindex [measure::common_mode_error {0.62 0.7} {0.60 0.7} {1.2 1.2}] 0] 0.01 1e-12
near "common mode, one output high" [lindex [measure::common_mode_error {0.62 0.7} {0.60 0.4} {1.2 1.2}] 1] -0.05 1e-12
fails "common mode of uneven lists" {measure::common_mode_error {0.6} {0.6 0.6} {1.2}}
set outputs [dict create v(xdut.outp_i) {0.62 0.7} v(xdut.outn_i) {0.60 0.4} v(vdd) {1.2 1.2}]
near "macro common mode, both outputs high" [lindex [measure::macro_common_mode $outputs] 0] 0.01 1e-12
near "macro common mode, one output high" [lindex [measure::macro_common_mode $outputs] 1] -0.05 1e-12
fails "macro common mode without the supply" {measure::macro_common_mode [dict remove $outputs v(vdd)]}

# Records and tables
fails "missing records" {measure::records [file join $cases nothing.txt]}
fails "garbled records" {measure::records [file join $cases ac_garbled ac.txt]}
fails "record with two values read as one" {measure::record [dict create out8 {0.6 0.62}] out8}

# AC
set figures [post ac [file join $cases ac_known]]
near "ac gm" [figure $figures gm_ms] 10.0 1e-4
near "ac step 4" [figure $figures gm4_err_db] 0.3 1e-4
near "ac step 2" [figure $figures gm2_err_db] -0.5 1e-4
near "ac step 1" [figure $figures gm1_err_db] 1.0 1e-4
near "ac step 7" [figure $figures gm7_err_db] 0.2 1e-4
near "ac step 6" [figure $figures gm6_err_db] -0.4 1e-4
near "ac step 5" [figure $figures gm5_err_db] 0.6 1e-4
near "ac step 3" [figure $figures gm3_err_db] -0.8 1e-4
near "ac gain table, farthest first" [figure $figures gain_err_db] 1.0 1e-4
near "ac gain table, code of the farthest" [figure $figures gain_err_code] 1 0
near "ac gain table, least step" [figure $figures gain_step_min_db] [expr {[octave_step 5] - 1.0}] 1e-4
near "ac gain table, code of the least step" [figure $figures gain_step_code] 5 0
near "ac stack, worst last" [figure $figures stack_margin_mv] 50 1e-3
near "ac stack pcs, worst first" [figure $figures stack_pcs_mv] 70 1e-3
near "ac stack pcg, worst last" [figure $figures stack_pcg_mv] 90 1e-3
near "ac stack ncg, worst last" [figure $figures stack_ncg_mv] 50 1e-3
near "ac stack ncs, worst first" [figure $figures stack_ncs_mv] 110 1e-3
near "ac offset code 1" [figure $figures offset_code1_mv] 10 1e-6
near "ac offset code 8" [figure $figures offset_code8_mv] 10 1e-6
near "ac supply code 8" [figure $figures idd_code8_ma] 1.95 1e-9
near "ac unit current from the supply step" [figure $figures unit_code8_ua] 112 1e-6
near "ac supply power code 8" [figure $figures p_code8_mw] 2.4375 1e-9
set figures [post ac [file join $cases ac_stack_first]]
near "ac stack, worst first" [figure $figures stack_margin_mv] 40 1e-3
near "ac stack pcs, least of all" [figure $figures stack_pcs_mv] 40 1e-3
set figures [post ac [file join $cases ac_table_last]]
near "ac gain table, farthest last" [figure $figures gain_err_db] 1.1 1e-4
near "ac gain table, code of the farthest last" [figure $figures gain_err_code] 7 0
near "ac gain table, least step last" [figure $figures gain_step_min_db] [expr {[octave_step 7] - 1.1}] 1e-4
near "ac gain table, code of the least step last" [figure $figures gain_step_code] 7 0
post_fails "ac garbled" ac [file join $cases ac_garbled]
post_fails "ac short record" ac [file join $cases ac_short_record]
post_fails "ac missing code" ac [file join $cases ac_missing_code]
post_fails "ac missing" ac [file join $cases testdc_known]
post_fails "ac missing device" ac [file join $cases ac_missing_device]
post_fails "ac zero vdsat" ac [file join $cases ac_zero_vdsat]
post_fails "ac missing code 0 supply" ac [file join $cases ac_missing_idle]
post_fails "ac missing supply voltage" ac [file join $cases ac_missing_vdd]

# TESTDC
set figures [post testdc [file join $cases testdc_known]]
near "testdc b0" [figure $figures b0_err_pct] [expr {100 * (10 / 10.25 - 1)}] 1e-4
near "testdc b1" [figure $figures b1_err_pct] [expr {100 * (12 / 10.25 - 1)}] 1e-4
near "testdc b2" [figure $figures b2_err_pct] [expr {100 * (20 / 20.5 - 1)}] 1e-4
near "testdc b3 current" [figure $figures itest3_ua] 40 1e-6
post_fails "testdc missing branch" testdc [file join $cases testdc_missing_branch]

# NOISE
set figures [post noise [file join $cases noise_known]]
near "noise nf" [figure $figures nf_db] 3.0103 1e-4
near "noise balun share" [figure $figures excess_balun] 0.25 1e-6
near "noise macro share" [figure $figures excess_macro] 0.60 1e-6
post_fails "noise missing" noise [file join $cases ac_known]

# SPARAM
near "sparam worst first" [figure [post sparam [file join $cases sparam_max_first]] s11_max_db] [expr {20 * log10(0.3)}] 1e-4
near "sparam worst last" [figure [post sparam [file join $cases sparam_max_last]] s11_max_db] [expr {20 * log10(0.3)}] 1e-4
post_fails "sparam missing" sparam [file join $cases ac_known]

# CORE
set figures [post core [file join $cases core_known]]
near "core gnp" [figure $figures cin_gnp_ff] 400 1e-3
near "core gpp" [figure $figures cin_gpp_ff] 600 1e-3
near "core gnn" [figure $figures cin_gnn_ff] 410 1e-3
near "core gpn" [figure $figures cin_gpn_ff] 610 1e-3
near "core output" [figure $figures cout_ff] 350 1e-3
near "core output to output" [figure $figures cout_cross_ff] 8 1e-3
near "core leg p" [figure $figures gm_leg_p_ms] 13 1e-6
near "core leg n" [figure $figures gm_leg_n_ms] 11 1e-6
near "core gm" [figure $figures gm_core_ms] 6 1e-6
post_fails "core missing pin" core [file join $cases core_missing_pin]
post_fails "core garbled" core [file join $cases core_garbled]
post_fails "core missing" core [file join $cases ac_known]

# TESTMODE
# A written sequence: slots from 3.2 us, 125 ns cycles, idle 100 uA, and known slot currents
proc testmode_case {folder supply_steps} {
    file mkdir $folder
    set handle [open [file join $folder testmode.txt] w]
    puts $handle " time v(test_busy) v(test_done) vam#branch vdd#branch"
    set start 3.2e-6
    set atest {1e-5 1.2e-5 2e-5 4e-5}
    for {set step 0} {$step <= 18500} {incr step} {
        set t [expr {$step * 2e-9}]
        set slot [expr {int(floor(($t - $start) / (64 * 125e-9)))}]
        set busy [expr {$slot >= 0 && $slot < 4 ? 1.2 : 0.0}]
        set done [expr {$slot >= 4 ? 1.2 : 0.0}]
        set current [expr {$busy > 0 ? [lindex $atest $slot] : 0.0}]
        set supply [expr {$busy > 0 ? -(1e-4 + [lindex $supply_steps $slot]) : -1e-4}]
        puts $handle " $t $busy $done $current $supply"
    }
    close $handle
}
testmode_case [file join $scratch testmode_known] {1e-4 1.3e-4 2e-4 4e-4}
set figures [post testmode [file join $scratch testmode_known]]
near "testmode b1" [figure $figures b1_err_pct] [expr {100 * (12 / 10.25 - 1)}] 1e-3
near "testmode supply slot 1" [figure $figures idd_slot1_ua] 230 1e-3
near "testmode idle" [figure $figures idd_idle_ua] 100 1e-3
near "testmode supply error, worst second" [figure $figures idd_err_pct] [expr {100 * (130 / 103.75 - 1)}] 1e-3
# The fourth branch can never be the strict worst of four weighted errors that add to zero
testmode_case [file join $scratch testmode_worst_third] {1e-4 1e-4 1.4e-4 4e-4}
near "testmode supply error, worst third" [figure [post testmode [file join $scratch testmode_worst_third]] idd_err_pct] [expr {100 * (140 / 185.0 - 1)}] 1e-3
testmode_case [file join $scratch testmode_worst_first] {1.3e-4 1e-4 2e-4 4e-4}
near "testmode supply error, worst first" [figure [post testmode [file join $scratch testmode_worst_first]] idd_err_pct] [expr {100 * (130 / 103.75 - 1)}] 1e-3
post_fails "testmode missing" testmode [file join $cases ac_known]

# CODE CHANGES
set changes [measure::code_changes {0 1 2 3 4 5} {{0 0 1 1 1 0} {0 0 0 1 1 1}} 0.5 1.2]
near "code changes, count" [llength $changes] 2 0
near "code changes, first edge" [lindex $changes 0 0] 1.5 1e-12
near "code changes, last edge of the first" [lindex $changes 0 1] 2.5 1e-12
near "code changes, second" [lindex $changes 1 0] 4.5 1e-12
fails "code changes of a short enable" {measure::code_changes {0 1 2} {{0 1}} 0.5 1}

# Enables at the macro pins, read from a run's table: en3 rises at 1.5 us and en0 30 ns later as
# one change, then both fall at 4.5 us. The level is half the supply.
set pins [dict create time {0 1e-6 1.99e-6 2.01e-6 2.04e-6 4e-6 5e-6} v(vdd) {1.2 1.2 1.2 1.2 1.2 1.2 1.2} \
    v(en0) {0 0 0 0 1.2 1.2 0} v(en1) {0 0 0 0 0 0 0} v(en2) {0 0 0 0 0 0 0} v(en3) {0 0 0 1.2 1.2 1.2 0}]
set changes [measure::macro_code_changes $pins 2]
near "macro code changes, first edge" [lindex $changes 0 0] 2.0e-6 1e-12
near "macro code changes, last edge of the first" [lindex $changes 0 1] 2.025e-6 1e-12
near "macro code changes, second" [lindex $changes 1 0] 4.5e-6 1e-12
fails "macro code changes, count unlike the stimulus" {measure::macro_code_changes $pins 5}
fails "macro code changes without en2" {measure::macro_code_changes [dict remove $pins v(en2)] 2}
near "settle after an excursion" [measure::settle_time {0 1 2 3 4} {0 0.2 -0.1 0.01 0} 1 4 0.075] 1 1e-12
near "settle of a quiet window" [measure::settle_time {0 1 2 3} {0.1 0 0 0} 1 3 0.075] 0 0
near "settle never reached" [measure::settle_time {0 1 2 3} {0 0 0.1 0.1} 1 3 0.075] 2 1e-12
fails "settle in an empty window" {measure::settle_time {0 1 2} {0 0 0} 5 6 0.075}
near "peak, first" [measure::peak {0 1 2 3} {5 3 1 2} 1 3] 3 0
near "peak, last" [measure::peak {0 1 2 3} {5 1 3 9} 1 3] 3 0

# STEPS
# Reset release at 1 us (0 to 8), then 8 to 1, 1 to 8, 8 to 4 and 4 to 8 at 6, 11, 16 and 21 us,
# each enable edge 1 ns long. The common mode leaves by +250 mV and is back within 75 mV 0.5 us
# after reset release, and leaves by the given second excursion 0.2 us after 8 to 4. Supply is
# 0.2 mA before reset release, 2 mA settled, 2.4 mA at 1.2 us, and 2.6 mA at 16.1 us, which only
# the peak over the whole run sees.
proc steps_case {folder second} {
    file mkdir $folder
    set handle [open [file join $folder steps.txt] w]
    puts $handle " time v(xdut.outp_i) v(xdut.outn_i) v(vdd) vdd#branch v(en0) v(en1) v(en2) v(en3)"
    set codes {0 8 1 8 4 8}
    set bits [dict create 0 {0 0 0 0} 8 {1 1 1 1} 1 {0 1 0 0} 4 {0 0 0 1}]
    set points {0 0.999 1.0 1.001 1.1 1.2 1.3 1.5 1.501 2.0 4.9 5.95 5.98 5.999 6.0 6.001 6.1 8
        10.999 11.0 11.001 12 15.999 16.0 16.001 16.1 16.2 16.201 17 20.999 21.0 21.001 22 26}
    foreach t $points {
        set change 0
        foreach boundary {1.0 6.0 11.0 16.0 21.0} {
            if {$t > $boundary} {
                incr change
            }
        }
        set level [dict get $bits [lindex $codes $change]]
        if {$t in {1.0 6.0 11.0 16.0 21.0}} {
            set level [lmap before $level after [dict get $bits [lindex $codes $change+1]] {expr {($before + $after) / 2.0}}]
        }
        set error 0.0
        if {$t > 1.0 && $t <= 1.5} {set error 0.25}
        if {$t > 16.0 && $t <= 16.2} {set error $second}
        set supply [expr {$t < 1.0 ? 2e-4 : 2e-3}]
        if {$t == 1.2} {set supply 2.4e-3}
        if {$t == 16.1} {set supply 2.6e-3}
        set out [expr {0.6 + $error}]
        set line " [format %.6e [expr {$t * 1e-6}]] $out $out 1.2 [expr {-$supply}]"
        foreach bit $level {
            append line " [expr {$bit * 1.2}]"
        }
        puts $handle $line
    }
    close $handle
}
steps_case [file join $scratch steps_known] -0.31
set figures [post steps [file join $scratch steps_known]]
near "steps settle after reset release" [figure $figures settle_reset_us] 0.5 1e-3
near "steps settle after 8 to 4" [figure $figures settle_8to4_us] 0.2 1e-3
near "steps worst settle" [figure $figures settle_us] 0.5 1e-3
near "steps excursion, worst last" [figure $figures cm_peak_mv] -310 1e-3
near "steps settled supply" [figure $figures idd8_ma] 2.0 1e-6
near "steps supply peak after reset release" [figure $figures idd_peak_ratio] 1.2 1e-6
near "steps supply peak of the whole run" [figure $figures idd_peak_all_ratio] 1.3 1e-6
steps_case [file join $scratch steps_first] -0.2
near "steps excursion, worst first" [figure [post steps [file join $scratch steps_first]] cm_peak_mv] 250 1e-3
post_fails "steps missing" steps [file join $cases ac_known]
set handle [open [file join $scratch steps_known steps.txt]]
set text [read $handle]
close $handle
file mkdir [file join $scratch steps_garbled]
set handle [open [file join $scratch steps_garbled steps.txt] w]
puts -nonewline $handle [string map {" v(en3)" ""} [lindex [split $text "\n"] 0]]\n[join [lrange [split $text "\n"] 1 end] "\n"]
close $handle
post_fails "steps without en3" steps [file join $scratch steps_garbled]

# RELEASE
# Code 8 to 0 at 1 us and back to 8 at 9 us, each enable edge 1 ns long. Leaving code 8 pulls the
# common mode 500 mV low, which must not count. After the return it leaves by the first excursion
# from 9.0 to 9.2 us and by the second from 9.2 to 9.5 us, and is back within 75 mV 0.5 us after
# the edge. vbp sits at 0.72 V at code 8 and has walked to 0.71 V by the end of code 0.
proc release_case {folder first second} {
    file mkdir $folder
    set handle [open [file join $folder release.txt] w]
    puts $handle " time v(xdut.outp_i) v(xdut.outn_i) v(vdd) vdd#branch v(en0) v(en1) v(en2) v(en3) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.xcmfb.vinp)"
    set points {0 0.4 0.9 0.999 1.0 1.001 1.1 1.2 1.5 4 8.9 8.98 8.999 9.0 9.001 9.1 9.2 9.201 9.3 9.5 9.501 11 15}
    foreach t $points {
        set enable [expr {$t < 1.0 || $t > 9.0 ? 1.0 : 0.0}]
        if {$t == 1.0 || $t == 9.0} {
            set enable 0.5
        }
        set error 0.0
        if {$t > 1.0 && $t <= 1.2} {set error -0.5}
        if {$t > 9.0 && $t <= 9.2} {set error $first}
        if {$t > 9.2 && $t <= 9.5} {set error $second}
        set vbp [expr {$t <= 1.0 || $t > 9.0 ? 0.72 : 0.71}]
        set out [expr {0.6 + $error}]
        set line " [format %.6e [expr {$t * 1e-6}]] $out $out 1.2 -2e-3"
        foreach pin {0 1 2 3} {
            append line " [expr {$enable * 1.2}]"
        }
        append line " 0.47 $vbp 0.79 0.44 0.8"
        puts $handle $line
    }
    close $handle
}
release_case [file join $scratch release_known] 0.25 -0.1
set figures [post release [file join $scratch release_known]]
near "release settle" [figure $figures settle_us] 0.5 1e-3
near "release excursion, worst first" [figure $figures cm_peak_mv] 250 1e-3
near "release vbp walk" [figure $figures vbp_walk_mv] -10 1e-6
release_case [file join $scratch release_last] 0.1 -0.31
near "release excursion, worst last" [figure [post release [file join $scratch release_last]] cm_peak_mv] -310 1e-3
post_fails "release missing" release [file join $cases ac_known]
set handle [open [file join $scratch release_known release.txt]]
set lines [split [string trim [read $handle]] "\n"]
close $handle
file mkdir [file join $scratch release_without_vbp]
set handle [open [file join $scratch release_without_vbp release.txt] w]
foreach line $lines {
    puts $handle " [join [lreplace $line 10 10]]"
}
close $handle
post_fails "release without vbp" release [file join $scratch release_without_vbp]
file mkdir [file join $scratch release_garbled]
set handle [open [file join $scratch release_garbled release.txt] w]
puts $handle [join [lreplace $lines 5 5 [string map {e-06 x-06} [lindex $lines 5]]] "\n"]
close $handle
post_fails "release with a garbled row" release [file join $scratch release_garbled]
file mkdir [file join $scratch release_no_return]
set handle [open [file join $scratch release_no_return release.txt] w]
puts $handle [join [lrange $lines 0 13] "\n"]
close $handle
post_fails "release without the return to code 8" release [file join $scratch release_no_return]

# POWER-DOWN
# The cases and their answers are described in tests/cases/generate.tcl
set figures [post pd [file join $cases pd_known]]
near "pd supply" [figure $figures idd_pd_ua] 0.5 1e-9
near "pd wake, supply last" [figure $figures wake_us] 1.0 1e-6
near "pd excursion, negative first" [figure $figures cm_peak_mv] -200 1e-6
set figures [post pd [file join $cases pd_cm_last]]
near "pd wake, common mode last" [figure $figures wake_us] 1.6 1e-6
near "pd excursion, positive last" [figure $figures cm_peak_mv] 250 1e-6
post_fails "pd missing" pd [file join $cases ac_known]
post_fails "pd without the pd column" pd [file join $cases pd_missing_pd]
post_fails "pd with a garbled row" pd [file join $cases pd_garbled]
post_fails "pd ending 1.5 us after the wake" pd [file join $cases pd_short]
post_fails "pd that never falls" pd [file join $cases pd_never_wakes]

# CMFB
# Four codes with a two-pole loop of 100, 200, 400 and 800 at DC (code 8 crosses highest) and
# settled common modes of +3, -8, +5 and +2 mV; Zclosed is 1 ohm, so Zopen is 1 + T.
proc two_pole_gain {dc f} {
    set product [list [expr {1.0 - ($f / 1e5) * ($f / 1e7)}] [expr {$f / 1e5 + $f / 1e7}]]
    measure::cdiv [list $dc 0.0] $product
}
proc cmfb_case {folder offsets_mv tails} {
    file mkdir $folder
    set records [open [file join $folder cmfb.txt] w]
    puts $records "codes 1 2 4 8"
    foreach code {1 2 4 8} offset $offsets_mv tail $tails {
        set handle [open [file join $folder cmfb_tran$code.txt] w]
        puts $handle " time v(xdut.outp_i) v(xdut.outn_i) v(vdd)"
        for {set step 0} {$step <= 500} {incr step} {
            set t [expr {$step * 1e-8}]
            set settled [expr {0.6 + $offset * 1e-3}]
            puts $handle " $t [expr {$settled + 0.01}] [expr {$settled - 0.01}] 1.2"
        }
        close $handle
        set closed [open [file join $folder cmfb_closed$code.txt] w]
        set open [open [file join $folder cmfb_open$code.txt] w]
        puts $closed " frequency v(xdut.vbp) v(xdut.vbp)"
        puts $open " frequency v(xdut.vbp) v(xdut.vbp)"
        for {set decade 30} {$decade <= 90} {incr decade} {
            set f [expr {10 ** ($decade / 10.0)}]
            lassign [two_pole_gain [expr {100.0 * $code}] $f] real imag
            puts $closed " $f 1.0 0.0"
            puts $open " $f [expr {1.0 + $real}] $imag"
        }
        close $closed
        close $open
        puts $records "tail$code [lindex $tail 0] [lindex $tail 1]"
    }
    close $records
}
cmfb_case [file join $scratch cmfb_known] {3 -8 5 2} {{0.44 0.18} {0.43 0.19} {0.30 0.17} {0.42 0.20}}
set figures [post cmfb [file join $scratch cmfb_known]]
set exact {}
foreach code {1 8} {
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[measure::cmag [two_pole_gain [expr {100.0 * $code}] $middle]] > 1} {set low $middle} else {set high $middle}
    }
    dict set exact $code [expr {180.0 - (atan($low / 1e5) + atan($low / 1e7)) * 180 / acos(-1)}]
}
near "cmfb margin code 1" [figure $figures pm_code1_deg] [dict get $exact 1] 0.5
near "cmfb worst margin, last code" [figure $figures pm_deg] [dict get $exact 8] 0.5
near "cmfb loop gain code 4" [figure $figures loop_gain_code4_db] [expr {20 * log10(400)}] 0.05
near "cmfb common mode, worst second" [figure $figures vocm_err_mv] -8 1e-6
near "cmfb tail, least third" [figure $figures ota_tail_vds_mv] 300 1e-6
near "cmfb tail vdsat, most last" [figure $figures ota_tail_vdss_mv] 200 1e-6
cmfb_case [file join $scratch cmfb_worst_first] {-9 -8 5 2} {{0.30 0.20} {0.43 0.19} {0.44 0.17} {0.42 0.18}}
set figures [post cmfb [file join $scratch cmfb_worst_first]]
near "cmfb common mode, worst first" [figure $figures vocm_err_mv] -9 1e-6
near "cmfb tail, least first" [figure $figures ota_tail_vds_mv] 300 1e-6
near "cmfb tail vdsat, most first" [figure $figures ota_tail_vdss_mv] 200 1e-6
file delete [file join $scratch cmfb_worst_first cmfb_open4.txt]
post_fails "cmfb missing table" cmfb [file join $scratch cmfb_worst_first]

# CMFB POLES
# 50 kohm + 2 x 5 kohm at the gates against 8.8 pF + 0.1 pF times the code. Per side at code 1, one
# unit's two 10.2 Mohm stacks in parallel against 24 kohm, with 9 pF + 0.2 pF.
set figures [post cmfb_poles [file join $cases cmfb_poles_known]]
set pi [expr {acos(-1)}]
foreach code {1 8} {
    near "cmfb gate pole code $code" [figure $figures pole_gate_code${code}_khz] \
        [expr {1e-3 / (2 * $pi * 60e3 * (8.8e-12 + $code * 1e-13))}] 1e-3
}
set r_stack [expr {1.0 / 1e-5 + 1.0 / 1e-5 + 1e-3 / 1e-10}]
foreach code {1 8} {
    set r_out [expr {1.0 / ($code / ($r_stack / 2) + 1.0 / 24000)}]
    near "cmfb output resistance code $code" [figure $figures r_out_code${code}_kohm] [expr {$r_out / 1e3}] 1e-3
    near "cmfb output pole code $code" [figure $figures pole_out_code${code}_mhz] [expr {1e-6 / (2 * $pi * $r_out * 9.2e-12)}] 1e-4
    near "cmfb loop gain estimate code $code" [figure $figures loop_gain_est_code${code}_db] \
        [expr {20 * log10(1e-4 * 5e3 * $code * 1e-3 * $r_out * 2 / 3.0)}] 1e-4
}
near "cmfb output capacitance" [figure $figures c_out_code4_pf] 9.2 1e-6
near "cmfb gate capacitance code 8" [figure $figures c_gate_code8_pf] 9.6 1e-6
near "cmfb vbp pole" [figure $figures pole_vbp_code2_mhz] [expr {1e-6 / (2 * $pi * 1e-15 * 5e3 * 25e3 / 30e3)}] 0.1
near "cmfb mirror pole" [figure $figures pole_mirror_code4_mhz] [expr {1e-6 * 1e-4 / (2 * $pi * 1e-13)}] 1e-4
near "cmfb lag zero" [figure $figures lag_zero_khz] [expr {1e-3 / (2 * $pi * 1e5 * 1e-11)}] 1e-4
near "cmfb lag pole" [figure $figures lag_pole_khz] [expr {1e-3 / (2 * $pi * (1e5 + 2e6 / 3) * 1e-11)}] 1e-4
post_fails "cmfb poles missing leg" cmfb_poles [file join $cases cmfb_poles_missing_leg]
post_fails "cmfb poles garbled" cmfb_poles [file join $cases cmfb_poles_garbled]
post_fails "cmfb poles missing" cmfb_poles [file join $cases ac_known]

# STARTUP
# Common mode 7 mV high until 25 us and -20 mV after the step back, which reaches the pin at 30.1 us
proc startup_case {folder} {
    file mkdir $folder
    set handle [open [file join $folder startup.txt] w]
    puts $handle " time v(xdut.outp_i) v(xdut.outn_i) v(vdd) v(en3)"
    for {set step 0} {$step <= 3600} {incr step} {
        set t [expr {$step * 1e-8}]
        set vdd [expr {$t < 1e-6 ? 1.2 * $t / 1e-6 : 1.2}]
        set en [expr {($t > 1.6e-6 && $t < 25.05e-6) || $t > 30.1e-6 ? $vdd : 0.0}]
        set offset [expr {$t < 30e-6 ? 0.007 : -0.020}]
        puts $handle " $t [expr {$vdd / 2 + $offset + 0.003}] [expr {$vdd / 2 + $offset - 0.003}] $vdd $en"
    }
    close $handle
}
startup_case [file join $scratch startup_known]
set figures [post startup [file join $scratch startup_known]]
near "startup at 20 us" [figure $figures vocm_err_mv] 7 1e-6
near "startup after the step" [figure $figures vocm_step_err_mv] -20 1e-6
near "startup step time" [figure $figures step_up_us] 30.1 0.01
post_fails "startup missing" startup [file join $cases ac_known]

# RX
# A 2.44 GHz tone of 10 mV differential at the pins and 0.12 mA differential at the output
# (12 mS), phase-shifted, on an uneven grid from 1.2 us; 2 mA from 1.2 V; common mode 3 mV high
proc rx_case {folder stop_table} {
    file mkdir $folder
    set frequency 2.44e9
    set start 1.2e-6
    set stop [expr {$start + 50e-9}]
    set handle [open [file join $folder rx_tone.txt] w]
    puts $handle "tone $frequency $start $stop"
    close $handle
    set handle [open [file join $folder rx.txt] w]
    puts $handle " time v(vdd) v(inp) v(inn) valp#branch valn#branch vdd#branch v(xdut.outp_i) v(xdut.outn_i)"
    set t 0.0
    set index 0
    set w [expr {2 * acos(-1) * $frequency}]
    while {$t < $stop_table + 5e-12} {
        set t [expr {min($t, $stop_table)}]
        set tone [expr {$t >= $start ? 1.0 : 0.0}]
        set v [expr {$tone * 0.005 * sin($w * $t + 0.3)}]
        set i [expr {$tone * 0.012 * 0.010 * sin($w * $t + 0.3 - 0.8)}]
        puts $handle " $t 1.2 $v [expr {-$v}] [expr {$i + 1e-3}] [expr {-$i + 1e-3}] -0.002 0.603 0.603"
        if {$t == $stop_table} {
            break
        }
        set t [expr {$t < $start - 1e-9 ? $t + 10e-9 : $t + ($index % 2 == 0 ? 2e-12 : 5e-12)}]
        incr index
    }
    close $handle
}
rx_case [file join $scratch rx_known] 1.25e-6
set figures [post rx [file join $scratch rx_known]]
near "rx gm" [figure $figures gm_tran_ms] 12.0 0.01
near "rx tone at the pins" [figure $figures vdm_tone_mv] 10.0 0.01
near "rx power" [figure $figures p_mw] 2.4 1e-6
near "rx common mode" [figure $figures vocm_rx_mv] 3.0 1e-6
rx_case [file join $scratch rx_short] 1.24e-6
post_fails "rx run shorter than its tone" rx [file join $scratch rx_short]

# COMPLEX DIVISION
# Integer parts must not truncate: (1 + 0j) / (2 + 0j) is 0.5
set ratio [measure::cdiv {1 0} {2 0}]
near "complex division of integers, real part" [lindex $ratio 0] 0.5 1e-12
near "complex division of integers, imaginary part" [lindex $ratio 1] 0 1e-12
set ratio [measure::cdiv {0 3} {0 -2}]
near "complex division of imaginary integers" [lindex $ratio 0] -1.5 1e-12

# COMPLEX PRODUCTS AND RECORDED GM
set product [measure::cmul {1 2} {3 -4}]
near "complex product, real part" [lindex $product 0] 11 1e-12
near "complex product, imaginary part" [lindex $product 1] 2 1e-12
near "complex scale" [lindex [measure::cscale {2 -3} -0.5] 1] 1.5 1e-12
# 6 mA out of outp and 4 mA into outn, turned by 90 degrees, over 0.5 V differential: 10 mS
near "gm from a record" [measure::record_gm {ac8 {0 0.006 0 -0.004 0.25 0 -0.25 0}} ac8] 0.01 1e-12
fails "gm from a short record" {measure::record_gm {ac8 {0 0.006 0 -0.004 0.25 0 -0.25}} ac8}

# LINE FITS
set fit [measure::line_fit {-40 -35 -30 -25} {-82 -77 -72 -67}]
near "line fit intercept" [lindex $fit 0] -42 1e-9
near "line fit slope" [lindex $fit 1] 1 1e-12
near "intercept of slopes 1 and 3" [measure::intercept {-40 1} {-28 3}] -6 1e-12
fails "line fit of two points" {measure::line_fit {1 2} {3 4}}
fails "line fit of one x" {measure::line_fit {1 1 1} {3 4 5}}
fails "intercept of parallel lines" {measure::intercept {-40 1} {-28 1}}

# IIP3
# Tones of 10 uA at -40 dBm rising 1 dB a dB, products with intercepts at the given levels, on an
# even 8 ps grid from 0 to 250 ns, and the currents split +-half between the two ammeters
proc iip3_case {folder low high levels {fundamental_slope 1.0}} {
    file mkdir $folder
    set handle [open [file join $folder iip3.txt] w]
    puts $handle "window 5e-08 2.5e-07"
    foreach level $levels {
        puts $handle "level_$level $level"
    }
    close $handle
    set two_pi [expr {2 * acos(-1)}]
    foreach level $levels {
        set a1 [expr {1e-5 * 10 ** ($fundamental_slope * ($level + 40) / 20.0)}]
        set linear [expr {1e-5 * 10 ** (($level + 40) / 20.0)}]
        set a_low [expr {$linear * 10 ** (2 * ($level - $low) / 20.0)}]
        set a_high [expr {$linear * 10 ** (2 * ($level - $high) / 20.0)}]
        set handle [open [file join $folder iip3_$level.txt] w]
        puts $handle " time valp#branch valn#branch"
        for {set index 0} {$index <= 31250} {incr index} {
            set t [expr {$index * 8e-12}]
            set i [expr {$a1 * (cos($two_pi * 2.440e9 * $t + 0.4) + cos($two_pi * 2.445e9 * $t - 1.1)) \
                + $a_low * sin($two_pi * 2.435e9 * $t + 0.2) + $a_high * cos($two_pi * 2.450e9 * $t + 2.0)}]
            puts $handle " $t [expr {$i + 1e-3}] [expr {-$i + 1e-3}]"
        }
        close $handle
    }
}
iip3_case [file join $scratch iip3_low_worse] -8 -6 {-40 -35 -30 -25}
set figures [post iip3 [file join $scratch iip3_low_worse]]
near "iip3 worst, lower product first" [figure $figures iip3_dbm] -8 0.01
near "iip3 of the lower product" [figure $figures iip3_low_dbm] -8 0.01
near "iip3 of the upper product" [figure $figures iip3_high_dbm] -6 0.01
near "iip3 fundamental slope" [figure $figures fundamental_slope] 1 0.001
near "iip3 product slope" [figure $figures im3_low_slope] 3 0.001
near "iip3 products at the lowest level" [figure $figures im3_high_dbc_lowest] -68 0.01
iip3_case [file join $scratch iip3_high_worse] -5 -9 {-25 -40 -30}
set figures [post iip3 [file join $scratch iip3_high_worse]]
near "iip3 worst, upper product" [figure $figures iip3_dbm] -9 0.01
near "iip3 products at the lowest level, levels unordered" [figure $figures im3_low_dbc_lowest] -70 0.01
iip3_case [file join $scratch iip3_compressed] -8 -6 {-40 -35 -30 -25} 0.8
post_fails "iip3 out of the linear region" iip3 [file join $scratch iip3_compressed]
iip3_case [file join $scratch iip3_two_levels] -8 -6 {-40 -35}
post_fails "iip3 from two levels" iip3 [file join $scratch iip3_two_levels]
file delete [file join $scratch iip3_low_worse iip3_-30.txt]
post_fails "iip3 with a level missing" iip3 [file join $scratch iip3_low_worse]

# DATASHEET ROWS
# A run with gm at four corners, gm1_step at typ and in two mismatch samples, and a row with no
# value. The table replaces what stands between the markers, and the text around them stays.
proc datasheet_case {folder values} {
    file mkdir [file join $folder run spec]
    set handle [open [file join $folder run spec values.csv] w]
    puts $handle "row,where,value,unit,netlist"
    puts -nonewline $handle $values
    close $handle
    set handle [open [file join $folder run report.json] w]
    puts $handle {{"checks": {"spec": {"items": [
        {"name": "gm", "status": "pass", "text": "9.7 mS (at least 9) at slow_cold; 4 values"},
        {"name": "gm1_step", "status": "fail", "text": "1.5 dB (at least -1.2, at most 1.2) at typ/2"},
        {"name": "model_gm", "status": "fail", "text": "no value"},
        {"name": "corners", "status": "pass", "text": "typ, slow_hot, slow_cold, fast_cold"}]}}}}
    close $handle
    set handle [open [file join $folder datasheet.md] w]
    puts $handle "Above\n<!-- rows: old -->\nold table\n<!-- end of rows -->\nBelow"
    close $handle
    set handle [open [file join $folder rows.toml] w]
    puts $handle "\[\[spec\]\]\nname = \"gm\"\nfigure = \"ac.gm_ms\"\n"
    puts $handle "\[\[spec\]\]\nname = \"gm1_step\"\nfigure = \"ac.gm1_err_db\"\n"
    puts $handle "\[\[spec\]\]\nname = \"model_gm\"\nfigure = \"model.gm_err_db\""
    close $handle
}
proc datasheet_run {folder} {
    exec tclsh [file join $::root benches datasheet.tcl] [file join $folder run] [file join $folder datasheet.md] abc1234 \
        [file join $folder rows.toml]
    set handle [open [file join $folder datasheet.md]]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}
set folder [file join $scratch datasheet_known]
datasheet_case $folder [join {
    gm,typ,11.88,mS,layout gm,slow_hot,10.86,mS,layout gm,slow_cold,9.695,mS,layout gm,fast_cold,12.29,mS,layout
    gm1_step,typ,0.3,dB,layout gm1_step,typ/1,-0.4,dB,layout gm1_step,typ/2,1.5,dB,layout
} "\n"]
set lines [datasheet_run $folder]
report [expr {[lindex $lines 0] eq "Above" && [lindex $lines end-1] eq "Below"}] "datasheet text around the rows" [join $lines |]
report [expr {[lsearch -exact $lines "old table"] < 0}] "datasheet old rows replaced" [join $lines |]
report [expr {[lsearch -exact $lines "| gm | at least 9 mS | 11.88 mS | 10.86 mS | 9.695 mS | 12.29 mS | - | macro, drawn blocks extracted | pass |"] >= 0}] \
    "datasheet row at four corners" [join $lines |]
report [expr {[lsearch -exact $lines "| gm1_step | at least -1.2, at most 1.2 dB | 0.3 dB | - | - | - | -0.4 dB to 1.5 dB (2 runs) | macro, drawn blocks extracted | fail |"] >= 0}] \
    "datasheet row with mismatch samples" [join $lines |]
report [expr {[lsearch -exact $lines "| model_gm |  | - | - | - | - | - | model against the macro, drawn blocks extracted | fail |"] >= 0}] "datasheet row with no value" [join $lines |]
report [string match "*revision abc1234*" [lindex $lines 1]] "datasheet rows name the revision" [lindex $lines 1]
set folder [file join $scratch datasheet_garbled]
datasheet_case $folder "gm,typ,11.8x,mS,layout\n"
fails "datasheet with a garbled value" {datasheet_run $folder}
set folder [file join $scratch datasheet_missing]
datasheet_case $folder "gm,typ,11.88,mS,layout\n"
file delete [file join $folder run report.json]
fails "datasheet without the run's report" {datasheet_run $folder}
set folder [file join $scratch datasheet_unnamed]
datasheet_case $folder "gm,typ,11.88,mS,layout\n"
set handle [open [file join $folder rows.toml] w]
puts $handle "\[\[spec\]\]\nname = \"gm\"\nfigure = \"ac.gm_ms\""
close $handle
fails "datasheet with a row that no configuration names" {datasheet_run $folder}

source [file join $root tests logic.tcl]
source [file join $root tests flow.tcl]
source [file join $root tests model.tcl]

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]

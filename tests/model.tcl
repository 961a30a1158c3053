# Known-answer tests of the model bench: its records, its parameters and the model run in Icarus.
# Sourced by run.tcl, whose report, near and fails it uses.

source [file join $root benches model.tcl]
set model::quiet 1
set omega [expr {2 * acos(-1) * 2.44e9}]

proc case_records {name file} {
    measure::records [file join $::cases $name $file]
}

# BIAS
set lines [model::mirror_lines [case_records model_bias_known mirror.txt]]
near "mirror vcn" [dict get $lines vcn] 0.79 1e-12
near "mirror supply" [dict get $lines vdd] 1.2 1e-12
fails "mirror with a line missing" {model::mirror_lines [case_records model_bias_missing_line mirror.txt]}
set branches [model::branch_lines [case_records model_bias_known switches.txt]]
near "vcn3 at code 4" [lindex [dict get $branches vcn3] 4] 0.787 1e-12
near "vcn1 parked at code 2" [lindex [dict get $branches vcn1] 2] 0 1e-12
near "vcp0 parked at code 0" [lindex [dict get $branches vcp0] 0] 1.2 1e-12
near "vcp0 at code 8" [lindex [dict get $branches vcp0] 8] 0.44 1e-12
fails "switches with a code missing" {model::branch_lines [case_records model_bias_missing_code switches.txt]}

set vbp [model::balance [file join $cases model_balance_known]]
near "balance at code 8" [dict get $vbp 8] 0.7246 1e-7
near "balance at code 1" [dict get $vbp 1] 0.7243 1e-7
near "balance rising through zero" \
    [model::balance_point [dict create v-sweep {0.70 0.71 0.72 0.73} current {-3e-5 -1e-5 3e-5 4e-5}]] 0.7125 1e-12
fails "balance with a word in a table" {model::balance [file join $cases model_balance_garbled]}
fails "balance crossing twice" {model::balance [file join $cases model_balance_twice]}
fails "balance that never crosses" {model::balance_point [dict create v-sweep {0.70 0.71 0.72} current {1e-5 2e-5 3e-5}]}
fails "balance without its tables" {model::balance [file join $cases model_bias_known]}

set bias [model::bias $lines $branches 0.7246]
near "pCS gates at vbp" [lindex [dict get $bias gpn] 3] 0.7246 1e-12
near "nCS gates at vbn" [lindex [dict get $bias gnp] 0] 0.48 1e-12
near "outputs at VDD/2" [lindex [dict get $bias outn_i] 5] 0.6 1e-12
near "vcn2 at code 6" [lindex [dict get $bias vcn2] 6] 0.788 1e-12
near "vbt at code 1" [lindex [dict get $bias vbt] 1] 0.43 1e-12
set text [model::bias_include $bias]
report [string match ".param code=8\n*" $text] "bias include sets the code" $text
report [regexp {\n\.param vbp = 0\.7246\n} $text] "vbp as a plain parameter" $text
report [regexp {\n\.param vcn1 = \{code == 0 \? 0 : code == 1 \? 0\.789 : code == 2 \? 0 : } $text] "vcn1 by code from 0" $text
set text [model::bias_include [dict remove $lines vdd]]
report [expr {$text eq ".param vbn = 0.48\n.param vcn = 0.79\n.param vcp = 0.44\n.param vbt = 0.43"}] "mirror lines alone set no code" $text
set text [model::code_param vbn {1 2 3 4 5 6 7 8}]
report [expr {$text eq ".param vbn = {code == 1 ? 1 : code == 2 ? 2 : code == 3 ? 3 : code == 4 ? 4 : code == 5 ? 5 : code == 6 ? 6 : code == 7 ? 7 : 8}"}] \
    "parameter that follows the code" $text
fails "parameter with seven codes" {model::code_param vbn {1 2 3 4 5 6 7}}
fails "parameter of codes 0 to 8 with eight values" {model::code_param vbn {1 2 3 4 5 6 7 8} $model::bias_codes}

# CORE
set core [case_records model_core_known core.txt]
set gu_n [model::unit_gm $core n]
set gu_p [model::unit_gm $core p]
near "unit pair, nCS path" [measure::cmag $gu_n] 6.25e-4 1e-12
near "unit pair, pCS path" [measure::cmag $gu_p] 5e-4 1e-12
near "unit pair, current out of the outputs" [lindex $gu_n 0] -6.25e-4 1e-12
set parameters [model::core_parameters $core]
near "pCS path phase" [dict get $parameters phase_pn_deg] -30 1e-6

# A disabled unit pair is -10j uS on each path, and gu = -(1.0580 - 0.25j) mS
set leak_n [model::leak_gm $core n]
near "leak of the nCS path, real" [lindex $leak_n 0] 0 1e-15
near "leak of the nCS path, imaginary" [lindex $leak_n 1] -1e-5 1e-15
near "leak of a unit pair" [dict get $parameters g_leak] 2e-5 1e-15
set gu_angle [expr {180.0 - atan(2.5e-4 / (6.25e-4 + 5e-4 * cos(acos(-1) / 6))) * 180.0 / acos(-1)}]
near "leak phase against gu" [dict get $parameters phase_leak_deg] [expr {-90.0 - $gu_angle + 360.0}] 1e-6
near "core fit at code 1" [model::core_fit_db $core 1] 0 1e-7
near "core fit at code 2" [model::core_fit_db $core 2] 0 1e-7
near "core fit at code 4, 1 % high" [model::core_fit_db $core 4] [expr {-20 * log10(1.01)}] 1e-7
fails "core without its leak drive" {model::core_parameters [case_records model_core_missing_leak core.txt]}
fails "core with a code missing" {model::admittance [case_records model_core_missing_code core.txt] 5 {op on}}
fails "core garbled" {case_records model_core_garbled core.txt}

set gates [model::network [model::admittance $core 8 $model::gates] $model::gates]
lassign [model::r_and_c [dict get $gates gnp]] resistance capacitance
near "gate load resistance" $resistance 1250 1e-6
near "gate load capacitance, less the coupling across" $capacitance 443e-15 1e-20
lassign [model::r_and_c [dict get $gates "gnp gnn"]] resistance capacitance
near "gate coupling across the legs" $capacitance 7e-15 1e-20
near "gate coupling with no loss is open" $resistance 1e12 0
lassign [model::r_and_c [dict get $gates "gpp gpn"]] resistance capacitance
near "pCS gate coupling" $capacitance 7e-15 1e-20
lassign [model::r_and_c [dict get $gates gpp]] resistance capacitance
near "pCS gate load resistance" $resistance [expr {1 / 1.3e-3}] 1e-6
near "pCS gate load capacitance" $capacitance 623e-15 1e-20
set outputs [model::network [model::admittance $core 3 $model::outputs] $model::outputs]
lassign [model::r_and_c [dict get $outputs op]] resistance capacitance
near "output load resistance at code 3" $resistance [expr {1e4 / 3}] 1e-6
near "output load capacitance at code 3" $capacitance 307e-15 1e-20
lassign [model::r_and_c [dict get $outputs "op on"]] resistance capacitance
near "output coupling" $capacitance 8e-15 1e-20
set include [model::admittance_include $core $gu_n $gu_p]
report [regexp {\.param r_op = \{code == 1 \? 10000 : code == 2 \? 5000 : } $include] "output load in the include" $include
report [regexp {\.param weight_n = 0\.5555555} $include] "weight of the nCS path" $include

# INVERSE
# A pivot is needed in both orders: the larger entry of the first column stands first or last
set inverse [model::invert [dict create "a a" {0 0} "a b" {2 0} "b a" {4 0} "b b" {1 0}] {a b}]
near "inverse with the pivot last, a b" [lindex [dict get $inverse "a b"] 0] 0.25 1e-12
near "inverse with the pivot last, b a" [lindex [dict get $inverse "b a"] 0] 0.5 1e-12
near "inverse with the pivot last, a a" [lindex [dict get $inverse "a a"] 0] -0.125 1e-12
set inverse [model::invert [dict create "a a" {4 0} "a b" {1 0} "b a" {0 0} "b b" {2 0}] {a b}]
near "inverse with the pivot first, a a" [lindex [dict get $inverse "a a"] 0] 0.25 1e-12
near "inverse with the pivot first, a b" [lindex [dict get $inverse "a b"] 0] -0.125 1e-12
set inverse [model::invert [dict create "a a" {0 1} "a b" {0 0} "b a" {0 0} "b b" {2 0}] {a b}]
near "inverse of j" [lindex [dict get $inverse "a a"] 1] -1 1e-12
fails "inverse of a singular matrix" {model::invert [dict create "a a" {1 0} "a b" {2 0} "b a" {2 0} "b b" {4 0}] {a b}}

# COUPLING NETWORK
set couple [case_records model_couple_known couple.txt]
set parameters [model::couple_parameters $couple]
near "divider np" [dict get $parameters hin_np] 0.95 1e-6
near "divider pp" [dict get $parameters hin_pp] 0.97 1e-6
near "divider nn" [dict get $parameters hin_nn] 0.94 1e-6
near "divider pn" [dict get $parameters hin_pn] 0.96 1e-6
near "gate bias noise less the front's" [dict get $parameters vn_gate] [expr {sqrt(1.6e-20)}] 1e-16
fails "gate noise that is all the front's" {model::couple_parameters [case_records model_couple_front_only couple.txt]}
set source [model::source_include $couple]
report [regexp {\.param r_gnp_gpp = 85 c_gnp_gpp = -?0\n} $source] "source shared between the gates of a leg" $source
report [regexp {\.param r_gnp = 340 } $source] "source of gnp" $source
report [regexp {\.param r_gpn = 56\.66666} $source] "source of gpn" $source

# OUTPUT NETWORK
set parameters [model::output_parameters [case_records model_output_known output.txt]]
near "output split at code 1" [dict get $parameters hout_1] 0.945 1e-6
near "output split at code 8" [dict get $parameters hout_8] 0.91 1e-6
near "load noise" [dict get $parameters in_load] [expr {sqrt(1.21e-23)}] 1e-18
fails "negative load noise" {model::output_parameters [case_records model_output_negative_noise output.txt]}

# MACRO
set macro [case_records model_macro_known macro.txt]
near "circuit gm" [measure::record_gm $macro ac8] 0.01 1e-9
near "circuit gm at code 1" [measure::record_gm $macro ac1] [expr {0.00125 * 10 ** (1.0 / 20)}] 1e-11
near "circuit step at code 2" [measure::step_error_db [measure::record_gm $macro ac2] [measure::record_gm $macro ac8] 2] -0.5 1e-6
lassign [model::circuit_bias $macro] circuit_vbp circuit_common
near "circuit vbp" $circuit_vbp 0.72 1e-12
near "circuit common mode" $circuit_common 0.003 1e-12
near "circuit common mode at code 2" [lindex [model::circuit_bias $macro 2] 1] 0.001 1e-12
fails "circuit gm at a code not run" {measure::record_gm $macro ac3}
near "circuit noise less the front's" [model::own_noise [case_records model_macro_known macro_noise.txt] noise8] 2e-22 1e-30
set currents [model::test_currents [case_records model_macro_known macro_test.txt]]
near "circuit test current of branch 3" [lindex $currents 3] 8e-5 1e-12
fails "circuit with a dead branch" {model::test_currents [case_records model_macro_dead_branch macro_test.txt]}
near "gm error, model high" [model::gm_error_db 0.0110 0.0100] [expr {20 * log10(1.1)}] 1e-9
near "gm error, model low" [model::gm_error_db 0.0100 0.0110] [expr {-20 * log10(1.1)}] 1e-9
fails "gm error of a zero circuit gm" {model::gm_error_db 0.01 0}

# PARAMETER FILES
set known [file join $cases model_parameters_known seiga_lnta.params]
set values [model::read_parameters $known]
near "parameter file, gu_p" [dict get $values gu_p] 5e-4 0
near "parameter file, hout_3" [dict get $values hout_3] 0.75 1e-12
near "parameter file, g_leak" [dict get $values g_leak] 1e-4 0
foreach case {missing garbled twice no_leak} {
    fails "parameter file $case" [list model::read_parameters [file join $cases model_parameters_$case seiga_lnta.params]]
}
set text [model::parameter_text $values {"first line" "second line"}]
report [string match "# first line\n# second line\ngu_n 0.001\n*" $text] "parameter text" $text
report [string match "*\nphase_pn_deg 60\ng_leak 0.0001\nphase_leak_deg 60\nhin_np 0.9\n*" $text] "leak after the unit pairs" $text
set text [model::parameter_text [dict replace $values phase_leak_deg -120] {}]
report [string match "*\nphase_leak_deg -120\n*" $text] "parameter text with a negative leak phase" $text
fails "parameter text with a negative leak" {model::parameter_text [dict replace $values g_leak -1e-4] {}}
fails "parameter text with a negative divider" {model::parameter_text [dict replace $values hin_nn -0.9] {}}
fails "parameter text with an unknown name" {model::parameter_text [dict replace $values gain 2] {}}

# MODEL IN ICARUS
# gu = sqrt(1 + 0.25 + 0.5) mS, and the lines of the two paths add as 0.9 and 0.4 mS 60 degrees apart
set folder [file join $scratch model_known]
file mkdir $folder
set figures [model::run_model $folder $known]
set paths [expr {sqrt(0.81 + 0.16 + 0.36) * 1e-3}]
set gm [expr {8 * $paths * 0.8}]
near "model gu" [dict get $figures gu] [expr {sqrt(1.75) * 1e-3}] 1e-12
near "model hin" [dict get $figures hin] [expr {$paths / (sqrt(1.75) * 1e-3)}] 1e-9
near "model gm at code 8" [dict get $figures gm] $gm 1e-12
set noise [expr {sqrt((1e-22 * 0.64 + 25e-24) / ($gm * $gm) + (1e-10 * sqrt(1.75) * 1e-3 / $paths) ** 2)}]
near "model noise at code 8" [dict get $figures vnoise] $noise 1e-16
near "model test current of branch 0" [dict get $figures iatest0] 2e-5 1e-15
near "model test current of branch 3" [dict get $figures iatest3] 8e-5 1e-15
foreach name {gm_pd vnoise_pd iatest_pd} {
    near "model $name" [dict get $figures $name] 0 0
}
set awake [dict create gm 1e-2 vnoise 1e-9 gu 1e-3 hin 0.9 gm1 1e-3 gm2 2e-3 gm4 4e-3 iatest0 1e-5 \
    iatest1 1e-5 iatest2 2e-5 iatest3 4e-5 gm_pd 0 vnoise_pd 0 iatest_pd 0]
near "model figures, test current in power-down" [dict get [model::model_figures $awake] iatest_pd] 0 0
fails "model with gm in power-down" {model::model_figures [dict replace $awake gm_pd 1e-3]}
fails "model with atest current in power-down" {model::model_figures [dict replace $awake iatest_pd 4e-5]}
fails "model without its power-down figures" {model::model_figures [dict remove $awake vnoise_pd]}

# At code n the unit pairs give n gu and the disabled ones (8 - n) 0.1 mS 60 degrees ahead
set gu [expr {sqrt(1.75) * 1e-3}]
foreach code {1 2 4} {
    set leak [expr {(8 - $code) * 1e-4}]
    set sum [expr {hypot($code * $gu + $leak * 0.5, $leak * sqrt(0.75))}]
    set expected [expr {$sum * $paths / $gu * (0.8 - 0.01 * (8 - $code))}]
    near "model gm at code $code" [dict get $figures gm$code] $expected 1e-12
}
foreach case {missing garbled twice no_leak} {
    set folder [file join $scratch model_$case]
    file mkdir $folder
    fails "model with a parameter file $case" [list model::run_model $folder [file join $cases model_parameters_$case seiga_lnta.params]]
}
fails "model without a parameter file" [list model::run_model $folder [file join $cases nothing.params]]

# RUNS
set text [model::macro_subckt [file join $root cells seiga_lnta.spice]]
report [string match ".subckt seiga_lnta *\n*.ends seiga_lnta" $text] "macro subcircuit" [string range $text 0 60]
report [expr {[string first ".include" $text] < 0}] "macro subcircuit without its includes" $text
fails "macro subcircuit from a block's file" {model::macro_subckt [file join $root cells lnta_couple.spice]}
report [expr {[llength [model::log_errors "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1"]] == 0}] "clean log" ""
report [expr {[llength [model::log_errors "Error: unknown subckt: x1 a 0 nothing"]] == 1}] "log with an error" ""
report [expr {[llength [model::log_errors "doAnalyses: TRAN:  Timestep too small"]] == 1}] "log with a failed transient" ""
report [expr {[llength [model::log_errors "Note: Transient op started"]] == 1}] "log with a failed operating point" ""

set folder [file join $scratch model_decks]
file mkdir $folder
set empty [file join $folder empty.inc]
model::write_file $empty "* nothing"
set records [model::simulate [file join $cases model_decks good.sp] $folder $empty $empty $empty]
near "good deck" [measure::record $records current] 5e-4 1e-12
set deck [measure::read_text [file join $folder good.sp]]
report [string match "Seiga model bench runner test*\n.include \"$empty\"\n*" $deck] "deck with its title first and the includes after" $deck
fails "broken deck" {model::simulate [file join $cases model_decks broken.sp] $folder $empty $empty $empty}

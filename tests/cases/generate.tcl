# Writes the known-answer cases of the bench measurements into this folder.

set here [file dirname [file normalize [info script]]]

proc write_case {name file lines} {
    file mkdir [file join $::here $name]
    set handle [open [file join $::here $name $file] w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc number {value} {
    format %.9g $value
}

# The lines without those that match pattern
proc without {lines pattern} {
    set kept {}
    foreach line $lines {
        if {![string match $pattern $line]} {
            lappend kept $line
        }
    }
    return $kept
}

# The lines with word index of each line that matches pattern set to value
proc edited {lines pattern index value} {
    set result {}
    foreach line $lines {
        if {[string match $pattern $line]} {
            set line [lreplace $line $index $index $value]
        }
        lappend result $line
    }
    return $result
}

# AC
# Gm at code 8 is 10 mS, and codes 7 down to 1 lie +0.2, -0.4, +0.6, +0.3, -0.8, -0.5 and +1.0 dB
# off n/8 of it, so the farthest error is the first (code 1) and the least step is from 5 to 6.
# Every pin voltage and current is turned by 0.7 rad, which the magnitude must ignore.
# Each device of the reference units has Vds 0.3 V and a margin of 200 mV, but for the least pcs
# (70 mV) and ncs (110 mV) in the first unit and the least pcg (90 mV) and ncg (50 mV, the least of
# all) in the last. Supply current is 1.95 mA at code 8 and 0.158 mA at code 0, so 112 uA a unit,
# and the supply of 1.25 V gives 2.4375 mW at code 8.
set lines {"codes 8 7 6 5 4 3 2 1 0" "out8 0.6 0.62" "out1 0.61 0.59" "idd8 0.00195" "vdd 1.25" "idd0 0.000158"}
set refs {xrefp0 xrefp1 xrefp2 xrefp3 xrefn0 xrefn1 xrefn2 xrefn3}
set special {xrefp0.pcs 0.07 xrefn3.ncg 0.05 xrefn3.pcg 0.09 xrefp0.ncs 0.11}
foreach ref $refs {
    foreach position {pcs pcg ncg ncs} {
        set key $ref.$position
        set margin [expr {[dict exists $special $key] ? [dict get $special $key] : 0.2}]
        lappend lines "stack8.$key 0.3 [number [expr {0.3 - $margin}]]"
    }
}

# Gm at code n error_db off n/8 of 10 mS
proc gain_gm {code error_db} {
    expr {0.010 * $code / 8.0 * 10 ** ($error_db / 20.0)}
}

proc gain_line {code gm} {
    set c [expr {cos(0.7)}]
    set s [expr {sin(0.7)}]
    set vp [list [expr {0.25 * $c}] [expr {0.25 * $s}]]
    set vn [list [expr {-0.25 * $c}] [expr {-0.25 * $s}]]
    set idm [expr {$gm * 0.5}]
    set ip [list [expr {$idm * $c}] [expr {$idm * $s}]]
    set in [list [expr {-$idm * $c}] [expr {-$idm * $s}]]
    set values {}
    foreach value [concat $ip $in $vp $vn] {
        lappend values [number $value]
    }
    return "ac$code [join $values]"
}

set gm [dict create]
dict for {code error} {8 0.0 7 0.2 6 -0.4 5 0.6 4 0.3 3 -0.8 2 -0.5 1 1.0} {
    dict set gm $code [gain_gm $code $error]
    lappend lines [gain_line $code [dict get $gm $code]]
}
write_case ac_known ac.txt $lines

# The same with one value of code 4 garbled, code 6 one value short, and code 5 left out
write_case ac_garbled ac.txt [edited $lines "ac4 *" 2 abc]
write_case ac_short_record ac.txt [lmap line $lines {expr {[string match "ac6 *" $line] ? [lrange $line 0 7] : $line}}]
write_case ac_missing_code ac.txt [without $lines "ac5 *"]

# Code 7 at +1.1 dB: the farthest error and the least step (7 to 8, 0.0598 dB) are both the last
write_case ac_table_last ac.txt [concat [without $lines "ac7 *"] [list [gain_line 7 [gain_gm 7 1.1]]]]

# The least margin of all in the first unit: its pCS at 40 mV
write_case ac_stack_first ac.txt [edited $lines "stack8.xrefp0.pcs *" 2 0.26]

# One device of a reference unit left out, one with a saturation voltage of zero, and the code 0
# supply and the supply voltage left out
write_case ac_missing_device ac.txt [without $lines "stack8.xrefn2.pcg *"]
write_case ac_zero_vdsat ac.txt [edited $lines "stack8.xrefp2.ncs *" 2 0]
write_case ac_missing_idle ac.txt [without $lines "idd0 *"]
write_case ac_missing_vdd ac.txt [without $lines "vdd *"]

# TESTDC
# 10, 12, 20 and 40 uA: the share of one unit is 10.25 uA
write_case testdc_known testdc.txt {"branches 0 1 2 3" "itest0 1e-05" "itest1 1.2e-05" "itest2 2e-05" "itest3 4e-05"}
write_case testdc_missing_branch testdc.txt {"branches 0 1 2 3" "itest0 1e-05" "itest1 1.2e-05" "itest3 4e-05"}

# NOISE
# Input noise equal to the source's own, so F = 2; the groups take 25, 10 and 5 % of the output noise
set source [expr {4 * 1.380649e-23 * 290 * 50}]
write_case noise_known noise.txt [list "inoise [number $source]" "onoise 1e-18" "onoise_balun 2.5e-19" "onoise_match 1e-19" "onoise_load 5e-20"]

# SPARAM
# Reflection of 0.3, 0.1 and 0.2 at turned phases, with the worst first or last
proc sparam_case {name gammas} {
    set lines [list " frequency v(port) v(port) v(src) v(src)"]
    set index 0
    foreach gamma $gammas {
        set phase [expr {0.4 * $index}]
        set real [expr {(1 + $gamma * cos($phase)) / 2}]
        set imag [expr {$gamma * sin($phase) / 2}]
        lappend lines " [format %.6e [expr {2.402e9 + $index * 1e7}]] [number $real] [number $imag] 1.0 0.0"
        incr index
    }
    write_case $name sparam.txt $lines
}
sparam_case sparam_max_first {0.3 0.1 0.2}
sparam_case sparam_max_last {0.1 0.2 0.3}

# CMFB POLES
# Per side: each stack 10.2 Mohm (gm 1 mS, gds 10 uS), 4 kohm sense and 20 kohm load, 50 kohm gate
# resistor, 5 kohm at vbp, 9 pF of DC block and 25 fF of drains a unit. The gate node holds 0.1 pF
# a unit and a fixed 8 pF plus 0.1 pF times the code, so each code has a gate pole of its own. The
# mirror has 0.1 mS against 0.1 pF, and the lag 1 Mohm, 2 Mohm, 0.1 Mohm and 10 pF.
set lines {"codes 1 2 4 8"}
foreach code {1 2 4 8} {
    lappend lines "stack$code 1e-3 1e-5 1e-3 1e-5 1e-3 1e-5 1e-5"
    lappend lines "sense$code 4000 20000 50000"
    lappend lines "fixedcap$code [number [expr {8e-12 + $code * 1e-13}]] 9e-12"
    foreach leg {xp0 xp1 xp2a xp2b xp3a xp3b xp3c xp3d} {
        lappend lines "gatecap$code.$leg 6e-14 3e-14 1e-14"
        lappend lines "outcap$code.$leg 1e-14 5e-15 5e-15 5e-15"
    }
    lappend lines "vbp$code 1.5e-4 3e-5 2e-5"
    lappend lines "vbpcap$code 1e-15 0 0 0 0 0 0 0 0 0 0"
    lappend lines "mirror$code 1e-4 1e-4 5e-14 0 0 4e-14 0 0 1e-14 0 0"
    lappend lines "lag$code 1e6 1e6 1e6 1e5 1e-11"
}
write_case cmfb_poles_known cmfb_poles.txt $lines
write_case cmfb_poles_missing_leg cmfb_poles.txt [without $lines "outcap4.xp3c *"]
write_case cmfb_poles_garbled cmfb_poles.txt [edited $lines "lag1 *" 4 1e5x]

# CORE
# Pins of 400, 600, 410 and 610 fF and an output of 350 fF with 8 fF to the other output, each
# with a small loss. Leg P gives -6 - 1j and -7 + 1j mA/V from its two pins, leg N -5 - 2j and
# -6 + 2j, so the legs are 13 and 11 mS and the core's differential Gm 6 mS.
set omega [expr {2 * acos(-1) * 2.44e9}]
proc susceptance {farads} {
    number [expr {$::omega * $farads}]
}
set lines [list "frequency 2.44e9"]
lappend lines "drive.gnp 1e-5 [susceptance 400e-15] -0.006 -0.001 0 0"
lappend lines "drive.gpp 1e-5 [susceptance 600e-15] -0.007 0.001 0 0"
lappend lines "drive.gnn 1e-5 [susceptance 410e-15] 0 0 -0.005 -0.002"
lappend lines "drive.gpn 1e-5 [susceptance 610e-15] 0 0 -0.006 0.002"
lappend lines "drive.op 2e-5 [susceptance 350e-15] 2e-5 [susceptance 350e-15] 0 [susceptance -8e-15]"
write_case core_known core.txt $lines
write_case core_missing_pin core.txt [without $lines "drive.gpn *"]
write_case core_garbled core.txt [edited $lines "drive.gpp *" 2 6e-4x]

# LOGIC
# The logic testbench with three failed checks of 2369, the reset test with five unknown output
# bits of 4090, a run stopped by its cycle limit before the counts, and a garbled count
set lines {
    "FAIL sequence: slot length: slot 2 lasts 63 cycles, not 64"
    "FAIL test_en dropped in slot 1: break before make: en 0010 to 1100 with sel 0010 before and 0000 after at cycle 473"
    "FAIL receive code 9: outputs: en 1110, sel 0000, test_busy 0, test_done 0, expected en 1111"
    "short pulses: 10 not caught, 16 busy for one cycle, 6 for two"
    "result checks 2369"
    "result failures 3"
    "tb/seiga_ctrl_tb.sv:354: $finish called at 66187500 (1ps)"
}
write_case logic_known seiga_ctrl_tb.txt $lines
write_case logic_garbled seiga_ctrl_tb.txt [edited $lines "result failures *" 2 3x]
write_case logic_missing seiga_ctrl_tb.txt [list [lindex $lines 0] \
    "FATAL: tb/seiga_ctrl_tb.sv:109: no end after 6000 cycles" "       Time: 187500000  Scope: seiga_ctrl_tb"]
write_case logic_reset_known seiga_ctrl_reset_tb.txt {
    "UNKNOWN at reset assertion: en 0000, sel 0000, test_busy x, test_done x"
    "UNKNOWN reset cycle 0: en 0000, sel 0x00, test_busy 0, test_done 0"
    "UNKNOWN cycle 12 after release: en 0z10, sel 0000, test_busy x, test_done 0"
    "test_busy in 256 cycles and test_done in 44 after release"
    "result unknown_outputs 5"
    "result samples 4090"
    "tb/seiga_ctrl_reset_tb.sv:81: $finish called at 12750000 (1ps)"
}

# FLOW
# Two routing violations, one antenna net and DRC markers of 1 + 3 (multiplicity) outside the
# density rules, so 7 violations, with two density markers that are not counted. Slack at slow
# is 12.3456 ns setup and 0.2345 ns hold, at fast 14.5678 ns and -0.0625 ns.
set route_report {
    "violation type: Short"
    "\tsrcs: net:_012_ net:_031_"
    "\tbbox = ( 20.16, 33.6 ) - ( 20.36, 33.8 ) on Layer Metal2"
    "violation type: Metal Spacing"
    "\tsrcs: net:clknet_0_clk"
    "\tbbox = ( 41.28, 50.4 ) - ( 41.5, 50.61 ) on Layer Metal3"
}
set route_metrics {
    "\{"
    "    \"detailedroute__route__drc_errors__iter:0\": 41,"
    "    \"detailedroute__route__drc_errors\": 2,"
    "    \"detailedroute__antenna_diodes_count\": 0,"
    "    \"detailedroute__antenna__violating__nets\": 1,"
    "    \"detailedroute__antenna__violating__pins\": 2"
    "\}"
}
proc marker {rule multiplicity} {
    list "  <item>" "   <tags/>" "   <category>'$rule'</category>" "   <cell>seiga_ctrl</cell>" \
        "   <visited>false</visited>" "   <multiplicity>$multiplicity</multiplicity>" "   <comment/>" \
        "   <image/>" "   <values>" "    <value>polygon: (0,0;0,1;1,1;1,0)</value>" "   </values>" "  </item>"
}
set drc_report [list {<?xml version="1.0" encoding="utf-8"?>} "<report-database>" \
    " <description>design rules: sg13g2_minimal | layout cell: seiga_ctrl</description>" \
    " <top-cell>seiga_ctrl</top-cell>" " <items>" \
    {*}[marker M1.b 1] {*}[marker M1.j/k 1] {*}[marker Cnt.a 3] {*}[marker AFil.g/g1 1] \
    " </items>" "</report-database>"]
proc timing_log {setup hold} {
    list "\[WARNING ORD-0039\] .openroad ignored with -no_init" "setup_slack_ns = $setup" "hold_slack_ns = $hold"
}
proc flow_case {name {changes {}}} {
    set files [dict create \
        5_route_drc.rpt $::route_report 5_2_route.json $::route_metrics drt_antennas.log {} \
        6_drc.lyrdb $::drc_report \
        timing_slow.log [timing_log 12.3456 0.2345] timing_fast.log [timing_log 14.5678 -0.0625]]
    dict for {file lines} $changes {
        if {$lines eq "none"} {
            dict unset files $file
        } else {
            dict set files $file $lines
        }
    }
    file delete -force [file join $::here $name]
    dict for {file lines} $files {
        write_case $name $file $lines
    }
}
flow_case flow_known

# A missing report, a missing metric and a missing slack
flow_case flow_missing_drc [dict create 6_drc.lyrdb none]
flow_case flow_missing_antenna [dict create 5_2_route.json [without $route_metrics "*antenna__violating__nets*"]]
flow_case flow_missing_hold [dict create timing_fast.log [without [timing_log 14.5678 -0.0625] "hold*"]]

# Garbled values, a router whose report and metrics disagree, and a corner with nothing constrained
flow_case flow_garbled_slack [dict create timing_slow.log [timing_log 12.34.56 0.2345]]
flow_case flow_nan_slack [dict create timing_fast.log [timing_log 14.5678 nan]]
flow_case flow_garbled_metric [dict create 5_2_route.json [lmap line $route_metrics {
    regsub {(violating__nets": )1} $line {\1"ERR"}
}]]
flow_case flow_route_disagrees [dict create 5_2_route.json [lmap line $route_metrics {
    regsub {(drc_errors": )2} $line {\13}
}]]
flow_case flow_unconstrained [dict create timing_slow.log [timing_log 1e+30 0.2345]]

# MODEL
# Bias: the mirror gives vbn 0.48, vcn 0.79, vcp 0.44 and vbt 0.43 V from a 1.2 V supply. An
# enabled branch k has vcn at 0.79 - 0.001 k and vcp at 0.44, a disabled one 0 and 1.2 V.
set lines {"line.vdd 1.2" "line.vbn 0.48" "line.vcn 0.79" "line.vcp 0.44" "line.vbt 0.43"}
write_case model_bias_known mirror.txt $lines
write_case model_bias_missing_line mirror.txt [without $lines "line.vcp *"]
set lines {"codes 0 1 2 3 4 5 6 7 8"}
foreach code {0 1 2 3 4 5 6 7 8} {
    set enables [list [expr {$code >= 8}] [expr {$code >= 8 || $code % 2}] [expr {$code >= 8 || ($code / 2) % 2}] \
        [expr {$code >= 4}]]
    foreach line {vcn vcp} {
        foreach branch {0 1 2 3} enabled $enables {
            if {$line eq "vcn"} {
                set value [expr {$enabled ? 0.79 - 0.001 * $branch : 0}]
            } else {
                set value [expr {$enabled ? 0.44 : 1.2}]
            }
            lappend lines "branch$code.$line$branch [number $value]"
        }
    }
}
write_case model_bias_known switches.txt $lines
write_case model_bias_missing_code switches.txt [without $lines "branch3.*"]

# Balance: the current out of the outputs falls through zero at a vbp of 0.7243 + 0.0001 k V at
# code 2^k, 20 mA/V about that point with a curvature that the 1 mV steps make negligible. The
# garbled case has a word in code 4's table, and the double case crosses twice at code 1.
proc balance_table {zero {twice 0}} {
    set lines {" v-sweep         current        "}
    for {set step 0} {$step <= 1000} {incr step} {
        set vbp [expr {0.2 + 0.001 * $step}]
        set current [expr {-0.02 * ($vbp - $zero) - 0.001 * ($vbp - $zero) ** 2}]
        if {$twice} {
            set current [expr {$current * ($vbp - 0.9)}]
        }
        lappend lines " [format %.8e $vbp] [format %.8e $current]"
    }
    return $lines
}
foreach code {1 2 4 8} k {0 1 2 3} {
    set table [balance_table [expr {0.7243 + 0.0001 * $k}]]
    write_case model_balance_known balance$code.txt $table
    write_case model_balance_garbled balance$code.txt [expr {$code == 4 ? [lreplace $table 300 300 " 5.00000000e-01 abc"] : $table}]
    write_case model_balance_twice balance$code.txt [expr {$code == 1 ? [balance_table 0.7243 1] : $table}]
}

# Core: each gate drives only the output of its own leg. An nCS gate gives 10 mS into its output
# and a pCS gate 8 mS turned by -30 degrees, so a unit pair has 0.625 and 0.5 mS and the pCS path
# lags by 30 degrees. A disabled unit passes 20 uS at +90 degrees from either gate, so a disabled
# unit pair has 10 uS on each path. At code n a gate gives n of its unit share and 8 - n leaks,
# but at code 4 the whole current is 1 % high. The nCS gates load 450 fF with 0.8 mS and the pCS
# gates 630 fF with 1.3 mS, and gates of the same kind couple by 7 fF across the legs. At code n
# each output has n times 0.1 mS and 300 + 5n fF, and the outputs couple by 8 fF.
proc complex_text {pair} {
    join [lmap value $pair {number $value}]
}
proc core_record {code pin into} {
    set values {}
    foreach name {gnp gpp gnn gpn op on} {
        lappend values [complex_text [expr {[dict exists $into $name] ? [dict get $into $name] : {0 0}}]]
    }
    return "drive$code.$pin [join $values]"
}
proc gate_current {code unit} {
    set scale [expr {$code == 4 ? 1.01 : 1.0}]
    list [expr {$scale * $code * [lindex $unit 0] / 8}] [expr {$scale * ($code * [lindex $unit 1] / 8 + (8 - $code) * 2e-5)}]
}
set turned [list [expr {0.008 * cos(-acos(-1) / 6)}] [expr {0.008 * sin(-acos(-1) / 6)}]]
set gate_n [list 8e-4 [expr {$omega * 450e-15}]]
set gate_p [list 1.3e-3 [expr {$omega * 630e-15}]]
set across [list 0 [expr {-$omega * 7e-15}]]
set lines {"codes 0 1 2 3 4 5 6 7 8"}
foreach code {0 1 2 3 4 5 6 7 8} {
    if {$code in {0 1 2 4 8}} {
        set into_n [gate_current $code {0.01 0}]
        set into_p [gate_current $code $turned]
        lappend lines [core_record $code gnp [dict create gnp $gate_n gnn $across op $into_n]]
        lappend lines [core_record $code gpp [dict create gpp $gate_p gpn $across op $into_p]]
        lappend lines [core_record $code gnn [dict create gnn $gate_n gnp $across on $into_n]]
        lappend lines [core_record $code gpn [dict create gpn $gate_p gpp $across on $into_p]]
    }
    if {$code == 0} {
        continue
    }
    set self [list [expr {1e-4 * $code}] [expr {$omega * (300 + 5 * $code) * 1e-15}]]
    set cross [list 0 [expr {-$omega * 8e-15}]]
    lappend lines [core_record $code op [dict create op $self on $cross]]
    lappend lines [core_record $code on [dict create on $self op $cross]]
}
write_case model_core_known core.txt $lines
write_case model_core_missing_code core.txt [without $lines "drive5.on *"]
write_case model_core_missing_leak core.txt [without $lines "drive0.gpn *"]
write_case model_core_garbled core.txt [edited $lines "drive8.gpp *" 9 8e-3x]

# Coupling network: 0.4 + 0.1j V on inp and its opposite on inn, with dividers of 0.95, 0.97, 0.94
# and 0.96 to gnp, gpp, gnn and gpn, each turned by 0.01 rad. Of 2e-20 V2/Hz at the equivalent gate,
# 4e-21 is the front's. Seen from the gates, gnp and gnn have 100 ohm, gpp and gpn 50 ohm, and
# 40 ohm is shared between the two gates of a leg.
proc turned_by {pair factor} {
    lassign $pair real imag
    list [expr {$factor * ($real * cos(0.01) - $imag * sin(0.01))}] [expr {$factor * ($real * sin(0.01) + $imag * cos(0.01))}]
}
set inp {0.4 0.1}
set inn {-0.4 -0.1}
set lines [list "pins [complex_text $inp] [complex_text $inn]"]
lappend lines "gate.gnp [complex_text [turned_by $inp 0.95]]"
lappend lines "gate.gpp [complex_text [turned_by $inp 0.97]]"
lappend lines "gate.gnn [complex_text [turned_by $inn 0.94]]"
lappend lines "gate.gpn [complex_text [turned_by $inn 0.96]]"
lappend lines "noise 2e-20 4e-21"
lappend lines "back.gnp 100 0 40 0 0 0 0 0"
lappend lines "back.gpp 40 0 50 0 0 0 0 0"
lappend lines "back.gnn 0 0 0 0 100 0 40 0"
lappend lines "back.gpn 0 0 0 0 40 0 50 0"
write_case model_couple_known couple.txt $lines
write_case model_couple_front_only couple.txt [edited $lines "noise *" 2 2e-20]

# Output network: 0.5 A of i_dm driven in, and at code n an i_dm of 0.5 (0.95 - 0.005 n) at the
# load, turned by -0.2 rad, with 0.1 A of common mode in both legs. 1.21e-23 A2/Hz at the load.
set lines {"codes 1 2 3 4 5 6 7 8"}
foreach code {1 2 3 4 5 6 7 8} {
    set idm [expr {0.5 * (0.95 - 0.005 * $code)}]
    set real [expr {$idm * cos(-0.2)}]
    set imag [expr {$idm * sin(-0.2)}]
    lappend lines "load$code [number [expr {0.1 + $real}]] [number $imag] [number [expr {0.1 - $real}]] [number [expr {-$imag}]]"
}
lappend lines "noise8 1.21e-23"
write_case model_output_known output.txt $lines
write_case model_output_negative_noise output.txt [edited $lines "noise8 *" 1 -1.21e-23]

# Macro: 10 mS at code 8 and steps of +0.3, -0.5 and +1.0 dB at codes 4, 2 and 1, with every current
# and voltage turned by 0.7 rad. vbp is 0.72 V and the output common mode 3 mV above VDD/2 at code
# 8, and 1 mV less at each lower code. 3e-22 A2/Hz at the load of which 1e-22 is the front's, and
# test currents of 20, 20, 40 and 80 uA.
set c [expr {cos(0.7)}]
set s [expr {sin(0.7)}]
set lines {"codes 8 4 2 1"}
foreach code {8 4 2 1} common {0.003 0.002 0.001 0} {
    set idm [expr {[dict get $gm $code] * 0.25}]
    set values {}
    foreach value [list [expr {$idm * $c}] [expr {$idm * $s}] [expr {-$idm * $c}] [expr {-$idm * $s}] \
            [expr {0.125 * $c}] [expr {0.125 * $s}] [expr {-0.125 * $c}] [expr {-0.125 * $s}]] {
        lappend values [number $value]
    }
    lappend lines "op$code 0.72 $common" "ac$code [join $values]"
}
write_case model_macro_known macro.txt $lines
write_case model_macro_known macro_noise.txt {"noise8 3e-22 1e-22"}
write_case model_macro_known macro_test.txt {"branches 0 1 2 3" "itest0 2e-05" "itest1 2e-05" "itest2 4e-05" "itest3 8e-05"}
write_case model_macro_dead_branch macro_test.txt {"branches 0 1 2 3" "itest0 2e-05" "itest1 0" "itest2 4e-05" "itest3 8e-05"}

# POWER-DOWN
# pd rises at 1 us and falls at 8 us, en falls at 1 us and returns at 8.03125 us, on 1.2 V. The
# supply is 2 mA before pd rises and 0.5 uA from 1.1 us to the wake. After it, the supply is 10 %
# high at 9.0 us and 4 % high at 9.5 us, so it settles 1.0 us after the wake. The common mode sits
# 600 mV high in power-down, first comes within 75 mV at 8.2 us, then swings to -200 mV and is last
# outside at 8.6 us (0.6 us). The late case adds +250 mV at 9.6 us, so the common mode settles last
# (1.6 us) and the excursion turns positive.
proc pd_lines {late} {
    set lines {" time v(xdut.outp_i) v(xdut.outn_i) v(vdd) vdd#branch v(pd) v(en0) v(en1) v(en2) v(en3) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.gnp) v(xdut.gpp) v(xdut.xcmfb.vinp) v(xdut.pre)"}
    set points {
        0 -2e-3 0 0 1.2
        0.5 -2e-3 0 0 1.2
        0.999 -2e-3 0 0 1.2
        1.0 -2e-3 0 0.6 0.6
        1.001 -1e-3 0.3 1.2 0
        1.1 -5e-7 0.6 1.2 0
        4 -5e-7 0.6 1.2 0
        7.999 -5e-7 0.6 1.2 0
        8.0 -5e-7 0.6 0.6 0
        8.03125 -8e-4 0.4 0 0.6
        8.1 -1e-3 0.3 0 1.2
        8.2 -1.5e-3 -0.05 0 1.2
        8.4 -1.8e-3 -0.2 0 1.2
        8.6 -1.9e-3 -0.1 0 1.2
        8.8 -2e-3 0.02 0 1.2
        9.0 -2.2e-3 0.05 0 1.2
        9.5 -2.08e-3 0.06 0 1.2
        9.6 -2e-3 0.01 0 1.2
        10 -2e-3 0.01 0 1.2
        12 -2e-3 0.003 0 1.2
        16 -2e-3 0.003 0 1.2
    }
    foreach {t supply error pd enable} $points {
        if {$late && $t == 9.6} {
            set error 0.25
        }
        set out [number [expr {0.6 + $error}]]
        set line " [format %.6e [expr {$t * 1e-6}]] $out $out 1.2 $supply $pd"
        foreach pin {0 1 2 3} {
            append line " $enable"
        }
        append line " 0.47 0.72 0.8 0.42 0.47 0.72 0.8 0"
        lappend lines $line
    }
    return $lines
}
set lines [pd_lines 0]
write_case pd_known pd.txt $lines
write_case pd_cm_last pd.txt [pd_lines 1]
set names [lindex $lines 0]
set column [lsearch -exact $names v(pd)]
set stripped {}
foreach line $lines {
    lappend stripped " [join [lreplace $line $column $column]]"
}
write_case pd_missing_pd pd.txt $stripped
write_case pd_garbled pd.txt [lreplace $lines 8 8 [string map {e-06 x-06} [lindex $lines 8]]]
write_case pd_short pd.txt [lrange $lines 0 17]
set awake {}
foreach line $lines {
    if {[string is double -strict [lindex $line 0]] && [lindex $line 0] > 7.9e-6} {
        set line [lreplace $line 5 5 1.2]
    }
    lappend awake " [join $line]"
}
write_case pd_never_wakes pd.txt $awake

# Model parameters: unit pairs of 1 and 0.5 mS with the pCS path 60 degrees off, a disabled unit
# pair of 0.1 mS 60 degrees ahead of gu, dividers of 0.9 on the nCS lines and 0.8 on the pCS lines,
# Hout(n) = 0.8 - 0.01 (8 - n), 10 pA from the core, 5 pA from the load, 0.1 nV at the gates and
# 20 uA a replica
set lines {"# Known-answer case, written by tests/cases/generate.tcl"}
lappend lines "gu_n 0.001" "gu_p 0.0005" "phase_pn_deg 60" "g_leak 0.0001" "phase_leak_deg 60"
lappend lines "hin_np 0.9" "hin_pp 0.8" "hin_nn 0.9" "hin_pn 0.8"
foreach code {1 2 3 4 5 6 7 8} {
    lappend lines "hout_$code [number [expr {0.8 - 0.01 * (8 - $code)}]]"
}
lappend lines "in_core 1e-11" "in_load 5e-12" "vn_gate 1e-10" "i_replica 2e-05"
write_case model_parameters_known seiga_lnta.params $lines
write_case model_parameters_missing seiga_lnta.params [without $lines "hout_5 *"]
write_case model_parameters_no_leak seiga_lnta.params [without $lines "g_leak *"]
write_case model_parameters_garbled seiga_lnta.params [edited $lines "hin_pp *" 1 0.8x]
write_case model_parameters_twice seiga_lnta.params [concat $lines [list "gu_p 0.0005"]]

# Two decks for the model bench's runner: one draws 0.5 mA from 1 V, the other calls a subcircuit
# that does not exist
write_case model_decks good.sp {"Seiga model bench runner test: 1 V across 2 kohm" "V1 a 0 1" "R1 a 0 2k" ".control" "op" "let current = -i(v1)" "echo \"current $&current\" > good.txt" ".endc" ".end"}
write_case model_decks broken.sp {"Seiga model bench runner test: a missing subcircuit" "V1 a 0 1" "X1 a 0 nothing" ".control" "op" "echo \"current 1\" > broken.txt" ".endc" ".end"}

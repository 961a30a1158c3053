# Gm of every code at 2.44 GHz, gain table, stack margins and output offsets
source [file join [file dirname [info script]] .. measure.tcl]

set records [measure::records [file join [measure::run_dir $argv] ac.txt]]

# GAIN
set table [measure::gain_table $records]
measure::print gm_ms [expr {[dict get $table 8] * 1e3}]
set errors [measure::gain_errors_db $table]
dict for {code error} $errors {
    measure::print gm${code}_err_db $error
}

# GAIN TABLE
# Worst error against n/8 of code 8 and least step between neighbouring codes, each with its code.
# A step is printed under the lower of its two codes.
lassign [measure::farthest_entry $errors] code error
measure::print gain_err_db $error
measure::print gain_err_code $code
lassign [measure::smallest_entry [measure::gain_steps_db $table]] code step
measure::print gain_step_min_db $step
measure::print gain_step_code $code

# STACK
# Vds - Vdsat at code 8 of the four devices of each reference unit (one a leg and branch, at the
# core's bias), worst of each position and of all
set refs {xrefp0 xrefp1 xrefp2 xrefp3 xrefn0 xrefn1 xrefn2 xrefn3}
set margins {}
foreach position {pcs pcg ncg ncs} {
    set pairs {}
    foreach ref $refs {
        lappend pairs [measure::record $records stack8.$ref.$position 2]
    }
    set position_margins [measure::stack_margins $pairs]
    measure::print stack_${position}_mv [expr {[measure::smallest $position_margins] * 1e3}]
    lappend margins {*}$position_margins
}
measure::print stack_margin_mv [expr {[measure::smallest $margins] * 1e3}]

# OUTPUT OFFSET
foreach code {1 8} {
    lassign [measure::record $records out$code 2] outp outn
    measure::print offset_code${code}_mv [expr {abs($outp - $outn) / 2.0 * 1e3}]
}

# SUPPLY
# A unit's current is the supply's step from code 0 to code 8, over the sixteen units
set idd8 [measure::record $records idd8]
measure::print idd_code8_ma [expr {$idd8 * 1e3}]
measure::print p_code8_mw [expr {$idd8 * [measure::record $records vdd] * 1e3}]
measure::print unit_code8_ua [expr {($idd8 - [measure::record $records idd0]) / 16.0 * 1e6}]

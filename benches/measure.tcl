# Figures of the Seiga benches, computed from the tables that the decks write with wrdata.

namespace eval measure {
    variable boltzmann 1.380649e-23
}

# TABLES
# A wrdata table with wr_singlescale and wr_vecnames: one header line of names, then rows.
# A complex vector fills two columns of the same name, real then imaginary.
proc measure::table {path} {
    if {![file readable $path]} {
        error "missing table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }
    set names [lindex $lines 0]
    set columns {}
    set index 0
    while {$index < [llength $names]} {
        set name [lindex $names $index]
        if {[lindex $names $index+1] eq $name} {
            lappend columns [list $name complex $index]
            incr index 2
        } else {
            lappend columns [list $name real $index]
            incr index
        }
    }
    set result [dict create]
    foreach column $columns {
        dict set result [lindex $column 0] {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "table $path: row of [llength $line] values under [llength $names] names"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "table $path: '$value' is not a number"
            }
        }
        foreach column $columns {
            lassign $column name kind index
            if {$kind eq "complex"} {
                dict lappend result $name [list [lindex $line $index] [lindex $line $index+1]]
            } else {
                dict lappend result $name [lindex $line $index]
            }
        }
    }
    return $result
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "table has no column $name"
    }
    return [dict get $table $name]
}

# FILES
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# RECORDS
# Lines of a key and its numbers, as the decks echo them: "gm8 1.2e-3 -4.5e-4"
proc measure::records {path} {
    set text [read_text $path]
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        if {[llength $values] == 0} {
            error "records $path: key $key has no value"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "records $path: '$value' under $key is not a number"
            }
        }
        if {[dict exists $result $key]} {
            error "records $path: key $key stands twice"
        }
        dict set result $key $values
    }
    return $result
}

proc measure::record {records key {count 1}} {
    if {![dict exists $records $key]} {
        error "no record $key"
    }
    set values [dict get $records $key]
    if {[llength $values] != $count} {
        error "record $key holds [llength $values] values, not $count"
    }
    if {$count == 1} {
        return [lindex $values 0]
    }
    return $values
}


# COMPLEX ARITHMETIC
proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc measure::cscale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {double($br * $br + $bi * $bi)}]
    if {$denominator == 0} {
        error "division by a zero complex value"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc measure::cmag {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc measure::cphase_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}
}

# GAIN
# Differential Gm: half the difference of the two output currents over the pin voltage difference
proc measure::gm {ip in vp vn} {
    cmag [cdiv [cscale [csub $ip $in] 0.5] [csub $vp $vn]]
}

# Gm from a record of the two output currents and the two pin voltages, real and imaginary parts:
# "key ipr ipi inr ini vpr vpi vnr vni"
proc measure::record_gm {records key} {
    lassign [record $records $key 8] ipr ipi inr ini vpr vpi vnr vni
    gm [list $ipr $ipi] [list $inr $ini] [list $vpr $vpi] [list $vnr $vni]
}

proc measure::step_error_db {gm_n gm_full units} {
    if {$gm_n <= 0 || $gm_full <= 0} {
        error "gain step of a non-positive Gm"
    }
    expr {20.0 * log10(double($gm_n) / $gm_full) - 20.0 * log10($units / 8.0)}
}

# Gm of every code from 1 to 8, from the records ac1 to ac8, as a dict of code and Gm
proc measure::gain_table {records} {
    set table [dict create]
    for {set code 1} {$code <= 8} {incr code} {
        dict set table $code [record_gm $records ac$code]
    }
    return $table
}

# Gm of one code of a gain table, which must be there and positive
proc measure::code_gm {table code} {
    if {![dict exists $table $code]} {
        error "gain table has no code $code"
    }
    set gm [dict get $table $code]
    if {$gm <= 0} {
        error "Gm of code $code is not positive"
    }
    return $gm
}

# Error of each code n from 1 to 7 against n/8 of code 8, in dB, as a dict of code and error
proc measure::gain_errors_db {table} {
    set full [code_gm $table 8]
    set errors [dict create]
    for {set code 1} {$code <= 7} {incr code} {
        dict set errors $code [step_error_db [code_gm $table $code] $full $code]
    }
    return $errors
}

# Gain step from each code n to n + 1 for n from 1 to 7, in dB, as a dict of n and step
proc measure::gain_steps_db {table} {
    set steps [dict create]
    for {set code 1} {$code <= 7} {incr code} {
        set ratio [expr {double([code_gm $table [expr {$code + 1}]]) / [code_gm $table $code]}]
        dict set steps $code [expr {20.0 * log10($ratio)}]
    }
    return $steps
}

# CAPACITANCE
# A node's capacitance from the current into it per volt of drive, at one frequency
proc measure::capacitance {current voltage frequency} {
    if {$frequency <= 0} {
        error "capacitance at a non-positive frequency"
    }
    set admittance [cdiv $current $voltage]
    expr {[lindex $admittance 1] / (2.0 * acos(-1) * $frequency)}
}

# NOISE AND MATCH
proc measure::nf_db {input_noise_v2 {source_ohm 50.0}} {
    variable boltzmann
    if {$input_noise_v2 < 0} {
        error "negative input-referred noise"
    }
    expr {10.0 * log10(1.0 + $input_noise_v2 / (4.0 * $boltzmann * 290.0 * $source_ohm))}
}

# S11 at a port fed by an open-circuit source through its own reference resistance
proc measure::s11_db {vport vsource} {
    set ratio [cdiv $vport $vsource]
    set gamma [list [expr {2.0 * [lindex $ratio 0] - 1.0}] [expr {2.0 * [lindex $ratio 1]}]]
    expr {20.0 * log10([cmag $gamma])}
}

# COMMON MODE
# Mean of the two outputs less VDD/2, point by point
proc measure::common_mode_error {outp outn vdd} {
    if {[llength $outp] != [llength $outn] || [llength $outp] != [llength $vdd]} {
        error "output and supply lists differ in length"
    }
    set errors {}
    foreach p $outp n $outn supply $vdd {
        lappend errors [expr {($p + $n - $supply) / 2.0}]
    }
    return $errors
}

# Output common mode less VDD/2 of a whole-circuit run, from the core outputs and the supply
proc measure::macro_common_mode {table} {
    common_mode_error [column $table v(xdut.outp_i)] [column $table v(xdut.outn_i)] [column $table v(vdd)]
}

# STACK
# Vds - Vdsat of each device from its pair of Vds and Vdsat
proc measure::stack_margins {pairs} {
    set margins {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "a stack device needs Vds and Vdsat, not [llength $pair] values"
        }
        lassign $pair vds vdsat
        if {$vdsat <= 0} {
            error "saturation voltage [format %g $vdsat] is not positive"
        }
        lappend margins [expr {$vds - $vdsat}]
    }
    return $margins
}

# WORST CASES
proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    tcl::mathfunc::max {*}$values
}

proc measure::smallest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    tcl::mathfunc::min {*}$values
}

# The value farthest from zero, with its sign
proc measure::farthest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# The dict entry that beats every other under a comparison lambda {a b}, as {key value}, the first
# of equal ones
proc measure::best_entry {entries beats} {
    if {[dict size $entries] == 0} {
        error "no values"
    }
    set best {}
    dict for {key value} $entries {
        if {$best eq {} || [apply $beats $value [lindex $best 1]]} {
            set best [list $key $value]
        }
    }
    return $best
}

# The dict entry whose value is farthest from zero
proc measure::farthest_entry {entries} {
    return [measure::best_entry $entries {{a b} {expr {abs($a) > abs($b)}}}]
}

# The dict entry with the smallest value
proc measure::smallest_entry {entries} {
    return [measure::best_entry $entries {{a b} {expr {$a < $b}}}]
}

# LOOP GAIN
# Phase margin at the first fall of |T| through one, from a loop gain T = -(return ratio) that is
# positive at low frequency; the phase is unwrapped from the first point.
proc measure::phase_margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "loop gain needs matching frequency and gain lists"
    }
    set previous_phase [cphase_deg [lindex $gains 0]]
    set offset 0.0
    set phases {}
    foreach gain $gains {
        set phase [expr {[cphase_deg $gain] + $offset}]
        while {$phase - $previous_phase > 180.0} {
            set phase [expr {$phase - 360.0}]
            set offset [expr {$offset - 360.0}]
        }
        while {$phase - $previous_phase < -180.0} {
            set phase [expr {$phase + 360.0}]
            set offset [expr {$offset + 360.0}]
        }
        lappend phases $phase
        set previous_phase $phase
    }
    if {[cmag [lindex $gains 0]] <= 1.0} {
        error "loop gain is not above one at the first frequency"
    }
    if {abs([lindex $phases 0]) >= 90.0} {
        error "loop gain is not negative feedback at the first frequency"
    }
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set m0 [expr {log10([cmag [lindex $gains $index-1]])}]
        set m1 [expr {log10([cmag [lindex $gains $index]])}]
        if {$m0 > 0 && $m1 <= 0} {
            set share [expr {$m0 / ($m0 - $m1)}]
            set f0 [expr {log10([lindex $frequencies $index-1])}]
            set f1 [expr {log10([lindex $frequencies $index])}]
            set p0 [lindex $phases $index-1]
            set p1 [lindex $phases $index]
            set crossing [expr {10 ** ($f0 + $share * ($f1 - $f0))}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "loop gain never falls through one"
}

# TRANSIENTS
# Value at time t, interpolated linearly
proc measure::at {times values t} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "time and value lists differ or are too short"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the run"
    }
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $t} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
}

# Trapezoidal integral of weight(t) * x(t) from start to stop, with the ends interpolated
proc measure::integral {times values start stop {weight {}}} {
    if {$stop <= $start} {
        error "empty window"
    }
    set points [list [list $start [at $times $values $start]]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [at $times $values $stop]]
    set sum 0.0
    set previous {}
    foreach point $points {
        lassign $point t v
        if {$weight ne {}} {
            set v [expr {$v * [{*}$weight $t]}]
        }
        if {$previous ne {}} {
            lassign $previous tp vp
            set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        }
        set previous [list $t $v]
    }
    return $sum
}

# Every crossing of level, as {time direction} pairs in time order, direction rise or fall
proc measure::level_crossings {times values level} {
    if {[llength $values] != [llength $times]} {
        error "values differ in length from the time list"
    }
    set crossings {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$v0 < $level && $v1 >= $level} {
            set direction rise
        } elseif {$v0 > $level && $v1 <= $level} {
            set direction fall
        } else {
            continue
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        lappend crossings [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] $direction]
    }
    return $crossings
}

# Time of the nth crossing of level in the given direction (rise or fall)
proc measure::crossing {times values level direction {nth 1}} {
    set seen 0
    foreach crossing [level_crossings $times $values $level] {
        lassign $crossing t way
        if {$way eq $direction && [incr seen] == $nth} {
            return $t
        }
    }
    error "no $direction $nth through $level"
}

# Values at the times from start up to, not including, stop
proc measure::window {times values start stop} {
    set inside {}
    foreach t $times value $values {
        if {$t >= $start && $t < $stop} {
            lappend inside $value
        }
    }
    if {[llength $inside] == 0} {
        error "no point between $start and $stop"
    }
    return $inside
}

proc measure::mean {times values start stop} {
    expr {[integral $times $values $start $stop] / ($stop - $start)}
}

proc measure::cosine {frequency t} {
    expr {cos(2.0 * acos(-1) * $frequency * $t)}
}

proc measure::sine {frequency t} {
    expr {sin(2.0 * acos(-1) * $frequency * $t)}
}

# Complex amplitude of the tone at frequency over whole periods ending at stop
proc measure::tone {times values frequency periods stop} {
    if {$periods < 1 || $periods != int($periods)} {
        error "a tone needs a whole number of periods"
    }
    set start [expr {$stop - $periods / double($frequency)}]
    set span [expr {$stop - $start}]
    set in_phase [integral $times $values $start $stop [list measure::cosine $frequency]]
    set quadrature [integral $times $values $start $stop [list measure::sine $frequency]]
    list [expr {2.0 * $in_phase / $span}] [expr {-2.0 * $quadrature / $span}]
}

# CODE CHANGES
# Every crossing of level by any of the enables, gathered into changes whose edges lie within gap of
# each other. Returns one {first last} pair of edge times a change.
proc measure::code_changes {times enables level gap} {
    set edges {}
    foreach values $enables {
        if {[llength $values] != [llength $times]} {
            error "an enable differs in length from the time list"
        }
        foreach crossing [level_crossings $times $values $level] {
            lappend edges [lindex $crossing 0]
        }
    }
    set changes {}
    foreach edge [lsort -real $edges] {
        if {[llength $changes] > 0 && $edge - [lindex $changes end 1] <= $gap} {
            lset changes end 1 $edge
        } else {
            lappend changes [list $edge $edge]
        }
    }
    return $changes
}

# Code changes at the macro's en pins of a whole-circuit run, each an en edge within 50 ns of the
# last, against the count that the bench's stimulus makes
proc measure::macro_code_changes {table count} {
    set enables {}
    foreach pin {en0 en1 en2 en3} {
        lappend enables [column $table v($pin)]
    }
    set level [expr {[largest [column $table v(vdd)]] / 2.0}]
    set changes [code_changes [column $table time] $enables $level 50e-9]
    if {[llength $changes] != $count} {
        error "[llength $changes] code changes, not $count"
    }
    return $changes
}

# Time from start until the error stays within bound up to stop; stop - start if it never does
proc measure::settle_time {times errors start stop bound} {
    if {$stop <= $start} {
        error "empty window"
    }
    set inside 0
    set last {}
    set outside 0
    foreach t $times error $errors {
        if {$t < $start || $t >= $stop} {
            continue
        }
        incr inside
        set outside [expr {abs($error) > $bound}]
        if {$outside} {
            set last $t
        }
    }
    if {$inside == 0} {
        error "no point between $start and $stop"
    }
    if {$outside} {
        return [expr {$stop - $start}]
    }
    if {$last eq {}} {
        return 0.0
    }
    return [expr {$last - $start}]
}

# First time from start on at which the error lies within bound
proc measure::first_within {times errors start bound} {
    if {[llength $errors] != [llength $times]} {
        error "errors differ in length from the time list"
    }
    foreach t $times error $errors {
        if {$t >= $start && abs($error) <= $bound} {
            return $t
        }
    }
    error "error never within $bound after $start"
}

# Largest value between start and stop
proc measure::peak {times values start stop} {
    largest [window $times $values $start $stop]
}

# SUPPLY
# Current drawn from a supply source, the opposite of its branch current
proc measure::drawn_current {table source} {
    lmap current [column $table $source#branch] {expr {-$current}}
}

# Each value against a reference, as a fraction
proc measure::relative_errors {values reference} {
    if {$reference == 0} {
        error "relative error against zero"
    }
    lmap value $values {expr {$value / double($reference) - 1.0}}
}

# PRODUCTION TEST
# Each branch's current against its share of the total, in percent, for weights 1, 1, 2 and 4
proc measure::branch_errors_pct {currents} {
    if {[llength $currents] != 4} {
        error "four branch currents are needed"
    }
    set total [tcl::mathop::+ {*}$currents]
    if {$total <= 0} {
        error "branch currents add up to [format %g $total]"
    }
    set errors {}
    foreach current $currents weight {1 1 2 4} {
        lappend errors [expr {100.0 * ($current / ($weight * $total / 8.0) - 1.0)}]
    }
    return $errors
}

# LINEARITY
# Least-squares line through the points, as {intercept slope}
proc measure::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "a line fit needs as many x as y values"
    }
    set count [llength $xs]
    if {$count < 3} {
        error "a line fit needs three points or more"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "a line fit needs two different x values"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    list [expr {($sy - $slope * $sx) / $count}] $slope
}

# Input level where the fitted fundamental and third-order lines meet
proc measure::intercept {fundamental third} {
    lassign $fundamental a1 b1
    lassign $third a3 b3
    if {$b3 <= $b1} {
        error "the third-order line is no steeper than the fundamental"
    }
    expr {($a1 - $a3) / ($b3 - $b1)}
}

# OUTPUT
proc measure::print {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# The run folder that signoff gives a post script, or the folder named on the command line
proc measure::run_dir {argv} {
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no run folder: neither an argument nor SIGNOFF_DIR"
}

# Model bench: block runs for the model's parameters, the model in Icarus, and the macro beside it
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable decks [file join $root benches model]
    variable frequency 2.44e9
    variable codes {1 2 3 4 5 6 7 8}
    variable bias_codes {0 1 2 3 4 5 6 7 8}
    variable balance_codes {1 2 4 8}
    variable step_codes {1 2 4}
    variable pins {gnp gpp gnn gpn op on}
    variable gates {gnp gpp gnn gpn}
    variable outputs {op on}
    variable lines {vbn vcn vcp vbt}
    variable branch_nets {vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3}
    variable bias_nets {gnp gpp gnn gpn outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vbn vbp vcp vbt}
    variable parameters {gu_n gu_p phase_pn_deg g_leak phase_leak_deg hin_np hin_pp hin_nn hin_pn hout_1
        hout_2 hout_3 hout_4 hout_5 hout_6 hout_7 hout_8 in_core in_load vn_gate i_replica}
    variable phases {phase_pn_deg phase_leak_deg}
    variable osdi {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable quiet 0
}

proc model::pair {values index} {
    list [lindex $values $index] [lindex $values $index+1]
}

proc model::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# BIAS
# The mirror's lines and the supply, as a dict of net to voltage
proc model::mirror_lines {records} {
    variable lines
    set result [dict create]
    foreach net [concat $lines vdd] {
        dict set result $net [measure::record $records line.$net]
    }
    return $result
}

# The switches' branch lines, as a dict of net to the list of its voltages at codes 0 to 8
proc model::branch_lines {records} {
    variable bias_codes
    variable branch_nets
    set result [dict create]
    foreach net $branch_nets {
        set values {}
        foreach code $bias_codes {
            lappend values [measure::record $records branch$code.$net]
        }
        dict set result $net $values
    }
    return $result
}

# The vbp of a balance sweep at which the current out of the held outputs crosses zero, between the
# two points around it. A sweep that crosses never or more than once stops the bench.
proc model::balance_point {table} {
    set found [measure::level_crossings [measure::column $table v-sweep] [measure::column $table current] 0.0]
    if {[llength $found] != 1} {
        error "the current out of the outputs crosses zero [llength $found] times in the vbp sweep"
    }
    lindex $found 0 0
}

# vbp of each code of the balance run, from its tables in the run folder
proc model::balance {folder} {
    variable balance_codes
    set result [dict create]
    foreach code $balance_codes {
        dict set result $code [balance_point [measure::table [file join $folder balance$code.txt]]]
    }
    return $result
}

# Bias of every later deck at codes 0 to 8: the gates on vbn and vbp, the outputs at VDD/2 and the
# branch lines of the code
proc model::bias {lines branches vbp} {
    variable bias_codes
    variable bias_nets
    set repeat [llength $bias_codes]
    set half [expr {[dict get $lines vdd] / 2.0}]
    set constant [dict create gnp [dict get $lines vbn] gnn [dict get $lines vbn] gpp $vbp gpn $vbp \
        outp_i $half outn_i $half vbn [dict get $lines vbn] vbp $vbp vcp [dict get $lines vcp] \
        vbt [dict get $lines vbt]]
    set result [dict create]
    foreach net $bias_nets {
        if {[dict exists $constant $net]} {
            dict set result $net [lrepeat $repeat [dict get $constant $net]]
        } else {
            dict set result $net [dict get $branches $net]
        }
    }
    return $result
}

# A parameter that follows the code as the decks step it with alterparam code=N
proc model::code_param {name values {codes {}}} {
    if {[llength $codes] == 0} {
        set codes $model::codes
    }
    if {[llength $values] != [llength $codes]} {
        error "parameter $name needs [llength $codes] values, not [llength $values]"
    }
    set text [format %.9g [lindex $values end]]
    for {set index [expr {[llength $codes] - 2}]} {$index >= 0} {incr index -1} {
        set text "code == [lindex $codes $index] ? [format %.9g [lindex $values $index]] : $text"
    }
    return ".param $name = {$text}"
}

# Nets of the same voltage at every code become plain parameters, and the code parameter is set only
# where a net follows it
proc model::bias_include {bias} {
    variable bias_codes
    set lines {}
    set stepped 0
    dict for {net values} $bias {
        if {[llength [lsort -unique -real $values]] == 1} {
            lappend lines [format ".param %s = %.9g" $net [lindex $values 0]]
        } else {
            lappend lines [code_param $net $values $bias_codes]
            set stepped 1
        }
    }
    if {$stepped} {
        set lines [linsert $lines 0 ".param code=8"]
    }
    return [join $lines "\n"]
}

# CORE
# Complex current into each pin of the core for 1 V on the driven pin at the code
proc model::currents {records code pin} {
    variable pins
    set values [measure::record $records drive$code.$pin [expr {2 * [llength $pins]}]]
    set result [dict create]
    foreach name $pins index {0 2 4 6 8 10} {
        dict set result $name [pair $values $index]
    }
    return $result
}

# Differential transconductance of the whole core at the code, i_dm out of the outputs over v_dm
# across the two gates of a path, for the nCS (n) and pCS (p) paths
proc model::path_gm {records code path} {
    set plus [currents $records $code g${path}p]
    set minus [currents $records $code g${path}n]
    set into [measure::csub [measure::csub [dict get $plus op] [dict get $minus op]] \
        [measure::csub [dict get $plus on] [dict get $minus on]]]
    measure::cscale $into -0.25
}

# One unit pair (one unit a leg) at code 8
proc model::unit_gm {records path} {
    measure::cscale [path_gm $records 8 $path] 0.125
}

# One disabled unit pair at code 0
proc model::leak_gm {records path} {
    measure::cscale [path_gm $records 0 $path] 0.125
}

# The two paths together, as the input drives them
proc model::core_gm {records code} {
    measure::cadd [path_gm $records $code n] [path_gm $records $code p]
}

# How far n gu + (8 - n) g_leak lies from the core's own transconductance at code n, in dB
proc model::core_fit_db {records code} {
    set unit [measure::cadd [unit_gm $records n] [unit_gm $records p]]
    set leak [measure::cadd [leak_gm $records n] [leak_gm $records p]]
    set fitted [measure::cadd [measure::cscale $unit $code] [measure::cscale $leak [expr {8 - $code}]]]
    gm_error_db [measure::cmag $fitted] [measure::cmag [core_gm $records $code]]
}

# Short-circuit admittance matrix among the given pins at the code, as a dict of "row column"
proc model::admittance {records code names} {
    set matrix [dict create]
    foreach column $names {
        set into [currents $records $code $column]
        foreach row $names {
            dict set matrix "$row $column" [dict get $into $row]
        }
    }
    return $matrix
}

# The same matrix as a network of admittances from each pin to ground and between each pair of pins.
# The two transfers of a pair are averaged, since the network is reciprocal.
proc model::network {matrix names} {
    set elements [dict create]
    foreach row $names {
        set self [dict get $matrix "$row $row"]
        foreach column $names {
            if {$column eq $row} {
                continue
            }
            set mutual [measure::cscale [measure::cadd [dict get $matrix "$row $column"] [dict get $matrix "$column $row"]] 0.5]
            set self [measure::cadd $self $mutual]
            if {[lsearch -exact $names $column] > [lsearch -exact $names $row]} {
                dict set elements "$row $column" [measure::cscale $mutual -1.0]
            }
        }
        dict set elements $row $self
    }
    return $elements
}

# Inverse of a complex matrix held as a dict of "row column", by Gauss-Jordan elimination with
# partial pivoting. Entries are made floating point first.
proc model::invert {matrix names} {
    set size [llength $names]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [lmap part [dict get $matrix "[lindex $names $i] [lindex $names $j]"] {expr {double($part)}}]
        }
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {$i == $j ? {1.0 0.0} : {0.0 0.0}}]
        }
        lappend rows $row
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {[measure::cmag [lindex $rows $i $column]] > [measure::cmag [lindex $rows $pivot $column]]} {
                set pivot $i
            }
        }
        if {[measure::cmag [lindex $rows $pivot $column]] == 0} {
            error "singular matrix"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set divisor [lindex $rows $column $column]
        lset rows $column [lmap value [lindex $rows $column] {measure::cdiv $value $divisor}]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [lindex $rows $i $column]
            lset rows $i [lmap value [lindex $rows $i] pivot_value [lindex $rows $column] {
                measure::csub $value [measure::cmul $factor $pivot_value]
            }]
        }
    }
    set inverse [dict create]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            dict set inverse "[lindex $names $i] [lindex $names $j]" [lindex $rows $i [expr {$size + $j}]]
        }
    }
    return $inverse
}

# Resistance and capacitance of an admittance at the bench frequency. A conductance too small to
# matter becomes an open, to keep 1/G finite.
proc model::r_and_c {admittance} {
    variable frequency
    lassign $admittance conductance susceptance
    if {abs($conductance) < 1e-12} {
        set resistance 1e12
    } else {
        set resistance [expr {1.0 / $conductance}]
    }
    list $resistance [expr {$susceptance / (2.0 * acos(-1) * $frequency)}]
}

proc model::element_name {key} {
    join $key _
}

proc model::network_params {elements} {
    set lines {}
    dict for {key admittance} $elements {
        lassign [r_and_c $admittance] resistance capacitance
        set name [element_name $key]
        lappend lines [format ".param r_%s = %.9g c_%s = %.9g" $name $resistance $name $capacitance]
    }
    return $lines
}

# Gate load at code 8, output load at every code, and the weights of the equivalent gate voltage
proc model::admittance_include {records gu_n gu_p} {
    variable gates
    variable outputs
    variable codes
    set lines [network_params [network [admittance $records 8 $gates] $gates]]
    set loads [dict create]
    foreach code $codes {
        dict for {key admittance} [network [admittance $records $code $outputs] $outputs] {
            dict lappend loads [element_name $key] [r_and_c $admittance]
        }
    }
    dict for {name pairs} $loads {
        lappend lines [code_param r_$name [lmap pair $pairs {lindex $pair 0}]]
        lappend lines [code_param c_$name [lmap pair $pairs {lindex $pair 1}]]
    }
    set total [expr {[measure::cmag $gu_n] + [measure::cmag $gu_p]}]
    lappend lines [format ".param weight_n = %.9g weight_p = %.9g" \
        [expr {[measure::cmag $gu_n] / $total}] [expr {[measure::cmag $gu_p] / $total}]]
    return [join $lines "\n"]
}

# What the gates see of the coupling network and the front: the inverse of the impedance matrix that
# the coupling run records, one gate driven at a time
proc model::source_include {records} {
    variable gates
    set impedance [dict create]
    foreach column $gates {
        set values [measure::record $records back.$column 8]
        foreach row $gates index {0 2 4 6} {
            dict set impedance "$row $column" [pair $values $index]
        }
    }
    join [network_params [network [invert $impedance $gates] $gates]] "\n"
}

# NOISE
# A noise record holds the total output noise and the part of it from the bench front, in A2/Hz or
# V2/Hz. What is left must be positive.
proc model::own_noise {records key} {
    lassign [measure::record $records $key 2] total front
    set own [expr {$total - $front}]
    if {$total <= 0 || $front < 0 || $own <= 0} {
        error "noise record $key: total [format %g $total] and front [format %g $front] leave no own noise"
    }
    return $own
}

# PARAMETERS
# Phase of b against a in degrees, from -180 to 180
proc model::phase_between {a b} {
    set phase [expr {[measure::cphase_deg $b] - [measure::cphase_deg $a]}]
    expr {$phase - 360.0 * round($phase / 360.0)}
}

proc model::core_parameters {records} {
    set gu_n [unit_gm $records n]
    set gu_p [unit_gm $records p]
    set leak [measure::cadd [leak_gm $records n] [leak_gm $records p]]
    dict create gu_n [measure::cmag $gu_n] gu_p [measure::cmag $gu_p] \
        phase_pn_deg [phase_between $gu_n $gu_p] g_leak [measure::cmag $leak] \
        phase_leak_deg [phase_between [measure::cadd $gu_n $gu_p] $leak]
}

proc model::core_noise_parameters {records} {
    set noise [measure::record $records noise8]
    if {$noise <= 0} {
        error "core noise [format %g $noise] is not positive"
    }
    dict create in_core [expr {sqrt($noise)}]
}

proc model::couple_parameters {records} {
    set pins [measure::record $records pins 4]
    set inp [pair $pins 0]
    set inn [pair $pins 2]
    set result [dict create]
    foreach line {np pp nn pn} gate {gnp gpp gnn gpn} {
        set pin [expr {[string index $line 1] eq "p" ? $inp : $inn}]
        dict set result hin_$line [measure::cmag [measure::cdiv [measure::record $records gate.$gate 2] $pin]]
    }
    dict set result vn_gate [expr {sqrt([own_noise $records noise])}]
    return $result
}

# Output split of each code: i_dm at the load over the 0.5 A of i_dm driven into the outputs
proc model::output_parameters {records} {
    variable codes
    set result [dict create]
    foreach code $codes {
        lassign [measure::record $records load$code 4] ipr ipi inr ini
        set idm [measure::cscale [measure::csub [list $ipr $ipi] [list $inr $ini]] 0.5]
        dict set result hout_$code [expr {[measure::cmag $idm] / 0.5}]
    }
    set noise [measure::record $records noise8]
    if {$noise <= 0} {
        error "load noise [format %g $noise] is not positive"
    }
    dict set result in_load [expr {sqrt($noise)}]
    return $result
}

proc model::replica_parameters {records} {
    set current [measure::record $records replica]
    if {$current <= 0} {
        error "replica current [format %g $current] is not positive"
    }
    dict create i_replica $current
}

# Every parameter once, each a finite positive number but the phases
proc model::check_parameters {values} {
    variable parameters
    variable phases
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "parameter $name is missing"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "parameter $name is not a number: $value"
        }
        if {$name ni $phases && $value <= 0} {
            error "parameter $name is not positive: $value"
        }
    }
    if {[dict size $values] != [llength $parameters]} {
        error "unknown parameters among [dict keys $values]"
    }
}

proc model::parameter_text {values comments} {
    variable parameters
    check_parameters $values
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach name $parameters {
        lappend lines [format "%s %.9g" $name [dict get $values $name]]
    }
    join $lines "\n"
}

# Reads a parameter file as the model does: "name value" lines and "# " comments
proc model::read_parameters {path} {
    set values [dict create]
    foreach line [split [measure::read_text $path] "\n"] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {[llength $line] != 2} {
            error "parameter file $path: unreadable line '$line'"
        }
        lassign $line name value
        if {[dict exists $values $name]} {
            error "parameter file $path: $name stands twice"
        }
        dict set values $name $value
    }
    check_parameters $values
    return $values
}

# CIRCUIT
# The macro's vbp and its output common mode less VDD/2 at the code
proc model::circuit_bias {records {code 8}} {
    measure::record $records op$code 2
}

proc model::test_currents {records} {
    set currents {}
    foreach branch {0 1 2 3} {
        set current [measure::record $records itest$branch]
        if {$current <= 0} {
            error "atest current of branch $branch is [format %g $current]"
        }
        lappend currents $current
    }
    return $currents
}

proc model::gm_error_db {model circuit} {
    if {$model <= 0 || $circuit <= 0} {
        error "Gm error of a non-positive Gm"
    }
    expr {20.0 * log10(double($model) / $circuit)}
}

# The model's read-back of its Gm, noise, unit transconductance and divider at code 8, of its Gm
# at codes 1, 2 and 4 and of its test currents
proc model::model_figures {records} {
    set result [dict create]
    foreach name {gm vnoise gu hin gm1 gm2 gm4} {
        dict set result $name [measure::record $records $name]
    }
    foreach branch {0 1 2 3} {
        dict set result iatest$branch [measure::record $records iatest$branch]
    }
    dict for {name value} $result {
        if {$value <= 0} {
            error "model $name is [format %g $value]"
        }
    }

    # Power-down at code 8 with branch 3 selected
    foreach name {gm_pd vnoise_pd iatest_pd} {
        set value [measure::record $records $name]
        if {$value != 0} {
            error "model $name is [format %g $value] in power-down"
        }
        dict set result $name $value
    }
    return $result
}

# RUNS
# A deck under benches/model goes into the run folder with the corner's header, the netlist of the
# blocks and the macro's own wiring after its title line, and every relative include made absolute.
proc model::prepare {deck folder header netlist macro} {
    set lines [split [measure::read_text $deck] "\n"]
    set result [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" ".include \"$macro\""]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)$} $line -> path]} {
            set path [string trim $path {"'}]
            if {[file pathtype $path] eq "relative" && [file exists [file join [file dirname $deck] $path]]} {
                set line ".include \"[file normalize [file join [file dirname $deck] $path]]\""
            }
        }
        lappend result $line
    }
    set target [file join $folder [file tail $deck]]
    write_file $target [join $result "\n"]
    return $target
}

# The macro's subcircuit from its cell file, without the includes of its blocks, which the netlist holds
proc model::macro_subckt {path} {
    set inside 0
    set result {}
    foreach line [split [measure::read_text $path] "\n"] {
        if {[regexp -nocase {^\.subckt\s+seiga_lnta\s} $line]} {
            set inside 1
        }
        if {$inside} {
            lappend result $line
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return [join $result "\n"]
        }
    }
    error "no complete subcircuit seiga_lnta in $path"
}

# Lines of an ngspice log that void its run
proc model::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|no such vector|unknown subckt|could not find|undefined parameter} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc model::spiceinit {folder} {
    variable osdi
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue"}
    foreach library $osdi {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $library]
        if {![file readable $path]} {
            error "missing OSDI library $path"
        }
        lappend lines "osdi $path"
    }
    write_file [file join $folder .spiceinit] [join $lines "\n"]
}

# One deck in the run folder; returns the records that it writes to NAME.txt
proc model::simulate {source folder header netlist macro} {
    variable quiet
    set name [file rootname [file tail $source]]
    set deck [prepare $source $folder $header $netlist $macro]
    set log [file join $folder $name.log]
    set start [clock milliseconds]
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $previous
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set errors [log_errors [measure::read_text $log]]
    if {$status != 0 || [llength $errors] > 0} {
        error "ngspice run $name failed: [join [concat [list $message] $errors] {; }] (see $log)"
    }
    if {!$quiet} {
        puts stderr [format "model: %s ran in %.1f s" $name $seconds]
    }
    measure::records [file join $folder $name.txt]
}

proc model::run_model {folder parameters} {
    variable root
    variable decks
    set binary [file join $folder model.vvp]
    exec iverilog -g2012 -o $binary [file join $root model seiga_lnta.sv] [file join $decks model_tb.sv]
    file delete [file join $folder model.txt]
    set previous [pwd]
    cd $folder
    set status [catch {exec vvp -n $binary +parameters=$parameters 2>@1} message]
    cd $previous
    if {$status != 0} {
        error "model run failed: $message"
    }
    if {[regexp -nocase {fatal|error} $message]} {
        error "model run failed: $message"
    }
    model_figures [measure::records [file join $folder model.txt]]
}

proc model::revision {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty} revision]} {
        return "outside git"
    }
    return $revision
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

# MAIN
proc model::main {} {
    variable root
    variable decks
    variable step_codes
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    environment PDK_ROOT
    file mkdir $folder
    spiceinit $folder
    set macro [file join $folder macro.spice]
    write_file $macro [macro_subckt [file join $root cells seiga_lnta.spice]]
    set run [list $folder $header $netlist $macro]
    foreach name {mirror switches balance core couple core_noise output replica macro macro_noise macro_test} {
        set deck($name) [file join $decks $name.sp]
    }

    # BIAS RUNS
    set lines [mirror_lines [simulate $deck(mirror) {*}$run]]
    write_file [file join $folder lines.inc] [bias_include [dict remove $lines vdd]]
    set branches [branch_lines [simulate $deck(switches) {*}$run]]
    write_file [file join $folder branches.inc] [bias_include $branches]
    simulate $deck(balance) {*}$run
    set balance [balance $folder]
    set vbp [dict get $balance 8]
    write_file [file join $folder bias.inc] [bias_include [bias $lines $branches $vbp]]

    # BLOCK RUNS
    set core [simulate $deck(core) {*}$run]
    set values [core_parameters $core]
    write_file [file join $folder admittance.inc] [admittance_include $core [unit_gm $core n] [unit_gm $core p]]

    set couple [simulate $deck(couple) {*}$run]
    set values [dict merge $values [couple_parameters $couple]]
    write_file [file join $folder source.inc] [source_include $couple]
    set values [dict merge $values [core_noise_parameters [simulate $deck(core_noise) {*}$run]]]

    set values [dict merge $values [output_parameters [simulate $deck(output) {*}$run]]]
    set values [dict merge $values [replica_parameters [simulate $deck(replica) {*}$run]]]

    # MODEL
    set parameters [file join $folder seiga_lnta.params]
    write_file $parameters [parameter_text $values [list \
        "Generated by benches/model.tcl (signoff bench model) from block runs at corner $corner," \
        "revision [revision], extracted lnta_core and schematic blocks."]]
    set model [run_model $folder $parameters]

    # CIRCUIT
    set macro_records [simulate $deck(macro) {*}$run]
    set circuit_gm [measure::record_gm $macro_records ac8]
    set circuit_noise [own_noise [simulate $deck(macro_noise) {*}$run] noise8]
    set circuit_test [test_currents [simulate $deck(macro_test) {*}$run]]

    # FIGURES
    set model_gm [dict get $model gm]
    measure::print gm_err_db [gm_error_db $model_gm $circuit_gm]
    measure::print model_gm_ms [expr {$model_gm * 1e3}]
    measure::print circuit_gm_ms [expr {$circuit_gm * 1e3}]
    foreach code $step_codes {
        measure::print model_gm${code}_err_db [measure::step_error_db [dict get $model gm$code] $model_gm $code]
        measure::print circuit_gm${code}_err_db \
            [measure::step_error_db [measure::record_gm $macro_records ac$code] $circuit_gm $code]
    }
    set model_vn [dict get $model vnoise]
    set circuit_vn [expr {sqrt($circuit_noise) / $circuit_gm}]
    measure::print model_vn_nv [expr {$model_vn * 1e9}]
    measure::print circuit_vn_nv [expr {$circuit_vn * 1e9}]
    measure::print vn_err_db [gm_error_db $model_vn $circuit_vn]
    foreach branch {0 1 2 3} current $circuit_test {
        set modelled [dict get $model iatest$branch]
        measure::print model_itest${branch}_ua [expr {$modelled * 1e6}]
        measure::print circuit_itest${branch}_ua [expr {$current * 1e6}]
        measure::print itest${branch}_ratio [expr {$modelled / $current}]
    }

    # BIAS FIGURES
    lassign [circuit_bias $macro_records] circuit_vbp circuit_common
    measure::print vbp_mv [expr {$vbp * 1e3}]
    measure::print circuit_vbp_mv [expr {$circuit_vbp * 1e3}]
    measure::print circuit_vocm_mv [expr {$circuit_common * 1e3}]
    set spread [lsort -real [dict values $balance]]
    measure::print vbp_spread_uv [expr {([lindex $spread end] - [lindex $spread 0]) * 1e6}]

    # PARAMETER FIGURES
    measure::print gu_ms [expr {[dict get $model gu] * 1e3}]
    measure::print hin [dict get $model hin]
    measure::print gu_n_ms [expr {[dict get $values gu_n] * 1e3}]
    measure::print gu_p_ms [expr {[dict get $values gu_p] * 1e3}]
    measure::print phase_pn_deg [dict get $values phase_pn_deg]
    measure::print g_leak_us [expr {[dict get $values g_leak] * 1e6}]
    measure::print phase_leak_deg [dict get $values phase_leak_deg]
    foreach code $step_codes {
        measure::print core_fit${code}_db [core_fit_db $core $code]
    }
    foreach name {hin_np hin_pp hin_nn hin_pn hout_1 hout_2 hout_4 hout_8} {
        measure::print $name [dict get $values $name]
    }
    measure::print in_core_pa [expr {[dict get $values in_core] * 1e12}]
    measure::print in_load_pa [expr {[dict get $values in_load] * 1e12}]
    measure::print vn_gate_nv [expr {[dict get $values vn_gate] * 1e9}]
    measure::print i_replica_ua [expr {[dict get $values i_replica] * 1e6}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

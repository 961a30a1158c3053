set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb results.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set run $env(SIGNOFF_DIR)
} else {
    set run [file join $root build logic]
}
file mkdir $run

# Compiles and runs one top, keeping its output in the run folder
proc simulate {top sources args} {
    set image [file join $::run $top.vvp]
    exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1
    set code [catch {exec vvp -n $image {*}$args 2>@1} output]
    set handle [open [file join $::run $top.log] w]
    puts $handle $output
    close $handle
    if {$code} {
        error "$top: $output"
    }
    return $output
}

set rtl [file join $root rtl seiga_ctrl.sv]
set model [file join $root model seiga_lnta.sv]
set parameters [file join $root model seiga_lnta_typ.params]

if {[catch {
    set bench [simulate seiga_ctrl_tb [list $rtl $model [file join $root tb seiga_ctrl_tb.sv]] +parameters=$parameters]
    set reset [simulate seiga_ctrl_reset_tb [list $rtl [file join $root tb seiga_ctrl_reset_tb.sv]]]
    set failures [results::count $bench failures]
    set checks [results::count $bench checks]
    set unknown [results::count $reset unknown_outputs]
} message]} {
    puts stderr "logic: $message"
    exit 1
}

foreach line [split $bench\n$reset "\n"] {
    if {[regexp {^(FAIL|UNKNOWN) } $line]} {
        puts $line
    }
}
puts "checks = $checks"
puts "failures = $failures"
puts "unknown_outputs = $unknown"

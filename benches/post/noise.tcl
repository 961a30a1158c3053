# Noise figure at 2.44 GHz from the 50 ohm port, and its excess split by group
source [file join [file dirname [info script]] .. measure.tcl]

set records [measure::records [file join [measure::run_dir $argv] noise.txt]]
set input [measure::record $records inoise]
set output [measure::record $records onoise]
measure::print nf_db [measure::nf_db $input]

# EXCESS SPLIT
# Each group's share of F - 1, referred to the port through the same gain as the total
set excess [expr {pow(10.0, [measure::nf_db $input] / 10.0) - 1.0}]
set rest $excess
foreach group {balun match load} {
    set share [expr {$excess * [measure::record $records onoise_$group] / $output}]
    measure::print excess_$group $share
    set rest [expr {$rest - $share}]
}
measure::print excess_macro $rest

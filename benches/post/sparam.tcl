# Worst S11 at the 50 ohm port over the band
source [file join [file dirname [info script]] .. measure.tcl]

set table [measure::table [file join [measure::run_dir $argv] sparam.txt]]
set values {}
foreach port [measure::column $table v(port)] source [measure::column $table v(src)] {
    lappend values [measure::s11_db $port $source]
}
if {[llength $values] < 2} {
    error "S11 needs points across the band"
}
measure::print s11_max_db [measure::largest $values]

namespace eval results {}

# The count printed once as "result NAME N" in a simulator's output. A missing, repeated or
# garbled line is an error, so a run that stopped early never reads as zero.
proc results::count {text name} {
    set values {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {[lindex [split $line] 0] eq "result" && [lindex [split $line] 1] eq $name} {
            lappend values [string range $line [string length "result $name "] end]
        }
    }
    if {[llength $values] != 1} {
        error "[llength $values] lines of result $name"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "garbled result $name: '$value'"
    }
    return [scan $value %d]
}

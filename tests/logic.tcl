# LOGIC
# The counts of the logic testbench and the reset test, as tb/logic.tcl reads them
source [file join $root tb results.tcl]

proc case_text {folder file} {
    set handle [open [file join $::cases $folder $file]]
    set text [read $handle]
    close $handle
    return $text
}

set text [case_text logic_known seiga_ctrl_tb.txt]
near "logic failures" [results::count $text failures] 3 0
near "logic checks" [results::count $text checks] 2369 0
fails "logic output without the reset count" {results::count $text unknown_outputs}
set text [case_text logic_reset_known seiga_ctrl_reset_tb.txt]
near "reset unknown outputs" [results::count $text unknown_outputs] 5 0
near "reset samples" [results::count $text samples] 4090 0
near "logic count of zero" [results::count "result failures 0\n" failures] 0 0
fails "logic run stopped before its counts" {results::count [case_text logic_missing seiga_ctrl_tb.txt] failures}
fails "logic count garbled" {results::count [case_text logic_garbled seiga_ctrl_tb.txt] failures}
fails "logic count without a value" {results::count "result failures\n" failures}
fails "logic count printed twice" {results::count "result failures 0\nresult failures 2\n" failures}
fails "logic count negative" {results::count "result failures -1\n" failures}
fails "logic output empty" {results::count "" failures}

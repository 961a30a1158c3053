# CROSSINGS
# Passives against transistors, each with the supply, temperature and Iref of its MOS corner.
# The locked corners pair ss with wcs and ff with bcs, and --at reaches neither process nor passives.
set crossings {
    xfast_wcs      {process ff vdd 1.32 temp -40 passives wcs iref_scale 1.05}
    xslow_bcs_hot  {process ss vdd 1.08 temp 105 passives bcs iref_scale 0.95}
    xslow_bcs_cold {process ss vdd 1.08 temp -40 passives bcs iref_scale 0.95}
}

proc write_config {path} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "# Written by benches/crossings.tcl for make crossings. Not committed."
    puts $out "include = \"signoff/seiga.toml\""
    dict for {name corner} $::crossings {
        puts $out ""
        puts $out "\[\[corner\]\]"
        puts $out "name = \"$name\""
        puts $out "process = \"[dict get $corner process]\""
        puts $out "vdd = [dict get $corner vdd]"
        puts $out "temp = [dict get $corner temp]"
        foreach kind {res cap hbt} {
            puts $out "$kind = \"[dict get $corner passives]\""
        }
        puts $out "params = { iref_scale = [dict get $corner iref_scale] }"
    }

    # STATIC TEST CURRENTS
    # Only mismatch rows read testdc, and a crossing runs without mismatch, so these rows hold its
    # nominal figures to the 10 % of the test-mode rows.
    foreach branch {0 1 2 3} {
        puts $out ""
        puts $out "\[\[spec\]\]"
        puts $out "name = \"test_b${branch}_crossing\""
        puts $out "figure = \"testdc.b${branch}_err_pct\""
        puts $out "min = -10.0"
        puts $out "max = 10.0"
        puts $out "corners = \[[join [lmap name [dict keys $::crossings] {string cat \" $name \"}] {, }]\]"
        puts $out "reason = \"crossings of passives against transistors, run outside CI\""
        puts $out "unit = \"%\""
        puts $out "about = \"Branch $branch static test current against its share of 1:1:2:4, no mismatch\""
    }
    close $out
}

switch -- [lindex $argv 0] {
    names {
        puts [dict keys $crossings]
    }
    config {
        if {[llength $argv] != 2} {
            puts stderr "usage: crossings.tcl config FILE"
            exit 1
        }
        write_config [lindex $argv 1]
    }
    default {
        puts stderr "usage: crossings.tcl names | config FILE"
        exit 1
    }
}

# Datasheet curves: tables from the curves, cmfb, testmode and pd runs at one corner, drawn by gnuplot
# Usage: tclsh benches/plots.tcl RUNS OUTPUT_DIR LABEL
source [file join [file dirname [info script]] measure.tcl]

lassign $argv runs output label
if {$label eq ""} {
    error "usage: plots.tcl RUNS OUTPUT_DIR LABEL"
}
file mkdir $output
set data [file join $runs data]
file mkdir $data

proc write_data {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Each plot is a small PNG with the run's label in its title
proc draw {name script} {
    set path [file join $::output $name.png]
    set handle [open [file join $::data $name.gp] w]
    puts $handle "set terminal pngcairo size 640,400 font \"sans,10\""
    puts $handle "set output '$path'"
    puts $handle "set grid"
    puts $handle "set key box opaque"
    puts $handle $script
    close $handle
    exec gnuplot [file join $::data $name.gp]
    if {![file exists $path]} {
        error "gnuplot wrote no $path"
    }
}

# GM, NF AND S11 AGAINST FREQUENCY
set curves [file join $runs curves spec curves typ]
set ac [measure::table [file join $curves curves_ac.txt]]
set noise [measure::table [file join $curves curves_noise.txt]]
set rows {}
foreach f [measure::column $ac frequency] port [measure::column $ac v(port)] source [measure::column $ac v(src)] \
        vp [measure::column $ac v(inp)] vn [measure::column $ac v(inn)] \
        ip [measure::column $ac valp#branch] in [measure::column $ac valn#branch] \
        nf [measure::column $noise frequency] vnoise [measure::column $noise inoise_spectrum] {
    if {abs($f - $nf) > 1.0} {
        error "the noise and ac sweeps differ at $f Hz"
    }
    set gm [expr {[measure::gm $ip $in $vp $vn] * 1e3}]
    lappend rows [list [expr {$f / 1e9}] $gm [measure::nf_db [expr {$vnoise * $vnoise}]] [measure::s11_db $port $source]]
}
write_data [file join $data frequency.dat] $rows

draw gm_nf "
set title 'Gm and NF at maximum code, $label'
set xlabel 'Frequency (GHz)'
set ylabel 'Gm (mS)'
set y2label 'NF (dB)'
set y2tics
set ytics nomirror
set yrange \[0:*\]
set y2range \[0:*\]
set key bottom right
plot '[file join $data frequency.dat]' using 1:2 with lines lw 2 title 'Gm', \
     '' using 1:3 axes x1y2 with lines lw 2 dashtype 2 title 'NF'"

draw s11 "
set title 'S11 at the 50 ohm port, maximum code, $label'
set xlabel 'Frequency (GHz)'
set ylabel 'S11 (dB)'
set arrow from 2.402, graph 0 to 2.402, graph 1 nohead dashtype 3
set arrow from 2.480, graph 0 to 2.480, graph 1 nohead dashtype 3
set key bottom right
plot '[file join $data frequency.dat]' using 1:4 with lines lw 2 title 'S11', \
     -7 with lines dashtype 2 title 'limit'"

# GM AGAINST CODE
set records [measure::records [file join $curves curves_code.txt]]
set full {}
set rows {}
foreach code {8 1 2 3 4 5 6 7} {
    set gm [expr {[measure::record_gm $records code$code] * 1e3}]
    if {$code == 8} {
        set full $gm
    }
    lappend rows [list $code $gm [expr {$full * $code / 8.0}]]
}
write_data [file join $data code.dat] [lsort -integer -index 0 $rows]

draw gm_code "
set title 'Gm at 2.44 GHz against code, $label'
set xlabel 'Code (enabled units a leg)'
set ylabel 'Gm (mS)'
set xrange \[0:8.5\]
set yrange \[0:*\]
set key top left
plot '[file join $data code.dat]' using 1:2 with linespoints lw 2 pt 7 title 'Gm', \
     '' using 1:3 with lines dashtype 2 title 'n/8 of code 8'"

# CMFB LOOP GAIN
# T = Zopen / Zclosed - 1 at vbp, as the cmfb bench defines it
set cmfb [file join $runs cmfb spec cmfb typ]
foreach code {1 8} {
    set closed [measure::table [file join $cmfb cmfb_closed$code.txt]]
    set open [measure::table [file join $cmfb cmfb_open$code.txt]]
    set rows {}
    set turns 0.0
    set previous {}
    foreach f [measure::column $closed frequency] zclosed [measure::column $closed v(xdut.vbp)] \
            zopen [measure::column $open v(xdut.vbp)] {
        set ratio [measure::cdiv $zopen $zclosed]
        set gain [list [expr {[lindex $ratio 0] - 1.0}] [lindex $ratio 1]]

        # Phase unwrapped from point to point
        set phase [measure::cphase_deg $gain]
        if {$previous ne {}} {
            set turns [expr {$turns - 360.0 * round(($phase + $turns - $previous) / 360.0)}]
        }
        set previous [expr {$phase + $turns}]
        lappend rows [list $f [expr {20.0 * log10([measure::cmag $gain])}] $previous]
    }
    write_data [file join $data loop$code.dat] $rows
}

draw cmfb_loop "
set title 'CMFB loop gain at vbp, $label'
set xlabel 'Frequency (Hz)'
set logscale x
set xrange \[1e3:1e9\]
set format x '10^{%T}'
set ylabel 'Gain (dB)'
set y2label 'Phase (deg)'
set y2tics
set ytics nomirror
set key top right
plot '[file join $data loop1.dat]' using 1:2 with lines lw 2 title 'gain, code 1', \
     '[file join $data loop8.dat]' using 1:2 with lines lw 2 title 'gain, code 8', \
     '[file join $data loop1.dat]' using 1:3 axes x1y2 with lines dashtype 2 title 'phase, code 1', \
     '[file join $data loop8.dat]' using 1:3 axes x1y2 with lines dashtype 2 title 'phase, code 8'"

# TEST SEQUENCE
# atest is drawn by the tester, and the supply current is drawn from vdd
set table [measure::table [file join $runs testmode spec testmode typ testmode.txt]]
set rows {}
foreach t [measure::column $table time] atest [measure::column $table vam#branch] supply [measure::column $table vdd#branch] {
    lappend rows [list [expr {$t * 1e6}] [expr {$atest * 1e6}] [expr {-$supply * 1e3}]]
}
write_data [file join $data testmode.dat] $rows

draw atest "
set title 'Test sequence at 8 MHz, $label'
set xlabel 'Time (us)'
set ylabel 'atest current (uA)'
set y2label 'Supply current (mA)'
set y2tics
set ytics nomirror
set key top left
plot '[file join $data testmode.dat]' using 1:2 with lines lw 2 title 'atest', \
     '' using 1:3 axes x1y2 with lines dashtype 2 title 'supply'"

# POWER-DOWN AND WAKE-UP
# Supply current of the macro and its output common mode through one power-down
set table [measure::table [file join $runs pd spec pd typ pd.txt]]
set rows {}
foreach t [measure::column $table time] supply [measure::column $table vdd#branch] \
        outp [measure::column $table v(xdut.outp_i)] outn [measure::column $table v(xdut.outn_i)] \
        pd [measure::column $table v(pd)] {
    lappend rows [list [expr {$t * 1e6}] [expr {-$supply * 1e3}] [expr {($outp + $outn) / 2.0}] $pd]
}
write_data [file join $data wake.dat] $rows

draw wake "
set title 'Power-down from 1 to 8 us at code 8, $label'
set xlabel 'Time (us)'
set ylabel 'Supply current (mA)'
set y2label 'Voltage (V)'
set y2tics
set ytics nomirror
set key bottom right
plot '[file join $data wake.dat]' using 1:2 with lines lw 2 title 'supply', \
     '' using 1:3 axes x1y2 with lines lw 2 title 'output common mode', \
     '' using 1:4 axes x1y2 with lines dashtype 2 title 'pd'"

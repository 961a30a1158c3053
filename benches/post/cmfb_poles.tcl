# CMFB pole estimates per code from the operating point of the schematic
source [file join [file dirname [info script]] .. measure.tcl]

set records [measure::records [file join [measure::run_dir $argv] cmfb_poles.txt]]
set pi [expr {acos(-1)}]

foreach code {1 2 4 8} {
    # OUTPUT NODE
    # Resistance per side: the code's cascoded stacks against the sense and load resistors
    lassign [measure::record $records stack$code 7] gm_pcs g_pcs gm_pcg g_pcg gm_ncg g_ncg g_ncs
    set r_p [expr {1.0 / $g_pcs + 1.0 / $g_pcg + $gm_pcg / ($g_pcg * $g_pcs)}]
    set r_n [expr {1.0 / $g_ncs + 1.0 / $g_ncg + $gm_ncg / ($g_ncg * $g_ncs)}]
    set r_unit [expr {$r_p * $r_n / ($r_p + $r_n)}]
    lassign [measure::record $records sense$code 3] r_sense r_load r_gate
    set r_out [expr {1.0 / ($code / $r_unit + 1.0 / ($r_sense + $r_load))}]

    # CAPACITANCES
    lassign [measure::record $records fixedcap$code 2] c_gate c_out
    foreach leg {xp0 xp1 xp2a xp2b xp3a xp3b xp3c xp3d} {
        set c_gate [expr {$c_gate + [tcl::mathop::+ {*}[measure::record $records gatecap$code.$leg 3]]}]
        set c_out [expr {$c_out + [tcl::mathop::+ {*}[measure::record $records outcap$code.$leg 4]]}]
    }

    # VBP, MIRROR AND LAG
    lassign [measure::record $records vbp$code 3] gm_replica g_m2 g_m4
    set r_vbp [expr {1.0 / ($gm_replica + $g_m2 + $g_m4)}]
    set c_vbp [tcl::mathop::+ {*}[measure::record $records vbpcap$code 11]]
    set mirror [measure::record $records mirror$code 11]
    set gm_mirror [lindex $mirror 0]
    set gm_ota [lindex $mirror 1]
    set c_mirror [tcl::mathop::+ {*}[lrange $mirror 2 end]]
    lassign [measure::record $records lag$code 5] r_a r_b1 r_b2 r_z c_z
    set r_b [expr {$r_b1 + $r_b2}]

    # POLES
    # Both gate nodes hang on vbp, so each sees its own resistor and twice the vbp resistance
    measure::print pole_gate_code${code}_khz [expr {1e-3 / (2 * $pi * ($r_gate + 2 * $r_vbp) * $c_gate)}]
    measure::print pole_out_code${code}_mhz [expr {1e-6 / (2 * $pi * $r_out * $c_out)}]
    measure::print pole_vbp_code${code}_mhz [expr {1e-6 / (2 * $pi * $c_vbp * $r_vbp * ($r_gate / 2) / ($r_vbp + $r_gate / 2))}]
    measure::print pole_mirror_code${code}_mhz [expr {1e-6 * $gm_mirror / (2 * $pi * $c_mirror)}]
    measure::print r_out_code${code}_kohm [expr {$r_out / 1e3}]
    measure::print c_out_code${code}_pf [expr {$c_out * 1e12}]
    measure::print c_gate_code${code}_pf [expr {$c_gate * 1e12}]
    measure::print loop_gain_est_code${code}_db [expr {20 * log10($gm_ota * $r_vbp * $code * $gm_pcs * $r_out * $r_b / ($r_a + $r_b))}]
    if {$code == 1} {
        measure::print lag_zero_khz [expr {1e-3 / (2 * $pi * $r_z * $c_z)}]
        measure::print lag_pole_khz [expr {1e-3 / (2 * $pi * ($r_z + $r_a * $r_b / ($r_a + $r_b)) * $c_z)}]
    }
}

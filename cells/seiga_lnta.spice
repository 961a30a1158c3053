* Seiga LNTA macro
.include lnta_core.spice
.include lnta_couple.spice
.include bias_mirror.spice
.include cmfb_ota.spice
.include gain_switches.spice
.include test_mux.spice

.subckt seiga_lnta inp inn outp outn iref atest en0 en1 en2 en3 sel0 sel1 sel2 sel3 pd vdd vss
XCOUPLE inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn pre vdd vss lnta_couple
XCORE gnp gpp gnn gpn outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd vss lnta_core
XBIAS iref vbn vcn vcp vbt vbp pd pre vdd vss bias_mirror
XCMFB outp_i outn_i vbp vcp vbt tmode tmode_b en0 en1 en2 en3 pd pre vdd vss cmfb_ota
XSW en0 en1 en2 en3 vcn vcp vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd vss gain_switches
XMUX vbn vcn0 vcn1 vcn2 vcn3 sel0 sel1 sel2 sel3 atest tmode tmode_b vdd vss test_mux

* PIN WIRING
XCWIP inp vss cparasitic c=50f
XCWIN inn vss cparasitic c=50f
XCWOP outp vss cparasitic c=50f
XCWON outn vss cparasitic c=50f

* BLOCK WIRING
* The vcn and vcp lines from the mirror to the gain switches, an estimate until the macro is drawn
XCWVN vcn vss cparasitic c=100f
XCWVP vcp vss cparasitic c=100f
.ends seiga_lnta

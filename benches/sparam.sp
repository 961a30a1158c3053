Seiga sparam bench: S11 at the 50 ohm port, 2.402 to 2.480 GHz, maximum code
.include ../cells/seiga_lnta.spice
.include rf_front.inc
.include gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE AND MATCH
Vsrc src 0 dc 0 ac 1
Rsrc src port 50
XFRONT port inp inn 0 rf_front

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
op
ac lin 40 2.402e9 2.480e9
set wr_singlescale
set wr_vecnames
wrdata sparam.txt v(port) v(src)
.endc
.end

Seiga rx bench: whole circuit with its logic at maximum code, -40 dBm tone at 2.44 GHz from the 50 ohm port
.include ../cells/seiga_lnta.spice
.include rf_front.inc
.include ctrl.inc

.param ftone=2.44e9
.param ton=20u         ; tone start, after the CMFB lag has settled at slow_cold
.param tspan=50n       ; tone length, 122 periods
.param vtone=6.3246m   ; open-circuit amplitude for -40 dBm available from 50 ohm
.csparam ftone={ftone}
.csparam ton={ton}
.csparam tspan={tspan}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0

* TESTER
Vtester tester 0 {vdd/2}
Vam tester atest 0

* CONTROL INPUTS
* 32 MHz clock, code 8 set before reset is released, test pin low
Vclk clk 0 PULSE(0 {vdd} 50n 1n 1n 14.625n 31.25n)
Vrst rst_n 0 PWL(0 0 200n 0 202n {vdd})
Vtest test_en 0 0
Vgain3 gain3 0 PWL(0 0 100n 0 102n {vdd})
Vgain2 gain2 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 0

XCTRL clk rst_n pd test_en gain0 gain1 gain2 gain3 en0 en1 en2 en3 sel0 sel1 sel2 sel3
+ test_busy test_done macro_pd vddd 0 seiga_ctrl_cosim

* SOURCE AND MATCH
Vsrc src 0 SIN(0 {vtone} {ftone} {ton})
Rsrc src port 50
XFRONT port inp inn 0 rf_front

* STEP PACING
* A capacitor driven at twice the tone from the tone start holds the step near 1/100 of a
* tone period through its truncation error and leaves the settling steps free. Without it
* the step reaches 1/30 of a period and Gm reads about 0.3 % low.
Vpace pace 0 SIN(0 1 {2*ftone} {ton})
Cpace pace 0 1p

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel0 sel1 sel2 sel3 macro_pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
save vdd inp inn valp#branch valn#branch vdd#branch xdut.outp_i xdut.outn_i

* RUN
let tstop = ton + tspan
tran 1n $&tstop 0 5n
echo "tone $&ftone $&ton $&tstop" > rx_tone.txt
set wr_singlescale
set wr_vecnames
wrdata rx.txt v(vdd) v(inp) v(inn) valp#branch valn#branch vdd#branch v(xdut.outp_i) v(xdut.outn_i)
.endc
.end

Seiga testmode bench: production test sequence of the whole circuit with its logic
.include ../cells/seiga_lnta.spice
.include ctrl.inc

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0

* TESTER
Vtester tester 0 {vdd/2}
Vam tester atest 0

* CONTROL INPUTS
* 8 MHz tester clock, code 8, test pin raised after the receive bias has settled
Vclk clk 0 PULSE(0 {vdd} 100n 2n 2n 60.5n 125n)
Vrst rst_n 0 PWL(0 0 500n 0 502n {vdd})
Vtest test_en 0 PWL(0 0 3u 0 3.002u {vdd})
Vgain3 gain3 0 {vdd}
Vgain2 gain2 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 0

XCTRL clk rst_n pd test_en gain0 gain1 gain2 gain3 en0 en1 en2 en3 sel0 sel1 sel2 sel3
+ test_busy test_done macro_pd vddd 0 seiga_ctrl_cosim

* INPUT NETWORK
* 1 Mohm across each cap gives the DC-blocked pins an operating point
Rsp inp sp 50
Csp sp 0 2p
Rlp sp 0 1meg
Rsn inn sn 50
Csn sn 0 2p
Rln sn 0 1meg

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel0 sel1 sel2 sel3 macro_pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
save vam#branch vdd#branch test_busy test_done
tran 5n 37u 0 5n
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(test_busy) v(test_done) vam#branch vdd#branch
.endc
.end

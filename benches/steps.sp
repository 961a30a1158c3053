Seiga steps bench: whole circuit with its logic through the gain-code changes of a receiver
.include ../cells/seiga_lnta.spice
.include ctrl.inc

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}

* CONTROL INPUTS
* 32 MHz clock, gain 8 while in reset, then 8 to 1, 1 to 8, 8 to 4 and 4 to 8 every 5 us
Vclk clk 0 PULSE(0 {vdd} 50n 1n 1n 14.625n 31.25n)
Vrst rst_n 0 PWL(0 0 1u 0 1.002u {vdd})
Vtest test_en 0 0
Vgain3 gain3 0 PWL(0 {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 16u {vdd} 16.002u 0 21u 0 21.002u {vdd})
Vgain2 gain2 0 PWL(0 0 16u 0 16.002u {vdd} 21u {vdd} 21.002u 0)
Vgain1 gain1 0 0
Vgain0 gain0 0 PWL(0 0 6u 0 6.002u {vdd} 11u {vdd} 11.002u 0)

XCTRL clk rst_n pd test_en gain0 gain1 gain2 gain3 en0 en1 en2 en3 sel0 sel1 sel2 sel3
+ test_busy test_done macro_pd vddd 0 seiga_ctrl_cosim

* SOURCE
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel0 sel1 sel2 sel3 macro_pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
option noinit
save xdut.outp_i xdut.outn_i vdd vdd#branch en0 en1 en2 en3
+ xdut.vbn xdut.vbp xdut.vcn xdut.vcp xdut.vcn0 xdut.vcp0 xdut.vcn3 xdut.vcp3
tran 10n 26u 0 10n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(xdut.outp_i) v(xdut.outn_i) v(vdd) vdd#branch v(en0) v(en1) v(en2) v(en3)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.vcn0) v(xdut.vcp0) v(xdut.vcn3) v(xdut.vcp3)
.endc
.end

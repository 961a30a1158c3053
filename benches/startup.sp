Seiga start-up bench: 1 us supply ramp, reset released, code 8, then a code step 8 to 0 and back
.include ../cells/seiga_lnta.spice
.include ctrl.inc

* SUPPLIES AND BIAS
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15*v(vdd)/{vdd}
Vpd pd 0 0
Vatest atest 0 pwl(0 0 1u {vdd/2})

* CONTROL INPUTS
* 8 MHz clock, reset released after the ramp, gain 8 with a step to 0 from 25 us to 30 us
Vclk clk 0 PULSE(0 {vdd} 100n 2n 2n 60.5n 125n)
Vrst rst_n 0 PWL(0 0 1.5u 0 1.502u {vdd})
Vtest test_en 0 0
Vgain3 gain3 0 PWL(0 0 1u {vdd} 25u {vdd} 25.002u 0 30u 0 30.002u {vdd})
Vgain2 gain2 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 0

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
save xdut.outp_i xdut.outn_i vdd en3
tran 10n 36u 0 10n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xdut.outp_i) v(xdut.outn_i) v(vdd) v(en3)
.endc
.end

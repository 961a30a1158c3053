Seiga power-down bench: settled code 8, power-down from 1 us to 8 us, then wake-up with code 8 one clock after pd falls
.include ../cells/seiga_lnta.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* The mixer switch gates have their own source, so their gate leakage stays out of the macro's supply
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vgate gate 0 {vdd}
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* POWER-DOWN AND ENABLES
* en falls with pd and returns one 32 MHz clock (31.25 ns) after pd falls
Vpd cpd 0 PWL(0 0 1u 0 1.0001u {vdd} 8u {vdd} 8.0001u 0)
Ven cen 0 PWL(0 {vdd} 1u {vdd} 1.0001u 0 8.03125u 0 8.03135u {vdd})
XBPD pd cpd vddd 0 sg13g2_buf_2
XBEN0 en0 cen vddd 0 sg13g2_buf_2
XBEN1 en1 cen vddd 0 sg13g2_buf_2
XBEN2 en2 cen vddd 0 sg13g2_buf_2
XBEN3 en3 cen vddd 0 sg13g2_buf_2

* ROUTES TO THE MACRO
XCWPD pd 0 cparasitic c=50f
XCWEN0 en0 0 cparasitic c=50f
XCWEN1 en1 0 cparasitic c=50f
XCWEN2 en2 0 cparasitic c=50f
XCWEN3 en3 0 cparasitic c=50f

* REFERENCE
* The chip's reference powers down with the macro, so Iref follows a copy of the pd drive with the
* same buffer and route
XBPDI pdi cpd vddd 0 sg13g2_buf_2
XCWPDI pdi 0 cparasitic c=50f
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15*max(0, min(1, 1 - v(pdi)/{vdd}))

* SOURCE
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp gate lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn gate ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
option noinit
save xdut.outp_i xdut.outn_i vdd vdd#branch pd en0 en1 en2 en3
+ xdut.vbn xdut.vbp xdut.vcn xdut.vcp xdut.gnp xdut.gpp xdut.xcmfb.vinp xdut.pre xdut.vcn3 xdut.vcp3
tran 5n 16u 0 5n
set wr_singlescale
set wr_vecnames
wrdata pd.txt v(xdut.outp_i) v(xdut.outn_i) v(vdd) vdd#branch v(pd) v(en0) v(en1) v(en2) v(en3)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.gnp) v(xdut.gpp) v(xdut.xcmfb.vinp)
+ v(xdut.pre) v(xdut.vcn3) v(xdut.vcp3)
.endc
.end

Seiga release bench: settled code 8, code 0 for 8 us, then back to code 8 through kit buffers
.include ../cells/seiga_lnta.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* ENABLES
* All four branches leave at 1 us and return at 9 us, long enough at code 0 for an open loop to
* walk vbp away
Ven cen 0 PWL(0 {vdd} 1u {vdd} 1.0001u 0 9u 0 9.0001u {vdd})
XBEN0 en0 cen vddd 0 sg13g2_buf_2
XBEN1 en1 cen vddd 0 sg13g2_buf_2
XBEN2 en2 cen vddd 0 sg13g2_buf_2
XBEN3 en3 cen vddd 0 sg13g2_buf_2

* ROUTES TO THE MACRO
XCWEN0 en0 0 cparasitic c=50f
XCWEN1 en1 0 cparasitic c=50f
XCWEN2 en2 0 cparasitic c=50f
XCWEN3 en3 0 cparasitic c=50f

* SOURCE
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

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
+ xdut.vbn xdut.vbp xdut.vcn xdut.vcp xdut.xcmfb.vinp
tran 10n 15u 0 10n
set wr_singlescale
set wr_vecnames
wrdata release.txt v(xdut.outp_i) v(xdut.outn_i) v(vdd) vdd#branch v(en0) v(en1) v(en2) v(en3)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.xcmfb.vinp)
.endc
.end

Seiga CMFB bench: loop gain at vbp and settled output common mode, codes 1, 2, 4 and 8
.include ../cells/seiga_lnta.spice
.include gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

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

* LOOP PROBE
* The loop closes inside the macro, so no series probe fits. The vbp driving-point impedance is
* taken as it is and with the OTA input held at AC ground, and T = Zopen / Zclosed - 1.
* Both elements are open at DC, so every run keeps the closed loop's operating point.
Iprobe 0 xdut.vbp dc 0 ac 1
Cbreak xdut.xcmfb.vinp 0 1e-30

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
echo "codes 1 2 4 8" > cmfb.txt

foreach code 1 2 4 8
  alterparam code=$code
  reset

  * SETTLED COMMON MODE
  delete all
  save xdut.outp_i xdut.outn_i vdd
  tran 10n 5u
  wrdata cmfb_tran{$code}.txt v(xdut.outp_i) v(xdut.outn_i) v(vdd)
  let a0 = @n.xdut.xcmfb.xmt.nsg13_lv_nmos[vds]
  let a1 = @n.xdut.xcmfb.xmt.nsg13_lv_nmos[vdss]
  echo "tail{$code} $&a0 $&a1" >> cmfb.txt

  * LOOP GAIN
  * Node impedance at vbp as it is, then with vinp held at AC ground
  delete all
  save xdut.vbp
  ac dec 10 1k 1g
  wrdata cmfb_closed{$code}.txt v(xdut.vbp)
  alter cbreak 1
  ac dec 10 1k 1g
  alter cbreak 1e-30
  wrdata cmfb_open{$code}.txt v(xdut.vbp)
end
.endc
.end

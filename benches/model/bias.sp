Seiga model bench: operating point of the macro at each code, for the block runs
.include ../gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vatest atest 0 {vdd/2}
Vsel sel 0 0
Rsp inp 0 50
Rsn inn 0 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
echo "codes 1 2 3 4 5 6 7 8" > bias.txt
foreach code 1 2 3 4 5 6 7 8
  alterparam code=$code
  reset
  op
  foreach net gnp gpp gnn gpn outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vbn vbp vcp vbt
    let value = v(xdut.{$net})
    echo "bias{$code}.{$net} $&value" >> bias.txt
  end
end
.endc
.end

Seiga model bench: Gm of the macro at 2.44 GHz at codes 8, 4, 2 and 1, as the ac bench takes it
.include ../gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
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
echo "codes 8 4 2 1" > macro.txt
foreach code 8 4 2 1
  alterparam code=$code
  reset

  * OPERATING POINT
  * The macro's own vbp and output common mode, beside those of the block runs
  op
  let vbp = v(xdut.vbp)
  let common = (v(xdut.outp_i) + v(xdut.outn_i)) / 2 - v(vdd) / 2
  echo "op{$code} $&vbp $&common" >> macro.txt

  * GAIN
  ac lin 1 2.44e9 2.44e9
  let ipr = real(i(valp))
  let ipi = imag(i(valp))
  let inr = real(i(valn))
  let ini = imag(i(valn))
  let vpr = real(v(inp))
  let vpi = imag(v(inp))
  let vnr = real(v(inn))
  let vni = imag(v(inn))
  echo "ac{$code} $&ipr $&ipi $&inr $&ini $&vpr $&vpi $&vnr $&vni" >> macro.txt
end
.endc
.end

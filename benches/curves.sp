Seiga curves bench: Gm, NF and S11 against frequency at maximum code, and Gm against code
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
* The source resistor is noiseless, so inoise holds every other contribution
Vsrc src 0 dc 0 ac 1
Rsrc src port 50 noisy=0
XFRONT port inp inn 0 rf_front

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

* OUTPUT SENSE
Hop op 0 VALP 1
Hon on 0 VALN 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FREQUENCY
op
ac lin 61 2.2e9 2.8e9
wrdata curves_ac.txt v(port) v(src) v(inp) v(inn) valp#branch valn#branch
noise v(op,on) Vsrc lin 61 2.2e9 2.8e9 1
setplot noise1
wrdata curves_noise.txt inoise_spectrum

* CODES
* Gm at 2.44 GHz for every number of units from 1 to 8
echo "codes 1 2 3 4 5 6 7 8" > curves_code.txt
foreach code 1 2 3 4 5 6 7 8
  alterparam code=$code
  reset
  ac lin 1 2.44e9 2.44e9
  let ipr = real(i(valp))
  let ipi = imag(i(valp))
  let inr = real(i(valn))
  let ini = imag(i(valn))
  let vpr = real(v(inp))
  let vpi = imag(v(inp))
  let vnr = real(v(inn))
  let vni = imag(v(inn))
  echo "code$code $&ipr $&ipi $&inr $&ini $&vpr $&vpi $&vnr $&vni" >> curves_code.txt
end
.endc
.end

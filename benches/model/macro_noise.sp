Seiga model bench: output noise of the macro at 2.44 GHz, code 8, behind the bench front
.include ../rf_front.inc
.include ../gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE AND MATCH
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
Hdp dp 0 VALP 0.5
Hdm dm dp VALN -0.5

.control
set sqrnoise
op
noise v(dm) Vsrc lin 1 2.44e9 2.44e9 1
setplot noise1

* The front's own resistors are subtracted, so what is left is the macro's and its load's
let front = onoise_r.xfront.rpri + onoise_r.xfront.rsa + onoise_r.xfront.rsb + onoise_r.xfront.rca + onoise_r.xfront.rcb + onoise_r.xfront.rsh
echo "noise8 $&onoise_spectrum $&front" > macro_noise.txt
.endc
.end

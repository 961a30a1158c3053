Seiga noise bench: noise figure at 2.44 GHz from the 50 ohm port, maximum code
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
* Unit CCVS copies of the two ammeter currents give .noise a node pair to read, and load nothing
Hop op 0 VALP 1
Hon on 0 VALN 1

.control
set num_threads=1
set sqrnoise
op
noise v(op,on) Vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
echo "inoise $&inoise_spectrum" > noise.txt
echo "onoise $&onoise_spectrum" >> noise.txt

* NOISE GROUPS
* Output noise of the bench network and of the load, so the excess can be split by group
let balun = onoise_r.xfront.rpri + onoise_r.xfront.rsa + onoise_r.xfront.rsb
let match = onoise_r.xfront.rca + onoise_r.xfront.rcb + onoise_r.xfront.rsh
let load = onoise_n.xmlp.nsg13_lv_nmos + onoise_n.xmln.nsg13_lv_nmos
echo "onoise_balun $&balun" >> noise.txt
echo "onoise_match $&match" >> noise.txt
echo "onoise_load $&load" >> noise.txt
.endc
.end

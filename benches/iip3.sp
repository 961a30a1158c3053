Seiga iip3 bench: two tones at 2.440 and 2.445 GHz from the 50 ohm port, maximum code
.include ../cells/seiga_lnta.spice
.include rf_front.inc
.include gain_code.inc

* TONES
* Both tones and both third-order products are whole numbers of periods in 200 ns (5 MHz apart)
.param f1=2.440e9 f2=2.445e9
.param pin_dbm=-40
.param vtone={sqrt(400 * 1e-3 * pwr(10, pin_dbm / 10))}  ; open-circuit amplitude for pin_dbm available from 50 ohm
.param tsettle=50n     ; match and DC blocks past the tone start
.param twindow=200n
.csparam tsettle={tsettle}
.csparam twindow={twindow}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE AND MATCH
Vs1 src mid SIN(0 {vtone} {f1})
Vs2 mid 0 SIN(0 {vtone} {f2})
Rsrc src port 50
XFRONT port inp inn 0 rf_front

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save valp#branch valn#branch
let tstop = tsettle + twindow
set levels = ( -40 -35 -30 -25 )
echo "window $&tsettle $&tstop" > iip3.txt

* LEVELS
* A fixed 4 ps step, 1/100 of the highest tone period, keeps the grid even so the products are
* not buried under the tones' leakage
foreach level $levels
  alterparam pin_dbm=$level
  reset
  tran 4p $&tstop 0 4p
  set table = iip3_{$level}.txt
  wrdata $table valp#branch valn#branch
  echo "level_$level $level" >> iip3.txt
end
.endc
.end

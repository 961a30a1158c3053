Seiga testdc bench: branch test currents at DC, one operating point a branch
.include ../cells/seiga_lnta.spice

.param branch=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0

* TESTER
Vtester tester 0 {vdd/2}
Vam tester atest 0

* BRANCH UNDER TEST
* Enable and select of the same branch, as the logic holds them in cycles 1 to 62 of a slot
Ven0 en0 0 {branch == 0 ? vdd : 0}
Ven1 en1 0 {branch == 1 ? vdd : 0}
Ven2 en2 0 {branch == 2 ? vdd : 0}
Ven3 en3 0 {branch == 3 ? vdd : 0}
Vsel0 sel0 0 {branch == 0 ? vdd : 0}
Vsel1 sel1 0 {branch == 1 ? vdd : 0}
Vsel2 sel2 0 {branch == 2 ? vdd : 0}
Vsel3 sel3 0 {branch == 3 ? vdd : 0}

* INPUT NETWORK
* 1 Mohm across each cap gives the DC-blocked pins an operating point
Rsp inp sp 50
Csp sp 0 2p
Rlp sp 0 1meg
Rsn inn sn 50
Csn sn 0 2p
Rln sn 0 1meg

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel0 sel1 sel2 sel3 pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
echo "branches 0 1 2 3" > testdc.txt

* ONE POINT A BRANCH
foreach k 0 1 2 3
  alterparam branch=$k
  reset
  op
  let current = vam#branch
  echo "itest$k $&current" >> testdc.txt
end
.endc
.end

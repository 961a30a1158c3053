Seiga model bench: one replica stack of the test mux at the bias of the mirror and switches
.include bias.inc

Vdd vdd 0 {vdd}

* BRANCH 0 SELECTED
* Its line sits at the code-8 bias of vcn0, and the other lines are parked at vss as in its test slot
XMUX vbn vcn0 vcn1 vcn2 vcn3 sel0 sel1 sel2 sel3 atest tmode tmode_b vdd 0 test_mux
Vvbn vbn 0 {vbn}
Vcn0 vcn0 0 {vcn0}
Vcn1 vcn1 0 0
Vcn2 vcn2 0 0
Vcn3 vcn3 0 0
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0

* TESTER
Vtester tester 0 {vdd/2}
Vam tester atest 0

.control
op
let current = i(vam)
echo "replica $&current" > replica.txt
.endc
.end

Seiga model bench: vbp at which the core draws no net current from outputs held at VDD/2
.include lines.inc
.include branches.inc

* HELD PINS
* The gates sit on vbn and vbp, since the gate bias resistors carry no DC current. The outputs are
* held at the common-mode loop's target, and vbp is swept in place of the loop.
Vdd vdd 0 {vdd}
Vgn gn 0 {vbn}
Vgp gp 0 0
Vop outp_i 0 {vdd/2}
Von outn_i 0 {vdd/2}
Vcn0 vcn0 0 {vcn0}
Vcn1 vcn1 0 {vcn1}
Vcn2 vcn2 0 {vcn2}
Vcn3 vcn3 0 {vcn3}
Vcp0 vcp0 0 {vcp0}
Vcp1 vcp1 0 {vcp1}
Vcp2 vcp2 0 {vcp2}
Vcp3 vcp3 0 {vcp3}

XCORE gn gp gn gp outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd 0 lnta_core

.control
set wr_singlescale
set wr_vecnames
echo "codes 1 2 4 8" > balance.txt

* SWEEPS
* One table for each code of the current out of both outputs against vbp
foreach code 1 2 4 8
  alterparam code=$code
  reset
  dc vgp 0.2 1.2 0.001
  let current = i(vop) + i(von)
  wrdata balance{$code}.txt current
end
.endc
.end

Seiga model bench: branch lines of the gain switches at each code, fed from the mirror's vcn and vcp
.include ../gain_code.inc
.include lines.inc

Vdd vdd 0 {vdd}
Vvcn vcn 0 {vcn}
Vvcp vcp 0 {vcp}

XSW en0 en1 en2 en3 vcn vcp vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd 0 gain_switches

.control
echo "codes 0 1 2 3 4 5 6 7 8" > switches.txt
foreach code 0 1 2 3 4 5 6 7 8
  alterparam code=$code
  reset
  op
  foreach net vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3
    let value = v({$net})
    echo "branch{$code}.{$net} $&value" >> switches.txt
  end
end
.endc
.end

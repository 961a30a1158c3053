Seiga model bench: bias lines of the mirror block from its own Iref

Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15

* VBP PIN
* The pin only takes the replica current, whose sink sets no other line, so it is held at VDD/2
* rather than at the vbp that the balance run finds later.
Vvbp vbp 0 {vdd/2}

XBIAS iref vbn vcn vcp vbt vbp 0 0 vdd 0 bias_mirror

.control
op
let supply = v(vdd)
echo "line.vdd $&supply" > mirror.txt
foreach net vbn vcn vcp vbt
  let value = v({$net})
  echo "line.{$net} $&value" >> mirror.txt
end
.endc
.end

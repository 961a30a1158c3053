Seiga model bench: admittances and transconductance of the extracted core at the bias of the block runs
.include bias.inc

* HELD PINS
* Every pin of the core sits on a source at the bias that the block runs give for the code. The
* drive parameters put 1 V of AC on one pin at a time.
.param agnp=0 agpp=0 agnn=0 agpn=0 aop=0 aon=0
Vdd vdd 0 {vdd}
Vgnp gnp 0 dc {gnp} ac {agnp}
Vgpp gpp 0 dc {gpp} ac {agpp}
Vgnn gnn 0 dc {gnn} ac {agnn}
Vgpn gpn 0 dc {gpn} ac {agpn}
Vop outp_i 0 dc {outp_i} ac {aop}
Von outn_i 0 dc {outn_i} ac {aon}
Vcn0 vcn0 0 {vcn0}
Vcn1 vcn1 0 {vcn1}
Vcn2 vcn2 0 {vcn2}
Vcn3 vcn3 0 {vcn3}
Vcp0 vcp0 0 {vcp0}
Vcp1 vcp1 0 {vcp1}
Vcp2 vcp2 0 {vcp2}
Vcp3 vcp3 0 {vcp3}

XCORE gnp gpp gnn gpn outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd 0 lnta_core

.control
echo "codes 0 1 2 3 4 5 6 7 8" > core.txt

* DRIVES
* A record holds the complex current into each pin, gnp gpp gnn gpn outp_i outn_i, for 1 V on the
* driven pin. A source's current flows from its + node through it, so the current into a pin is
* minus the current of the source on it. The gates are driven at codes 0, 1, 2, 4 and 8, the
* outputs at codes 1 to 8.
foreach code 0 1 2 3 4 5 6 7 8
  set pins = ( gnp gpp gnn gpn op on )
  if $code = 0
    set pins = ( gnp gpp gnn gpn )
  end
  if $code = 3 | $code = 5 | $code = 6 | $code = 7
    set pins = ( op on )
  end
  foreach pin $pins
    alterparam code=$code
    alterparam agnp=0
    alterparam agpp=0
    alterparam agnn=0
    alterparam agpn=0
    alterparam aop=0
    alterparam aon=0
    alterparam a{$pin}=1
    reset
    ac lin 1 2.44e9 2.44e9
    let gnpr = -real(i(vgnp))
    let gnpi = -imag(i(vgnp))
    let gppr = -real(i(vgpp))
    let gppi = -imag(i(vgpp))
    let gnnr = -real(i(vgnn))
    let gnni = -imag(i(vgnn))
    let gpnr = -real(i(vgpn))
    let gpni = -imag(i(vgpn))
    let opr = -real(i(vop))
    let opi = -imag(i(vop))
    let onr = -real(i(von))
    let oni = -imag(i(von))
    echo "drive{$code}.{$pin} $&gnpr $&gnpi $&gppr $&gppi $&gnnr $&gnni $&gpnr $&gpni $&opr $&opi $&onr $&oni" >> core.txt
  end
end
.endc
.end

Seiga core bench: pin capacitance and short-circuit Gm of lnta_core at 2.44 GHz, code 8
.include ../cells/seiga_lnta.spice
.include gain_code.inc

* MACRO FOR BIAS
* The macro sets every bias of the core at this corner, and its own input is quiet
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0
Rsp inp 0 50
Rsn inn 0 50
XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
Vtia lp 0 0.3
Vtian ln 0 0.3

* CORE UNDER TEST
* A second core sits at the macro's bias through unity-gain copies, with its own supply. Its outputs
* are held at the macro's output voltages, so every pin sees an AC ground but the one driven.
.param agnp=0 agpp=0 agnn=0 agpn=0 aop=0
Egnp bgnp 0 xdut.gnp 0 1
Egpp bgpp 0 xdut.gpp 0 1
Egnn bgnn 0 xdut.gnn 0 1
Egpn bgpn 0 xdut.gpn 0 1
Vxgnp cgnp bgnp dc 0 ac {agnp}
Vxgpp cgpp bgpp dc 0 ac {agpp}
Vxgnn cgnn bgnn dc 0 ac {agnn}
Vxgpn cgpn bgpn dc 0 ac {agpn}

Eop bop 0 xdut.outp_i 0 1
Eon bon 0 xdut.outn_i 0 1
Vxop cop bop dc 0 ac {aop}
Vxon con bon dc 0

Ecn0 ccn0 0 xdut.vcn0 0 1
Ecn1 ccn1 0 xdut.vcn1 0 1
Ecn2 ccn2 0 xdut.vcn2 0 1
Ecn3 ccn3 0 xdut.vcn3 0 1
Ecp0 ccp0 0 xdut.vcp0 0 1
Ecp1 ccp1 0 xdut.vcp1 0 1
Ecp2 ccp2 0 xdut.vcp2 0 1
Ecp3 ccp3 0 xdut.vcp3 0 1
Vcdd cdd 0 {vdd}

XCORE cgnp cgpp cgnn cgpn cop con ccn0 ccn1 ccn2 ccn3 ccp0 ccp1 ccp2 ccp3 cdd 0 lnta_core

.control
set num_threads=1
echo "frequency 2.44e9" > core.txt

* DRIVEN PINS
* One pin at 1 V, every other pin and both outputs held. A source's current flows from its + node
* through it, so the current into a pin or an output is minus the current of the source on it.
foreach pin gnp gpp gnn gpn op
  alterparam agnp=0
  alterparam agpp=0
  alterparam agnn=0
  alterparam agpn=0
  alterparam aop=0
  alterparam a{$pin}=1
  reset
  ac lin 1 2.44e9 2.44e9
  let pinr = -real(i(vx{$pin}))
  let pini = -imag(i(vx{$pin}))
  let opr = -real(i(vxop))
  let opi = -imag(i(vxop))
  let onr = -real(i(vxon))
  let oni = -imag(i(vxon))
  echo "drive.$pin $&pinr $&pini $&opr $&opi $&onr $&oni" >> core.txt
end
.endc
.end

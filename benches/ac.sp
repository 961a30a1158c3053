Seiga ac bench: Gm of every code at 2.44 GHz, gain table, stack and offset margins
.include ../cells/seiga_lnta.spice
.include gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

* STACK REFERENCE
* The core's own devices can't be read once it is extracted, so one schematic unit for each leg and
* branch sits at the core's bias and gives its own Vds - Vdsat. Unity-gain copies of the macro's bias
* nets, branch lines and core outputs drive it, and it has its own supply, so the macro sees no load
* and its supply current is unchanged. The macro's net names stand in this block alone.
Egn rgn 0 xdut.vbn 0 1
Egp rgp 0 xdut.vbp 0 1
Ecn0 rcn0 0 xdut.vcn0 0 1
Ecn1 rcn1 0 xdut.vcn1 0 1
Ecn2 rcn2 0 xdut.vcn2 0 1
Ecn3 rcn3 0 xdut.vcn3 0 1
Ecp0 rcp0 0 xdut.vcp0 0 1
Ecp1 rcp1 0 xdut.vcp1 0 1
Ecp2 rcp2 0 xdut.vcp2 0 1
Ecp3 rcp3 0 xdut.vcp3 0 1
Eop rop 0 xdut.outp_i 0 1
Eon ron 0 xdut.outn_i 0 1
Vrdd rdd 0 {vdd}
XREFP0 rgn rgp rcn0 rcp0 rop rdd 0 lnta_unit
XREFP1 rgn rgp rcn1 rcp1 rop rdd 0 lnta_unit
XREFP2 rgn rgp rcn2 rcp2 rop rdd 0 lnta_unit
XREFP3 rgn rgp rcn3 rcp3 rop rdd 0 lnta_unit
XREFN0 rgn rgp rcn0 rcp0 ron rdd 0 lnta_unit
XREFN1 rgn rgp rcn1 rcp1 ron rdd 0 lnta_unit
XREFN2 rgn rgp rcn2 rcp2 ron rdd 0 lnta_unit
XREFN3 rgn rgp rcn3 rcp3 ron rdd 0 lnta_unit

.control
set num_threads=1
echo "codes 8 7 6 5 4 3 2 1 0" > ac.txt

foreach code 8 7 6 5 4 3 2 1
  alterparam code=$code
  reset

  * OPERATING POINT
  op
  echo "out$code $&v(xdut.outp_i) $&v(xdut.outn_i)" >> ac.txt
  if $code = 8
    let idd = -i(vdd)
    let supply = v(vdd)
    echo "idd8 $&idd" >> ac.txt
    echo "vdd $&supply" >> ac.txt

    * Vds and Vdsat of each reference unit's four devices
    foreach ref xrefp0 xrefp1 xrefp2 xrefp3 xrefn0 xrefn1 xrefn2 xrefn3
      foreach position pcs pcg
        set path = "@n.{$ref}.xm{$position}.nsg13_lv_pmos"
        let vds = {$path}[vds]
        let vdss = {$path}[vdss]
        echo "stack8.{$ref}.{$position} $&vds $&vdss" >> ac.txt
      end
      foreach position ncg ncs
        set path = "@n.{$ref}.xm{$position}.nsg13_lv_nmos"
        let vds = {$path}[vds]
        let vdss = {$path}[vdss]
        echo "stack8.{$ref}.{$position} $&vds $&vdss" >> ac.txt
      end
    end
  end

  * GAIN
  ac lin 1 2.44e9 2.44e9
  let ipr = real(i(valp))
  let ipi = imag(i(valp))
  let inr = real(i(valn))
  let ini = imag(i(valn))
  let vpr = real(v(inp))
  let vpi = imag(v(inp))
  let vnr = real(v(inn))
  let vni = imag(v(inn))
  echo "ac$code $&ipr $&ipi $&inr $&ini $&vpr $&vpi $&vnr $&vni" >> ac.txt
end

* IDLE SUPPLY
alterparam code=0
reset
op
let idd = -i(vdd)
echo "idd0 $&idd" >> ac.txt
.endc
.end

Seiga CMFB poles: device and element values of the loop's nodes, codes 1, 2, 4 and 8, schematic only
* It reads core and coupling devices by name, which extraction renumbers, so `make cmfb-poles` runs
* it on the schematic from a configuration of its own, and signoff/seiga.toml never lists it.
.include ../cells/seiga_lnta.spice
.include gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vpd pd 0 0
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE
Vsp sp 0 0
Vsn sn 0 0
Rsp sp inp 50
Rsn sn inn 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel pd vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
echo "codes 1 2 4 8" > cmfb_poles.txt

foreach code 1 2 4 8
  alterparam code=$code
  reset

  * ENABLED UNIT
  if $code = 1
    set unit = xp1
  end
  if $code = 2
    set unit = xp2a
  end
  if $code = 4
    set unit = xp3a
  end
  if $code = 8
    set unit = xp0
  end

  * OPERATING POINT
  * Device and element values, per side of the output
  op
  set pcs = "@n.xdut.xcore.{$unit}.xmpcs.nsg13_lv_pmos"
  set pcg = "@n.xdut.xcore.{$unit}.xmpcg.nsg13_lv_pmos"
  set ncg = "@n.xdut.xcore.{$unit}.xmncg.nsg13_lv_nmos"
  set ncs = "@n.xdut.xcore.{$unit}.xmncs.nsg13_lv_nmos"
  let a0 = {$pcs}[gm]
  let a1 = {$pcs}[gds]
  let a2 = {$pcg}[gm]
  let a3 = {$pcg}[gds]
  let a4 = {$ncg}[gm]
  let a5 = {$ncg}[gds]
  let a6 = {$ncs}[gds]
  echo "stack{$code} $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6" >> cmfb_poles.txt
  let a0 = @n.xdut.xcmfb.xrsp.nr1[r_dc]
  let a1 = @n.xdut.xcmfb.xrln.nr1[r_dc]
  let a2 = @n.xdut.xcouple.xrpp.nr1[r_dc]
  echo "sense{$code} $&a0 $&a1 $&a2" >> cmfb_poles.txt
  let a0 = 0
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13
    let a0 = a0 + @c.xdut.xcouple.xcpp{$unit}.c1[capacitance]
  end
  let a1 = 0
  foreach unit 1 2 3 4 5 6 7
    let a1 = a1 + @c.xdut.xcouple.xcop{$unit}.c1[capacitance]
  end
  echo "fixedcap{$code} $&a0 $&a1" >> cmfb_poles.txt
  foreach leg xp0 xp1 xp2a xp2b xp3a xp3b xp3c xp3d
    set lpcs = "@n.xdut.xcore.{$leg}.xmpcs.nsg13_lv_pmos"
    set lpcg = "@n.xdut.xcore.{$leg}.xmpcg.nsg13_lv_pmos"
    set lncg = "@n.xdut.xcore.{$leg}.xmncg.nsg13_lv_nmos"
    let a0 = {$lpcs}[cgg]
    let a1 = {$lpcs}[cgsol]
    let a2 = {$lpcs}[cgdol]
    echo "gatecap{$code}.{$leg} $&a0 $&a1 $&a2" >> cmfb_poles.txt
    let a0 = {$lpcg}[cjd]
    let a1 = {$lpcg}[cgdol]
    let a2 = {$lncg}[cjd]
    let a3 = {$lncg}[cgdol]
    echo "outcap{$code}.{$leg} $&a0 $&a1 $&a2 $&a3" >> cmfb_poles.txt
  end
  set mr0 = "@n.xdut.xcmfb.xmr0.nsg13_lv_pmos"
  set mr1 = "@n.xdut.xcmfb.xmr1.nsg13_lv_pmos"
  set me1 = "@n.xdut.xbias.xme1.nsg13_lv_nmos"
  set m1 = "@n.xdut.xcmfb.xm1.nsg13_lv_nmos"
  set m2 = "@n.xdut.xcmfb.xm2.nsg13_lv_nmos"
  set m3 = "@n.xdut.xcmfb.xm3.nsg13_lv_pmos"
  set m4 = "@n.xdut.xcmfb.xm4.nsg13_lv_pmos"
  let a0 = {$mr0}[gm]
  let a1 = {$m2}[gds]
  let a2 = {$m4}[gds]
  echo "vbp{$code} $&a0 $&a1 $&a2" >> cmfb_poles.txt
  let a0 = {$mr0}[cgg]
  let a1 = {$mr0}[cgsol]
  let a2 = {$mr0}[cgdol]
  let a3 = {$mr1}[cjd]
  let a4 = {$mr1}[cgdol]
  let a5 = {$me1}[cjd]
  let a6 = {$me1}[cgdol]
  let a7 = {$m2}[cjd]
  let a8 = {$m2}[cgdol]
  let a9 = {$m4}[cjd]
  let a10 = {$m4}[cgdol]
  echo "vbpcap{$code} $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&a9 $&a10" >> cmfb_poles.txt
  let a0 = {$m3}[gm]
  let a1 = {$m1}[gm]
  let a2 = {$m3}[cgg]
  let a3 = {$m3}[cgsol]
  let a4 = {$m3}[cgdol]
  let a5 = {$m4}[cgg]
  let a6 = {$m4}[cgsol]
  let a7 = {$m4}[cgdol]
  let a8 = {$m3}[cjd]
  let a9 = {$m1}[cjd]
  let a10 = {$m1}[cgdol]
  echo "mirror{$code} $&a0 $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&a9 $&a10" >> cmfb_poles.txt
  let a0 = @n.xdut.xcmfb.xra.nr1[r_dc]
  let a1 = @n.xdut.xcmfb.xrb1.nr1[r_dc]
  let a2 = @n.xdut.xcmfb.xrb2.nr1[r_dc]
  let a3 = @n.xdut.xcmfb.xrz.nr1[r_dc]
  let a4 = @c.xdut.xcmfb.xcz.c1[capacitance]
  echo "lag{$code} $&a0 $&a1 $&a2 $&a3 $&a4" >> cmfb_poles.txt
end
.endc
.end

Seiga ac bench: Gm per code at 2.44 GHz, gain steps, stack and offset margins
.include ../cells/seiga_lnta.spice
.include gain_code.inc

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vatest atest 0 {vdd/2}
Vsel sel 0 0

* SOURCE
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50

XDUT inp inn outp outn iref atest en0 en1 en2 en3 sel sel sel sel vdd 0 seiga_lnta

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

.control
set num_threads=1
echo "codes 8 4 2 1" > ac.txt

foreach code 8 4 2 1
  alterparam code=$code
  reset

  * OPERATING POINT
  op
  echo "out$code $&v(xdut.outp_i) $&v(xdut.outn_i)" >> ac.txt
  if $code = 8
    let idd = -i(vdd)
    echo "idd8 $&idd" >> ac.txt
    echo "unit8 $&@n.xdut.xcore.xp0.xmncs.nsg13_lv_nmos[ids]" >> ac.txt
    foreach unit xp0 xp1 xp2a xp2b xp3a xp3b xp3c xp3d xn0 xn1 xn2a xn2b xn3a xn3b xn3c xn3d
      foreach device pcs.nsg13_lv_pmos pcg.nsg13_lv_pmos ncg.nsg13_lv_nmos ncs.nsg13_lv_nmos
        set path = "@n.xdut.xcore.{$unit}.xm{$device}"
        let vds = {$path}[vds]
        let vdss = {$path}[vdss]
        echo "stack8.{$unit}.{$device} $&vds $&vdss" >> ac.txt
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
.endc
.end

Seiga ac bench: Gm per code at 2.44 GHz, gain steps, stack and offset margins
.include ../cells/seiga_lnta.spice

.param en0v=1 en1v=1 en2v=1 en3v=1

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Biref vdd iref i=10u*{iref_scale}*(temper+273.15)/300.15
Vatest atest 0 {vdd/2}

* CODE
Ven0 en0 0 {en0v*vdd}
Ven1 en1 0 {en1v*vdd}
Ven2 en2 0 {en2v*vdd}
Ven3 en3 0 {en3v*vdd}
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
* CODE 8
op
let off8 = abs(v(xdut.outp_i) - v(xdut.outn_i)) / 2
let idd_ma = -i(vdd) * 1e3
let unit_ua = @n.xdut.xcore.xp0.xmncs.nsg13_lv_nmos[ids] * 1e6
set idd = "$&idd_ma"
set unitcur = "$&unit_ua"
let pcs = 1
let pcg = 1
let ncg = 1
let ncs = 1
foreach unit xp0 xp1 xp2a xp2b xp3a xp3b xp3c xp3d xn0 xn1 xn2a xn2b xn3a xn3b xn3c xn3d
  set devpcs = "@n.xdut.xcore.{$unit}.xmpcs.nsg13_lv_pmos"
  set devpcg = "@n.xdut.xcore.{$unit}.xmpcg.nsg13_lv_pmos"
  set devncg = "@n.xdut.xcore.{$unit}.xmncg.nsg13_lv_nmos"
  set devncs = "@n.xdut.xcore.{$unit}.xmncs.nsg13_lv_nmos"
  let pcs = min(pcs, {$devpcs}[vds] - {$devpcs}[vdss])
  let pcg = min(pcg, {$devpcg}[vds] - {$devpcg}[vdss])
  let ncg = min(ncg, {$devncg}[vds] - {$devncg}[vdss])
  let ncs = min(ncs, {$devncs}[vds] - {$devncs}[vdss])
end
set pcs = "$&pcs"
set pcg = "$&pcg"
set ncg = "$&ncg"
set ncs = "$&ncs"
set off8 = "$&off8"
ac lin 1 2.44e9 2.44e9
let gm8 = mag((i(valp) - i(valn)) / 2 / (v(inp) - v(inn)))
set gm8 = "$&gm8"

* CODE 4
alterparam en0v=0
alterparam en1v=0
alterparam en2v=0
reset
ac lin 1 2.44e9 2.44e9
let gm4 = mag((i(valp) - i(valn)) / 2 / (v(inp) - v(inn)))
set gm4 = "$&gm4"

* CODE 2
alterparam en2v=1
alterparam en3v=0
reset
ac lin 1 2.44e9 2.44e9
let gm2 = mag((i(valp) - i(valn)) / 2 / (v(inp) - v(inn)))
set gm2 = "$&gm2"

* CODE 1
alterparam en1v=1
alterparam en2v=0
reset
op
let off1 = abs(v(xdut.outp_i) - v(xdut.outn_i)) / 2
set off1 = "$&off1"
ac lin 1 2.44e9 2.44e9
let gm1 = mag((i(valp) - i(valn)) / 2 / (v(inp) - v(inn)))
set gm1 = "$&gm1"

* FIGURES
let gm_ms = $gm8 * 1e3
let gm1_err_db = 20 * log10($gm1 / $gm8) - 20 * log10(1 / 8)
let gm2_err_db = 20 * log10($gm2 / $gm8) - 20 * log10(2 / 8)
let gm4_err_db = 20 * log10($gm4 / $gm8) - 20 * log10(4 / 8)
let stack_pcs_mv = $pcs * 1e3
let stack_pcg_mv = $pcg * 1e3
let stack_ncg_mv = $ncg * 1e3
let stack_ncs_mv = $ncs * 1e3
let stack_margin_mv = min(min($pcs, $pcg), min($ncg, $ncs)) * 1e3
let idd_code8_ma = $idd
let unit_code8_ua = $unitcur
let offset_code1_mv = $off1 * 1e3
let offset_code8_mv = $off8 * 1e3
echo "gm_ms = $&gm_ms"
echo "gm1_err_db = $&gm1_err_db"
echo "gm2_err_db = $&gm2_err_db"
echo "gm4_err_db = $&gm4_err_db"
echo "stack_margin_mv = $&stack_margin_mv"
echo "stack_pcs_mv = $&stack_pcs_mv"
echo "stack_pcg_mv = $&stack_pcg_mv"
echo "stack_ncg_mv = $&stack_ncg_mv"
echo "stack_ncs_mv = $&stack_ncs_mv"
echo "offset_code1_mv = $&offset_code1_mv"
echo "offset_code8_mv = $&offset_code8_mv"
echo "idd_code8_ma = $&idd_code8_ma"
echo "unit_code8_ua = $&unit_code8_ua"
.endc
.end

Seiga model bench: output network loaded by the core's output admittance at each code
.include bias.inc
.include admittance.inc

Vdd vdd 0 {vdd}

* CORE OUTPUT
* The core is a differential current into its outputs (0.5 A of i_dm), beside its own short-circuit
* output admittance at the code, as R and C to nodes held at its output bias and between the outputs.
* Noiseless, because the core's noise is a parameter of its own.
Iop 0 outp_i dc 0 ac 0.5
Ion 0 outn_i dc 0 ac 0.5 180
Vrop rop 0 {outp_i}
Vron ron 0 {outn_i}
Rop outp_i rop {r_op} noisy=0
Cop outp_i rop {c_op}
Ron outn_i ron {r_on} noisy=0
Con outn_i ron {c_on}
Rop_on outp_i outn_i {r_op_on} noisy=0
Cop_on outp_i outn_i {c_op_on}

* DC BLOCKS
* The input side of the same block sits on held nodes and plays no part here
XCOUPLE inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn pre vdd 0 lnta_couple
Vinp inp 0 0
Vinn inn 0 0
Vvbn vbn 0 {vbn}
Vvbp vbp 0 {vbp}

* COMMON-MODE SENSE
* The whole CMFB block with its output node held, so the loop is open and only the sense network
* loads the outputs. Its enables are high, so the OTA input follows the level shift as in receive.
XCMFB outp_i outn_i vbp vcp vbt tmode tmode_b vdd vdd vdd vdd 0 pre vdd 0 cmfb_ota
Vvcp vcp 0 {vcp}
Vvbt vbt 0 {vbt}
Vtmode tmode 0 0
Vtmodeb tmode_b 0 {vdd}

* PIN WIRING
XCWOP outp 0 cparasitic c=50f
XCWON outn 0 cparasitic c=50f

* MIXER SWITCH LOAD
XMLP outp vdd lp 0 sg13_lv_nmos w=40u l=0.13u ng=8
XMLN outn vdd ln 0 sg13_lv_nmos w=40u l=0.13u ng=8
VALP lp tia 0
VALN ln tia 0
Vtia tia 0 0.3

* OUTPUT SENSE
Hdp dp 0 VALP 0.5
Hdm dm dp VALN -0.5

.control
set sqrnoise
echo "codes 1 2 3 4 5 6 7 8" > output.txt
foreach code 1 2 3 4 5 6 7 8
  alterparam code=$code
  reset
  op
  ac lin 1 2.44e9 2.44e9
  let ipr = real(i(valp))
  let ipi = imag(i(valp))
  let inr = real(i(valn))
  let ini = imag(i(valn))
  echo "load{$code} $&ipr $&ipi $&inr $&ini" >> output.txt
end

* LOAD NOISE
* Output noise at the load at code 8 from everything but the core
noise v(dm) Iop lin 1 2.44e9 2.44e9 1
setplot noise1
echo "noise8 $&onoise_spectrum" >> output.txt
.endc
.end

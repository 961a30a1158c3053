Seiga model bench: input coupling network from the bench front to the core's gates, code 8
.include ../rf_front.inc
.include bias.inc
.include admittance.inc

* SOURCE AND MATCH
* The source resistor is noiseless, as in the noise bench
.param asrc=1
Vsrc src 0 dc 0 ac {asrc}
Rsrc src port 50 noisy=0
XFRONT port inp inn 0 rf_front

* PIN WIRING
XCWIP inp 0 cparasitic c=50f
XCWIN inn 0 cparasitic c=50f

* COUPLING NETWORK
* The output DC blocks of the same block sit on held nodes and play no part here
XCOUPLE inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn 0 vdd 0 lnta_couple
Vdd vdd 0 {vdd}
Vvbn vbn 0 {vbn}
Vvbp vbp 0 {vbp}
Vop outp_i 0 {outp_i}
Von outn_i 0 {outn_i}
Vlp outp 0 0
Vln outn 0 0

* CORE GATE LOAD
* The core's short-circuit admittance matrix at its gates, as R and C from each gate to a node held
* at its own bias and between each pair of gates. A value may be negative, since it stands for the
* measured admittance at 2.44 GHz only. Noiseless, because the core's noise is a parameter of its own.
* With load=0 the gates are left open, for the source admittance that the core's noise run needs.
.param load=1
Vrgnp rgnp 0 {gnp}
Vrgpp rgpp 0 {gpp}
Vrgnn rgnn 0 {gnn}
Vrgpn rgpn 0 {gpn}
Rgnp gnp rgnp {load ? r_gnp : 1e12} noisy=0
Cgnp gnp rgnp {load * c_gnp}
Rgpp gpp rgpp {load ? r_gpp : 1e12} noisy=0
Cgpp gpp rgpp {load * c_gpp}
Rgnn gnn rgnn {load ? r_gnn : 1e12} noisy=0
Cgnn gnn rgnn {load * c_gnn}
Rgpn gpn rgpn {load ? r_gpn : 1e12} noisy=0
Cgpn gpn rgpn {load * c_gpn}
Rgnp_gpp gnp gpp {load ? r_gnp_gpp : 1e12} noisy=0
Cgnp_gpp gnp gpp {load * c_gnp_gpp}
Rgnp_gnn gnp gnn {load ? r_gnp_gnn : 1e12} noisy=0
Cgnp_gnn gnp gnn {load * c_gnp_gnn}
Rgnp_gpn gnp gpn {load ? r_gnp_gpn : 1e12} noisy=0
Cgnp_gpn gnp gpn {load * c_gnp_gpn}
Rgpp_gnn gpp gnn {load ? r_gpp_gnn : 1e12} noisy=0
Cgpp_gnn gpp gnn {load * c_gpp_gnn}
Rgpp_gpn gpp gpn {load ? r_gpp_gpn : 1e12} noisy=0
Cgpp_gpn gpp gpn {load * c_gpp_gpn}
Rgnn_gpn gnn gpn {load ? r_gnn_gpn : 1e12} noisy=0
Cgnn_gpn gnn gpn {load * c_gnn_gpn}

* GATE DRIVES
.param bgnp=0 bgpp=0 bgnn=0 bgpn=0
Ignp 0 gnp dc 0 ac {bgnp}
Igpp 0 gpp dc 0 ac {bgpp}
Ignn 0 gnn dc 0 ac {bgnn}
Igpn 0 gpn dc 0 ac {bgpn}

* EQUIVALENT GATE VOLTAGE
* Differential gate voltage of the two paths, weighted by the magnitude of each path's transconductance
Bgate geq 0 v = {weight_n} * (v(gnp) - v(gnn)) + {weight_p} * (v(gpp) - v(gpn))

.control
set sqrnoise
op
ac lin 1 2.44e9 2.44e9
let inpr = real(v(inp))
let inpi = imag(v(inp))
let innr = real(v(inn))
let inni = imag(v(inn))
echo "pins $&inpr $&inpi $&innr $&inni" > couple.txt
foreach gate gnp gpp gnn gpn
  let gater = real(v({$gate}))
  let gatei = imag(v({$gate}))
  echo "gate.{$gate} $&gater $&gatei" >> couple.txt
end

* GATE BIAS NOISE
* The front's own resistors are subtracted, so what is left is the coupling block's
noise v(geq) Vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
let front = onoise_r.xfront.rpri + onoise_r.xfront.rsa + onoise_r.xfront.rsb + onoise_r.xfront.rca + onoise_r.xfront.rcb + onoise_r.xfront.rsh
echo "noise $&onoise_spectrum $&front" >> couple.txt

* SOURCE IMPEDANCE
* The gates without the core, 1 A into one gate at a time and the source quiet. A record holds the
* complex voltage of gnp, gpp, gnn and gpn.
foreach gate gnp gpp gnn gpn
  alterparam load=0
  alterparam asrc=0
  alterparam bgnp=0
  alterparam bgpp=0
  alterparam bgnn=0
  alterparam bgpn=0
  alterparam b{$gate}=1
  reset
  ac lin 1 2.44e9 2.44e9
  let gnpr = real(v(gnp))
  let gnpi = imag(v(gnp))
  let gppr = real(v(gpp))
  let gppi = imag(v(gpp))
  let gnnr = real(v(gnn))
  let gnni = imag(v(gnn))
  let gpnr = real(v(gpn))
  let gpni = imag(v(gpn))
  echo "back.{$gate} $&gnpr $&gnpi $&gppr $&gppi $&gnnr $&gnni $&gpnr $&gpni" >> couple.txt
end
.endc
.end

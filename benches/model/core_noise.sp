Seiga model bench: output noise of the extracted core at code 8, its gates on the coupling network's source admittance
.include bias.inc
.include source.inc

* HELD PINS
Vdd vdd 0 {vdd}
Vop outp_i 0 dc {outp_i} ac 0
Von outn_i 0 {outn_i}
Vcn0 vcn0 0 {vcn0}
Vcn1 vcn1 0 {vcn1}
Vcn2 vcn2 0 {vcn2}
Vcn3 vcn3 0 {vcn3}
Vcp0 vcp0 0 {vcp0}
Vcp1 vcp1 0 {vcp1}
Vcp2 vcp2 0 {vcp2}
Vcp3 vcp3 0 {vcp3}

XCORE gnp gpp gnn gpn outp_i outn_i vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd 0 lnta_core

* GATE SOURCE
* What the gates see of the coupling network and the bench front, as R and C from each gate to a
* node held at its bias and between each pair of gates. The 1 F in each pair's branch keeps the
* two gates' bias apart and shorts at 2.44 GHz. Noiseless, since that noise is the gate bias noise
* parameter, and the front's is not the macro's.
Vrgnp rgnp 0 {gnp}
Vrgpp rgpp 0 {gpp}
Vrgnn rgnn 0 {gnn}
Vrgpn rgpn 0 {gpn}
Rgnp gnp rgnp {r_gnp} noisy=0
Cgnp gnp rgnp {c_gnp}
Rgpp gpp rgpp {r_gpp} noisy=0
Cgpp gpp rgpp {c_gpp}
Rgnn gnn rgnn {r_gnn} noisy=0
Cgnn gnn rgnn {c_gnn}
Rgpn gpn rgpn {r_gpn} noisy=0
Cgpn gpn rgpn {c_gpn}
Rgnp_gpp gnp bgnp_gpp {r_gnp_gpp} noisy=0
Cgnp_gpp gnp bgnp_gpp {c_gnp_gpp}
Cbgnp_gpp bgnp_gpp gpp 1
Rgnp_gnn gnp bgnp_gnn {r_gnp_gnn} noisy=0
Cgnp_gnn gnp bgnp_gnn {c_gnp_gnn}
Cbgnp_gnn bgnp_gnn gnn 1
Rgnp_gpn gnp bgnp_gpn {r_gnp_gpn} noisy=0
Cgnp_gpn gnp bgnp_gpn {c_gnp_gpn}
Cbgnp_gpn bgnp_gpn gpn 1
Rgpp_gnn gpp bgpp_gnn {r_gpp_gnn} noisy=0
Cgpp_gnn gpp bgpp_gnn {c_gpp_gnn}
Cbgpp_gnn bgpp_gnn gnn 1
Rgpp_gpn gpp bgpp_gpn {r_gpp_gpn} noisy=0
Cgpp_gpn gpp bgpp_gpn {c_gpp_gpn}
Cbgpp_gpn bgpp_gpn gpn 1
Rgnn_gpn gnn bgnn_gpn {r_gnn_gpn} noisy=0
Cgnn_gpn gnn bgnn_gpn {c_gnn_gpn}
Cbgnn_gpn bgnn_gpn gpn 1

* OUTPUT SENSE
* i_dm = (i_p - i_n)/2 of the current that the core drives out of its outputs, as a voltage
Hdp dp 0 Vop 0.5
Hdm dm dp Von -0.5

.control
set sqrnoise
op
noise v(dm) Vop lin 1 2.44e9 2.44e9 1
setplot noise1
echo "noise8 $&onoise_spectrum" > core_noise.txt
.endc
.end

.subckt rf_front port inp inn vss
* A noise match, so the pins see a low resistance with an inductive part near the macro's noise optimum.
* A shunt L that tuned out the pin capacitance would put a few hundred ohm on the pins and cost several dB of NF.
.param w0={6.283185307*2.44e9} q=10
.param lpri=2.8n       ; 43 ohm, so the balun leakage sets most of the pin reactance
.param ratio=2.6       ; secondary to primary turns
.param lhalf={ratio*ratio*lpri/4}
.param cser=4.7p       ; large, so its loss stays under 1.5 ohm
.param lshunt=15n      ; far above the 7 nH that would tune the pins, so its loss stays small

* BALUN
* The halves are one winding, so they couple with k = 1 and the whole winding couples to the primary with 0.85
Lpri port pri {lpri}
Rpri pri vss {w0*lpri/q}
Lsa sa vss {lhalf}
Rsa sa_out sa {w0*lhalf/q}
Lsb vss sb {lhalf}
Rsb sb sb_out {w0*lhalf/q}
Ksa Lpri Lsa 0.85
Ksb Lpri Lsb 0.85
Kab Lsa Lsb 1

* SERIES C
Cca sa_out ca {cser}
Rca ca inp {1/(w0*cser*q)}
Ccb sb_out cb {cser}
Rcb cb inn {1/(w0*cser*q)}

* SHUNT L
Lsh inp shunt {lshunt}
Rsh shunt inn {w0*lshunt/q}
.ends rf_front

* Input coupling, gate bias and output DC blocks

.subckt lnta_couple inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn pre vdd vss
* INPUT COUPLING
* About seventeen times the gate capacitance of a leg, for 0.95 of the input on the gates, which
* buys Gm margin at slow_cold for extraction without more current
XCNP gnp inp cap_cmim w=77u l=77u     ; 8.8 pF to the nCS gates
XCPP gpp inp cap_cmim w=108u l=108u   ; 17.4 pF to the pCS gates
XCNN gnn inn cap_cmim w=77u l=77u
XCPN gpn inn cap_cmim w=108u l=108u

* Bottom plates face the pins, so their substrate capacitance sits on the driven side

* GATE BIAS
* 50 kohm keeps the bias noise well under the shunt-L loss at the pins
XRNP vbn gnp vss rhigh w=0.5u l=18.4u b=0
XRPP vbp gpp vss rhigh w=0.5u l=18.4u b=0
XRNN vbn gnn vss rhigh w=0.5u l=18.4u b=0
XRPN vbp gpn vss rhigh w=0.5u l=18.4u b=0

* OUTPUT DC BLOCKS
XCOP outp_i outp cap_cmim w=80u l=80u   ; 9.6 pF, at least 8 pF for the current split
XCON outn_i outn cap_cmim w=80u l=80u

* GATE PRECHARGE
* vbn and vbp sit at the rails in power-down, and the gates behind 50 kohm would take several
* microseconds to follow them back. These switches stay closed through power-down and while pre is
* high after it, so the gates are charged by the bias lines themselves.
XMJN preb pre vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMJP preb pre vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* Wide, because at slow_cold and 1.08 V the bias levels leave each device little over its threshold.
* At half these widths the operating point at code 0 and slow_cold lost convergence in the ac bench.
XMSNP vbn pre gnp vss sg13_lv_nmos w=16u l=0.13u ng=4
XMSNN vbn pre gnn vss sg13_lv_nmos w=16u l=0.13u ng=4
XMSPP vbp preb gpp vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMSQP vbp pre gpp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMSPN vbp preb gpn vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMSQN vbp pre gpn vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends lnta_couple

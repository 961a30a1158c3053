* Input coupling, gate bias and output DC blocks

.subckt lnta_couple inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn pre vdd vss
* INPUT COUPLING
* Twenty to thirty times the gate capacitance of a leg, for 0.95 of the input on the gates, which
* buys Gm margin at slow_cold for extraction without more current. Each capacitor is repeated
* instances of one 30 by 30 um unit of 1.355 pF, the largest that the kit's cap_cmim generator
* draws: seven units give 9.5 pF to the nCS gates and thirteen 17.6 pF to the pCS gates. The top
* plate (first node) faces the gate and the bottom plate the pin, so the bottom plate's substrate
* capacitance sits on the driven side.
XCNP1 gnp inp cap_cmim w=30u l=30u
XCNP2 gnp inp cap_cmim w=30u l=30u
XCNP3 gnp inp cap_cmim w=30u l=30u
XCNP4 gnp inp cap_cmim w=30u l=30u
XCNP5 gnp inp cap_cmim w=30u l=30u
XCNP6 gnp inp cap_cmim w=30u l=30u
XCNP7 gnp inp cap_cmim w=30u l=30u
XCPP1 gpp inp cap_cmim w=30u l=30u
XCPP2 gpp inp cap_cmim w=30u l=30u
XCPP3 gpp inp cap_cmim w=30u l=30u
XCPP4 gpp inp cap_cmim w=30u l=30u
XCPP5 gpp inp cap_cmim w=30u l=30u
XCPP6 gpp inp cap_cmim w=30u l=30u
XCPP7 gpp inp cap_cmim w=30u l=30u
XCPP8 gpp inp cap_cmim w=30u l=30u
XCPP9 gpp inp cap_cmim w=30u l=30u
XCPP10 gpp inp cap_cmim w=30u l=30u
XCPP11 gpp inp cap_cmim w=30u l=30u
XCPP12 gpp inp cap_cmim w=30u l=30u
XCPP13 gpp inp cap_cmim w=30u l=30u
XCNN1 gnn inn cap_cmim w=30u l=30u
XCNN2 gnn inn cap_cmim w=30u l=30u
XCNN3 gnn inn cap_cmim w=30u l=30u
XCNN4 gnn inn cap_cmim w=30u l=30u
XCNN5 gnn inn cap_cmim w=30u l=30u
XCNN6 gnn inn cap_cmim w=30u l=30u
XCNN7 gnn inn cap_cmim w=30u l=30u
XCPN1 gpn inn cap_cmim w=30u l=30u
XCPN2 gpn inn cap_cmim w=30u l=30u
XCPN3 gpn inn cap_cmim w=30u l=30u
XCPN4 gpn inn cap_cmim w=30u l=30u
XCPN5 gpn inn cap_cmim w=30u l=30u
XCPN6 gpn inn cap_cmim w=30u l=30u
XCPN7 gpn inn cap_cmim w=30u l=30u
XCPN8 gpn inn cap_cmim w=30u l=30u
XCPN9 gpn inn cap_cmim w=30u l=30u
XCPN10 gpn inn cap_cmim w=30u l=30u
XCPN11 gpn inn cap_cmim w=30u l=30u
XCPN12 gpn inn cap_cmim w=30u l=30u
XCPN13 gpn inn cap_cmim w=30u l=30u

* GATE BIAS
* 50 kohm keeps the bias noise well under the shunt-L loss at the pins
XRNP vbn gnp vss rhigh w=0.5u l=18.4u b=0
XRPP vbp gpp vss rhigh w=0.5u l=18.4u b=0
XRNN vbn gnn vss rhigh w=0.5u l=18.4u b=0
XRPN vbp gpn vss rhigh w=0.5u l=18.4u b=0

* OUTPUT DC BLOCKS
* Seven units, 9.5 pF, at least 8 pF for the current split
XCOP1 outp_i outp cap_cmim w=30u l=30u
XCOP2 outp_i outp cap_cmim w=30u l=30u
XCOP3 outp_i outp cap_cmim w=30u l=30u
XCOP4 outp_i outp cap_cmim w=30u l=30u
XCOP5 outp_i outp cap_cmim w=30u l=30u
XCOP6 outp_i outp cap_cmim w=30u l=30u
XCOP7 outp_i outp cap_cmim w=30u l=30u
XCON1 outn_i outn cap_cmim w=30u l=30u
XCON2 outn_i outn cap_cmim w=30u l=30u
XCON3 outn_i outn cap_cmim w=30u l=30u
XCON4 outn_i outn cap_cmim w=30u l=30u
XCON5 outn_i outn cap_cmim w=30u l=30u
XCON6 outn_i outn cap_cmim w=30u l=30u
XCON7 outn_i outn cap_cmim w=30u l=30u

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

* Input coupling, gate bias and output DC blocks

.subckt lnta_couple inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn vss
* INPUT COUPLING
* About twelve times the gate capacitance of a leg, for 0.93 of the input on the gates
XCNP gnp inp cap_cmim w=64u l=64u     ; 6.1 pF to the nCS gates
XCPP gpp inp cap_cmim w=90u l=90u     ; 12.2 pF to the pCS gates
XCNN gnn inn cap_cmim w=64u l=64u
XCPN gpn inn cap_cmim w=90u l=90u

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
.ends lnta_couple

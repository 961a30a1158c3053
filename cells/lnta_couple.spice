* Input coupling, gate bias and output DC blocks

.subckt lnta_couple inp inn gnp gpp gnn gpn vbn vbp outp_i outn_i outp outn vss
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
.ends lnta_couple

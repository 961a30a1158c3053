* Test mux: nMOS replica stacks of each branch and a transmission gate a branch

.subckt test_replica vbn vcnk drain vss
XMC drain vcnk x vss sg13_lv_nmos w=4u l=0.13u ng=2            ; wide, so the long replica keeps its Vds
XMS x vbn vss vss sg13_lv_nmos w=5.2u l=2u ng=2          ; 10 um2 for a replica sigma near 2 %, near 20 uA so the gate drops little
.ends test_replica

.subckt test_gate sel rep atest vdd vss
XMI selb sel vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMJ selb sel vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMN rep sel atest vss sg13_lv_nmos w=4u l=0.13u ng=1
XMP rep selb atest vdd sg13_lv_pmos w=8u l=0.13u ng=1
.ends test_gate

.subckt test_mux vbn vcn0 vcn1 vcn2 vcn3 sel0 sel1 sel2 sel3 atest tmode tmode_b vdd vss
* REPLICAS
XR0  vbn vcn0 rep0 vss test_replica
XR1  vbn vcn1 rep1 vss test_replica
XR2A vbn vcn2 rep2 vss test_replica
XR2B vbn vcn2 rep2 vss test_replica
XR3A vbn vcn3 rep3 vss test_replica
XR3B vbn vcn3 rep3 vss test_replica
XR3C vbn vcn3 rep3 vss test_replica
XR3D vbn vcn3 rep3 vss test_replica

* MUX
XG0 sel0 rep0 atest vdd vss test_gate
XG1 sel1 rep1 atest vdd vss test_gate
XG2 sel2 rep2 atest vdd vss test_gate
XG3 sel3 rep3 atest vdd vss test_gate

* TEST MODE DETECT
* Any select high opens the CMFB output
XMN0 tmode_b sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN1 tmode_b sel1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 tmode_b sel2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMN3 tmode_b sel3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP0 s0 sel0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMP1 s1 sel1 s0 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMP2 s2 sel2 s1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMP3 tmode_b sel3 s2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMTN tmode tmode_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMTP tmode tmode_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends test_mux

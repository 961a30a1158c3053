* Branch selectors: cascode gates to bias when enabled, to the rails when not

.subckt gain_branch en vcn vcp vcnk vcpk vdd vss
XMIN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMIP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* VCN SELECTOR
XMNN vcn en vcnk vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNP vcn enb vcnk vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNO vcnk enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCN vcnk vss cap_cmim w=36u l=36u                       ; 2 pF, RF ground for the nCG gates

* VCP SELECTOR
XMPN vcp en vcpk vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPP vcp enb vcpk vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPO vcpk en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XCP vcpk vdd cap_cmim w=36u l=36u
.ends gain_branch

.subckt gain_switches en0 en1 en2 en3 vcn vcp vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd vss
XB0 en0 vcn vcp vcn0 vcp0 vdd vss gain_branch
XB1 en1 vcn vcp vcn1 vcp1 vdd vss gain_branch
XB2 en2 vcn vcp vcn2 vcp2 vdd vss gain_branch
XB3 en3 vcn vcp vcn3 vcp3 vdd vss gain_branch

* WIRE LOADS
XCW0 vcn vss cparasitic c=100f
XCW1 vcp vss cparasitic c=100f
.ends gain_switches

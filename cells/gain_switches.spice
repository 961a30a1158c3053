* Branch selectors: cascode gates to bias when enabled, to the rails when not

.subckt gain_branch en vcn vcp vcnk vcpk vdd vss
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SWITCH ENABLES
* Selectors and plate switches turn on over a few ns and off at once. The clamps do the opposite.
* They let go at once and close slowly, only after the switches are open, so neither edge draws a
* line's charge from the supply in a spike, and both lines of a branch park together.
XMSN ensb en vss vss sg13_lv_nmos w=0.3u l=3.3u ng=1     ; slow fall
XMSP ensb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMTN ens enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMTP ens enb vdd vdd sg13_lv_pmos w=1u l=3.3u ng=1       ; slow rise

* CLAMP ENABLES
* park = NOR(en, ens)
XMQP1 pq en vdd vdd sg13_lv_pmos w=0.5u l=3.3u ng=1      ; slow rise of park
XMQP2 park ens pq vdd sg13_lv_pmos w=0.5u l=3.3u ng=1
XMQN1 park en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMQN2 park ens vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRN parkb park vss vss sg13_lv_nmos w=0.3u l=3.3u ng=1  ; slow fall of parkb
XMRP parkb park vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMUN park2 parkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMUP park2 parkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* VCN SELECTOR
XMNN vcn ens vcnk vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNP vcn ensb vcnk vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMNO vcnk park2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* VCN DECAP
* The far plate is switched to vdd while the branch is on and kept at vcp while it is off. vcp sits
* about 20 mV from vdd - vcn, so the decap holds nearly the same charge either way. An enable then
* lifts the line from vdd through the plate switch instead of dumping it onto the shared vcn.
* Two units of 25.5 by 25.5 um, 1.96 pF in all, RF ground for the nCG gates
XCN1 vcnk tn cap_cmim w=25.5u l=25.5u
XCN2 vcnk tn cap_cmim w=25.5u l=25.5u
XMNT tn ensb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=30  ; 15 ohm at typ, under half the decap's 33 ohm
XMNK tn park2 vcp vss sg13_lv_nmos w=0.3u l=2u ng=1      ; weak keeper

* VCP SELECTOR
XMPN vcp ens vcpk vss sg13_lv_nmos w=2u l=0.13u ng=1
XMPP vcp ensb vcpk vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPO vcpk parkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* VCP DECAP
XCP1 vcpk tp cap_cmim w=25.5u l=25.5u
XCP2 vcpk tp cap_cmim w=25.5u l=25.5u
XMPT tp ens vss vss sg13_lv_nmos w=60u l=0.13u ng=15   ; mirror of XMNT, far plate to vss
XMPK tp parkb vcn vdd sg13_lv_pmos w=0.6u l=2u ng=1
.ends gain_branch

.subckt gain_switches en0 en1 en2 en3 vcn vcp vcn0 vcn1 vcn2 vcn3 vcp0 vcp1 vcp2 vcp3 vdd vss
XB0 en0 vcn vcp vcn0 vcp0 vdd vss gain_branch
XB1 en1 vcn vcp vcn1 vcp1 vdd vss gain_branch
XB2 en2 vcn vcp vcn2 vcp2 vdd vss gain_branch
XB3 en3 vcn vcp vcn3 vcp3 vdd vss gain_branch
.ends gain_switches

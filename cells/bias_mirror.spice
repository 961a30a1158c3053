* Single-Iref bias: vbn, vcn, vcp, vbt and the vbp replica current

.subckt bias_mirror iref vbn vcn vcp vbt vbp vdd vss
* IREF DIODE
* Low-voltage cascode diode at the unit's density, so each nCS sees the same Vds as its reference
XMA1 iref vcn na vss sg13_lv_nmos w=1.6u l=0.13u ng=1    ; one nCG finger
XMA0 na iref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1    ; one nCS finger, a tenth of a unit
XRVBN iref vbn vss rppd w=0.5u l=20u b=0                ; 10 kohm with 1 pF keeps pin noise off the gates
XCVBN vbn vss cap_cmim w=26u l=26u

* PMOS MIRROR
* Plain nCS, so the loop starts with vcn still at zero
XMB0 vpm iref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XMBP vpm vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMCP vcn vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMFP vbt vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* VCN
* vcn = I R + Vgs of an nCG finger, so each nCS keeps I R of Vds
XMC1 vcn vcn nc vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XRCN nc vss vss rppd w=0.5u l=40u b=0                   ; 21 kohm, 0.21 V at 10 uA
XCVCN vcn vss cap_cmim w=20u l=20u

* VCP
XRCP vdd pc vss rppd w=0.5u l=48u b=0                   ; 25 kohm, more than vcn since the pCS has the larger Vdsat
XMD1 vcp vcp pc vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    ; one pCG finger
XMD2 vcp vcn nd vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMD0 nd iref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XCVCP vcp vdd cap_cmim w=20u l=20u

* OTA TAIL BIAS
XMF0 vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=1        ; long, so the tail tracks over supply

* VBP REPLICA CURRENT
* One unit's current share, sunk from the replica diode in the CMFB block
XME1 vbp vcn ne vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XME0 ne iref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
.ends bias_mirror

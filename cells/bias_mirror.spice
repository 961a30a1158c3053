* Single-Iref bias: vbn, vcn, vcp, vbt and the vbp replica current

.subckt bias_mirror iref vbn vcn vcp vbt vbp vdd vss
* IREF INPUT
XMI iref iref vss vss sg13_lv_nmos w=4u l=2u ng=2          ; long, 8 um2, so the first mirror adds under 1 %
XMB vpm iref vss vss sg13_lv_nmos w=4u l=2u ng=2

* PMOS MIRROR
XMP0 vpm vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=4
XMP1 vbnd vpm vdd vdd sg13_lv_pmos w=15u l=1u ng=15        ; 37.5 uA, trimmed in simulation for 110 uA a unit
XMP2 vcn vpm vdd vdd sg13_lv_pmos w=16u l=1u ng=16        ; 40 uA, see VCN
XMP3 vbt vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=4
XMP4 vcm vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=4

* VBN DIODE
* Low-voltage cascode at the unit's density, four fingers against eleven, so each nCS sees the Vds of its reference
XMA1 vbnd vcm na vss sg13_lv_nmos w=6.4u l=0.13u ng=4      ; four nCG fingers
XMA0 na vbnd vss vss sg13_lv_nmos w=12.8u l=0.13u ng=4     ; four nCS fingers, 1.7 um2
XRVBN vbnd vbn vss rppd w=0.5u l=20u b=0                   ; 10 kohm with 1 pF keeps mirror noise off the gates
XCVBN vbn vss cap_cmim w=26u l=26u

* VCN
* vcn = I R + Vgs of nCG fingers at their density, so each nCS keeps I R of Vds. Four fingers at
* 40 uA rather than one at 10 uA settle the lines faster after an enable and match vcn + vcp - vdd
* more closely, which the parked decaps in gain_switches rely on.
XMC1 vcn vcn nc vss sg13_lv_nmos w=6.4u l=0.13u ng=4
XRCN nc vss vss rppd w=2u l=46u b=0                        ; 6 kohm, 0.24 V at 40 uA
XCVCN vcn vss cap_cmim w=20u l=20u

* VCM
* The mirror's own cascode, kept off vcn, which the branch enables disturb
XMC2 vcm vcm nm vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XRCM nm vss vss rppd w=0.5u l=46u b=0
XCVCM vcm vss cap_cmim w=20u l=20u

* VCP
XRCP vdd pc vss rppd w=2u l=47.2u b=0                      ; 6.2 kohm, more than vcn since the pCS has the larger Vdsat
XMD1 vcp vcp pc vdd sg13_lv_pmos w=12.8u l=0.13u ng=4      ; four pCG fingers
XMD2 vcp vcm nd vss sg13_lv_nmos w=6.4u l=0.13u ng=4
XMD0 nd vbn vss vss sg13_lv_nmos w=12.8u l=0.13u ng=4      ; 40 uA, four nCS fingers
XCVCP vcp vdd cap_cmim w=20u l=20u

* OTA TAIL BIAS
XMF0 vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=1           ; long, so the tail tracks over supply

* VBP REPLICA CURRENT
* One unit finger's share, sunk from the replica diode in the CMFB block
XME1 vbp vcm ne vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XME0 ne vbn vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1
.ends bias_mirror

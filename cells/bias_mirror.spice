* Single-Iref bias: vbn, vcn, vcp, vbt and the vbp replica current

* One finger pair of the vbn diode. Each pair is its own instance with its own mid node, so every
* finger draws its own dl and extraction can't merge the pairs back into one device.
.subckt bias_finger vbnd vcm vss
XMA1 vbnd vcm na vss sg13_lv_nmos w=1.6u l=0.13u ng=1     ; nCG finger
XMA0 na vbnd vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1     ; nCS finger
.ends bias_finger

.subckt bias_mirror iref vbn vcn vcp vbt vbp vdd vss
* IREF INPUT
XMI iref iref vss vss sg13_lv_nmos w=8u l=8u ng=4          ; 8 um long for a low gm/Id, 0.35 % of supply current
XMB vpm iref vss vss sg13_lv_nmos w=8.24u l=8u ng=4        ; 3 % wider than XMI, 10.6 uA, which the legs are sized for

* PMOS MIRROR
* One 1 um by 2 um finger throughout
XMP0 vpm vpm vdd vdd sg13_lv_pmos w=8u l=2u ng=8           ; 2 um long, 0.4 % of supply current
XMP1 vbnd vpm vdd vdd sg13_lv_pmos w=98u l=2u ng=98        ; 130 uA, trimmed in simulation for 112.8 uA a unit
XMP2 vcn vpm vdd vdd sg13_lv_pmos w=32u l=2u ng=32         ; 42 uA, see VCN
XMP3 vbt vpm vdd vdd sg13_lv_pmos w=6u l=2u ng=6
XMP4 vcm vpm vdd vdd sg13_lv_pmos w=8u l=2u ng=8

* VBN DIODE
* Low-voltage cascode at the unit's density, so each nCS sees the Vds of its reference. Thirteen
* pairs (5.4 um2 of nCS) bring the sigma of the supply current at code 8 to about 3 %.
XA1 vbnd vcm vss bias_finger
XA2 vbnd vcm vss bias_finger
XA3 vbnd vcm vss bias_finger
XA4 vbnd vcm vss bias_finger
XA5 vbnd vcm vss bias_finger
XA6 vbnd vcm vss bias_finger
XA7 vbnd vcm vss bias_finger
XA8 vbnd vcm vss bias_finger
XA9 vbnd vcm vss bias_finger
XA10 vbnd vcm vss bias_finger
XA11 vbnd vcm vss bias_finger
XA12 vbnd vcm vss bias_finger
XA13 vbnd vcm vss bias_finger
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
XMF0 vbt vbt vss vss sg13_lv_nmos w=1.6u l=1u ng=1         ; one tail finger at 8 uA, long, so the tail tracks over supply

* VBP REPLICA CURRENT
* One unit finger's share, sunk from the replica diode in the CMFB block
XME1 vbp vcm ne vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XME0 ne vbn vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1
.ends bias_mirror

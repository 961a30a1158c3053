* Single-Iref bias: vbn, vcn, vcp, vbt and the vbp replica current

* One finger pair of the vbn diode. Each pair is its own instance with its own mid node, so every
* finger draws its own dl and extraction can't merge the pairs back into one device.
.subckt bias_finger vbnd vcm vss
XMA1 vbnd vcm na vss sg13_lv_nmos w=1.6u l=0.13u ng=1     ; nCG finger
XMA0 na vbnd vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1     ; nCS finger
.ends bias_finger

.subckt bias_mirror iref vbn vcn vcp vbt vbp pd pre vdd vss
* IREF INPUT
XMI iref iref vss vss sg13_lv_nmos w=8u l=8u ng=4          ; 8 um long for a low gm/Id, 0.36 % sigma of the supply current
XMB vpm iref vss vss sg13_lv_nmos w=8.24u l=8u ng=4        ; 3 % wider than XMI, 10.6 uA, which the legs are sized for

* PMOS MIRROR
* One 1 um by 2 um finger throughout
XMP0 vpm vpm vdd vdd sg13_lv_pmos w=8u l=2u ng=8           ; 2 um long, 0.43 % sigma of the supply current
XMP1 vbnd vpm vdd vdd sg13_lv_pmos w=98u l=2u ng=98        ; 130 uA, trimmed in simulation for 112.8 uA a unit
XMP2 vcn vpm vdd vdd sg13_lv_pmos w=16u l=2u ng=16         ; 21 uA, see VCN
XMP3 vbt vpm vdd vdd sg13_lv_pmos w=6u l=2u ng=6

* VBN DIODE
* Low-voltage cascode at the unit's density, so each nCS sees the Vds of its reference. Thirteen
* pairs (5.4 um2 of nCS) bring the sigma of the supply current at code 8 to about 2.3 %.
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
* Each common source's Vds is the drop across XRCN or XRCP, below the replica Vgs of vcn or vcp.
* Both carry a leg's PTAT current, which follows Vdsat, and the divider current through XRCD. That
* current is vdd over rppd, so its share of the drop is a resistor ratio of vdd and follows neither
* the resistor corner nor Iref. A PTAT drop alone moved 2.25 times between ss with bcs at -40 C and
* ff with wcs at 105 C, more than the pMOS half can take at 1.08 V.
XMC1 vcn vcn nc vss sg13_lv_nmos w=3.2u l=0.13u ng=2       ; two nCG fingers at the unit's density
XRCN nc vss vss rppd w=2u l=44.1u b=0                      ; 5.7 kohm, 4.0 kohm seen by the leg current
XCVCN vcn vss cap_cmim w=20u l=20u

* MARGIN DIVIDER
* XRCP and XRCN are equal and carry equal currents, so vcp stays about 20 mV from vdd - vcn, which
* the parked decaps in gain_switches rely on.
XRCD pc ns vss rppd w=2u l=202.7u b=0                     ; 4.6 times XRCP, so 0.152 of vdd, 26 uA at typ
XMCS ns pdb nc vss sg13_lv_nmos w=16u l=0.13u ng=4         ; divider cut, 1.6 to 2.3 mV, so each Vds 0.3 mV low

* VCP
XRCP vdd pc vss rppd w=2u l=44.1u b=0
XMD1 vcp vcp pc vdd sg13_lv_pmos w=6.4u l=0.13u ng=2       ; two pCG fingers
XMD2 vcp vcm nd vss sg13_lv_nmos w=3.2u l=0.13u ng=2
XMD0 nd vbn vss vss sg13_lv_nmos w=6.4u l=0.13u ng=2       ; 20 uA, two nCS fingers
XCVCP vcp vdd cap_cmim w=20u l=20u

* VCM
* The mirror's cascode follows vcn through 70 ns of RC, so the vbn diode and the sinks keep the nCS
* Vds while branch enables reach them filtered.
XRCM vcn vcs vss rhigh w=0.5u l=37u b=0                    ; 120 kohm, no DC current
XMCM vcs pd vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1         ; open in power-down, see POWER-DOWN
XCVCM vcm vss cap_cmim w=20u l=20u

* OTA TAIL BIAS
XMF0 vbt vbt vss vss sg13_lv_nmos w=1.6u l=1u ng=1         ; one tail finger at 8 uA, long, so the tail tracks over supply

* VBP REPLICA CURRENT
* One unit finger's share, sunk from the replica diode in the CMFB block
XME1 vbp vcm ne vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XME0 ne vbn vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1

* POWER-DOWN
* The Iref pin and every leg are pulled to the rail that turns them off, so nothing but leakage flows.
* vcm is held at vdd instead, cut from XRCM, so the cascodes of the vbn diode and the vcp leg conduct
* as soon as the mirror returns. Left to follow vcn up from vss, they let vbnd overshoot to about
* 0.8 V at wake-up.
XMDN pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMDP pdb pd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMZI iref pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMZM vpm pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMZN vbnd pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMZC vcn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMZG vcm pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMZP vcp pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMZT vbt pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* PRECHARGE SINKS
* Eight vbp sink fingers more while pre is high, against the precharge replicas in cmfb_ota
XMWB preb pre vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMWC preb pre vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMWP vcm preb vcmw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMWN vcmw preb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMWV vbnd pre vbn vss sg13_lv_nmos w=4u l=0.13u ng=1         ; around XRVBN, so the gates charge from the diode itself
XMWU vbnd preb vbn vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMEA1 vbp vcmw nea vss sg13_lv_nmos w=12.8u l=0.13u ng=8
XMEA0 nea vbn vss vss sg13_lv_nmos w=25.6u l=0.13u ng=8
.ends bias_mirror

* Single-Iref bias: vbn, vcn, vcp, vbt and the vbp replica current

.subckt bias_mirror iref vbn vcn vcp vbt vbp vdd vss
* IREF INPUT
XMI iref iref vss vss sg13_lv_nmos w=4u l=2u ng=2          ; long, 8 um2, so the first mirror adds under 1 %
XMB vpm iref vss vss sg13_lv_nmos w=4u l=2u ng=2

* PMOS MIRROR
XMP0 vpm vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=4
XMP1 vbnd vpm vdd vdd sg13_lv_pmos w=15u l=1u ng=15        ; 37.5 uA, trimmed in simulation for 110 uA a unit
XMP2 vcn vpm vdd vdd sg13_lv_pmos w=8u l=1u ng=8          ; 20 uA, see VCN
XMP3 vbt vpm vdd vdd sg13_lv_pmos w=4u l=1u ng=4

* VBN DIODE
* Low-voltage cascode at the unit's density, four fingers against eleven, so each nCS sees the Vds of its reference
XMA1 vbnd vcm na vss sg13_lv_nmos w=6.4u l=0.13u ng=4      ; four nCG fingers
XMA0 na vbnd vss vss sg13_lv_nmos w=12.8u l=0.13u ng=4     ; four nCS fingers, 1.7 um2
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
XRCD pc nc vss rppd w=2u l=202.7u b=0                     ; 4.6 times XRCP, so 0.152 of vdd, 26 uA at typ

* VCP
XRCP vdd pc vss rppd w=2u l=44.1u b=0
XMD1 vcp vcp pc vdd sg13_lv_pmos w=6.4u l=0.13u ng=2       ; two pCG fingers
XMD2 vcp vcm nd vss sg13_lv_nmos w=3.2u l=0.13u ng=2
XMD0 nd vbn vss vss sg13_lv_nmos w=6.4u l=0.13u ng=2       ; 20 uA, two nCS fingers
XCVCP vcp vdd cap_cmim w=20u l=20u

* VCM
* The mirror's cascode follows vcn through 70 ns of RC, so the vbn diode and the sinks keep the nCS
* Vds while branch enables reach them filtered.
XRCM vcn vcm vss rhigh w=0.5u l=37u b=0                    ; 120 kohm, no DC current
XCVCM vcm vss cap_cmim w=20u l=20u

* OTA TAIL BIAS
XMF0 vbt vbt vss vss sg13_lv_nmos w=2u l=1u ng=1           ; long, so the tail tracks over supply

* VBP REPLICA CURRENT
* One unit finger's share, sunk from the replica diode in the CMFB block
XME1 vbp vcm ne vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XME0 ne vbn vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1
.ends bias_mirror

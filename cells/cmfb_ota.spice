* Common-mode loop: sense, level shift, OTA and the vbp replica diode

.subckt cmfb_ota outp_i outn_i vbp vcp vbt tmode tmode_b vdd vss
* SENSE
* Also the only differential DC path of the DC-blocked outputs
XRSP outp_i vsense vss rppd w=1u l=15u b=0       ; 4 kohm
XRSN outn_i vsense vss rppd w=1u l=15u b=0

* LEVEL SHIFT AND REFERENCE
* Both inputs at 3/4 VDD keep the nMOS pair and its tail in saturation at 1.08 V, -40 C
XRS1 vsense vinp vss rppd w=0.5u l=75u b=0       ; 40 kohm each, matched to the reference string
XRS2 vinp vdd vss rppd w=0.5u l=75u b=0
XRR1 vss r1 vss rppd w=0.5u l=75u b=0
XRR2 r1 r2 vss rppd w=0.5u l=75u b=0
XRR3 r2 vref vss rppd w=0.5u l=75u b=0
XRR4 vref vdd vss rppd w=0.5u l=75u b=0
XCREF vref vss cap_cmim w=20u l=20u

* OTA
XMT  tail vbt vss vss sg13_lv_nmos w=8u l=1u ng=4      ; four times the vbt diode, 40 uA
XM1  m1 vinp tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XM2  ota vref tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XM3  m1 m1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XM4  ota m1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* TEST HOLD
* Open in test mode, so the replica diode alone sets every pCS current and a dead pMOS stack shows in the supply
XMHN ota tmode_b vbp vss sg13_lv_nmos w=2u l=0.13u ng=1
XMHP ota tmode vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1

* VBP REPLICA DIODE
* One pCS finger under one pCG finger, low-voltage cascode like the unit
XMR0 xr vbp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMR1 vbp vcp xr vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XCC vbp vdd cap_cmim w=30u l=30u                       ; 1.35 pF
.ends cmfb_ota

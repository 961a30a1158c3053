* Common-mode loop: sense, level shift, lag-compensated OTA and the vbp replica diode

.subckt cmfb_ota outp_i outn_i vbp vcp vbt tmode tmode_b vdd vss
* SENSE
* Also the only differential DC path of the DC-blocked outputs
XRSP outp_i vsense vss rppd w=1u l=15u b=0       ; 4 kohm
XRSN outn_i vsense vss rppd w=1u l=15u b=0

* COMMON-MODE LOAD
* Equal halves to both rails, so no current flows into the outputs at VDD/2
XRLN vss vsense vss rppd w=0.5u l=39u b=0        ; 20 kohm, puts the code 1 output pole near 1 MHz
XRLP vsense vdd vss rppd w=0.5u l=39u b=0

* LEVEL SHIFT
XRA vsense vinp vss rhigh w=0.5u l=84u b=3       ; 1 Mohm, 0.2 uA into the outputs
XRB1 vinp rb vss rhigh w=0.5u l=84u b=3          ; two of XRA, vinp = (2 vsense + VDD) / 3
XRB2 rb vdd vss rhigh w=0.5u l=84u b=3

* LAG
* The cap returns to vref, which vinp equals at balance, so it starts and settles near 0 V
XRZ vinp nz vss rhigh w=0.5u l=32u b=0           ; 95 kohm, an eighth of the DC gain above 150 kHz
XCZ nz vref cap_cmim w=82u l=82u                 ; 10 pF

* REFERENCE
XRR1 vss r1 vss rppd w=0.5u l=50u b=0            ; 26 kohm, vref = 2/3 VDD
XRR2 r1 vref vss rppd w=0.5u l=50u b=0
XRR3 vref vdd vss rppd w=0.5u l=50u b=0
XCREF vref vss cap_cmim w=20u l=20u

* OTA
* Inputs at 2/3 VDD keep the tail and the pair saturated at 1.08 V from -40 C to 105 C
XMT  tail vbt vss vss sg13_lv_nmos w=3.2u l=1u ng=2    ; vbt diode density, 16 uA
XM1  m1 vinp tail vss sg13_lv_nmos w=8u l=1u ng=4      ; weak inversion, gm 120 to 180 uS
XM2  ota vref tail vss sg13_lv_nmos w=8u l=1u ng=4
XM3  m1 m1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
XM4  ota m1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* TEST HOLD
* Open in test mode, so the replica diode alone sets every pCS current and a dead pMOS stack shows in the supply
XMHN ota tmode_b vbp vss sg13_lv_nmos w=2u l=0.13u ng=1
XMHP ota tmode vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1

* VBP REPLICA DIODE
* One pCS finger under one pCG finger, low-voltage cascode like the unit
XMR0 xr vbp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XMR1 vbp vcp xr vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
.ends cmfb_ota

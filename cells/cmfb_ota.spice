* Common-mode loop: sense, level shift, lag-compensated OTA and the vbp replica diode

.subckt cmfb_ota outp_i outn_i vbp vcp vbt tmode tmode_b en0 en1 en2 en3 pd pre vdd vss
* SENSE
* Also the only differential DC path of the DC-blocked outputs
XRSP outp_i vsense vss rppd w=1u l=15u b=0       ; 4 kohm
XRSN outn_i vsense vss rppd w=1u l=15u b=0

* COMMON-MODE LOAD
* Equal halves to both rails, so no current flows into the outputs at VDD/2
XRLN nl vsense vss rppd w=0.5u l=58u b=0        ; 30 kohm, 20 uA rail to rail
XRLP vsense vdd vss rppd w=0.5u l=58u b=0

* LEVEL SHIFT
XRA vsense vshift vss rhigh w=0.5u l=84u b=3     ; 1 Mohm, 0.2 uA into the outputs
XRB1 vshift rb vss rhigh w=0.5u l=84u b=3        ; two of XRA, vshift = (2 vsense + VDD) / 3
XRB2 rb vdd vss rhigh w=0.5u l=84u b=3

* LAG
* The cap returns to vref, which vinp equals at balance, so it starts and settles near 0 V
XRZ vinp nz vss rhigh w=0.5u l=39.4u b=0         ; 117 kohm, with vref's 178 kohm an eighth of the DC gain above 170 kHz
XCZ nz vref cap_cmim w=74u l=74u                 ; 8.1 pF

* REFERENCE
XRR1 nr r1 vss rhigh w=0.5u l=90u b=0           ; 267 kohm, vref = 2/3 VDD at 1.5 uA
XRR2 r1 vref vss rhigh w=0.5u l=90u b=0
XRR3 vref vdd vss rhigh w=0.5u l=90u b=0
XCREF vref vss cap_cmim w=20u l=20u

* TRIM HOLD
* With every branch off the loop has no gain, so the level shift is let go and vinp floats on the
* lag capacitor, which keeps the trimmed balance point. Release then starts from the code-8 vbp and
* lag charge. The hold also lasts through the gate precharge after power-down, so the common-mode
* swing of the wake-up never reaches the lag capacitor.
* idle = NOR(en0, en1, en2, en3)
XMQP0 q1 en0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQP1 q2 en1 q1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQP2 q3 en2 q2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQP3 idle en3 q3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQN0 idle en0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMQN1 idle en1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMQN2 idle en2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMQN3 idle en3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* track = NOR(idle, pre), hold = not track
XMUP0 q4 idle vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMUP1 track pre q4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMUN0 track idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMUN1 track pre vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTN hold track vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMTP hold track vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* SWITCH
* The lag capacitor is the hold capacitor, so the switch needs no dummies
XMSN vshift track vinp vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; in series with the level shift's 0.67 Mohm
XMSP vshift hold vinp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* HOLD LEAK
* Gate leakage alone would take a floating vinp hundreds of mV off over a long code 0. This path
* returns the lag capacitor to the level shift instead, with a hold time constant near 80 us, so a
* long code 0 ends where an open loop did before the hold. It ends on the capacitor side of XRZ,
* where its own capacitance costs the least phase.
XRK1 vshift k1 vss rhigh w=0.5u l=84u b=9        ; 2.3 Mohm each
XRK2 k1 k2 vss rhigh w=0.5u l=84u b=9
XRK3 k2 k3 vss rhigh w=0.5u l=84u b=9
XRK4 k3 nz vss rhigh w=0.5u l=84u b=9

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

* POWER-DOWN
* The load and the reference are cut at vss, so the outputs, the level shift, vref and both ends of
* the lag capacitor all rise to vdd and the capacitor keeps its balance charge of about 0 V.
XMDN pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMDP pdb pd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMLC nl pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2      ; 20 uA, lifts vsense at code 0 by about 1 mV
XMRC nr pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1      ; vref 0.15 mV low
XMZB vbp pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* PRECHARGE TIMER
* pre is high through power-down and for 1.0 to 2.0 us after pd falls (1.3 us at typ). It closes the
* gate precharge switches in lnta_couple, adds the precharge replicas and sinks, and keeps the trim
* hold. The timer node is filled as pd rises and drains to a local copy of pd, so out of power-down
* it sits at vss on a driven path. Charged from vdd through the resistor instead, it only settled
* as gmin stepping ended, and the operating point at code 0 failed to converge at slow_cold.
XMEN pdl pdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMEP pdl pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XRT td pdl vss rhigh w=0.5u l=84u b=5      ; 1.4 Mohm
XCT td vss cap_cmim w=26u l=26u            ; 1 pF
XMTR td pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1     ; fills the timer as pd rises
* Four inverters give pre a sharp fall, so the replicas and sinks let go together
XMIN tq td vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIP tq td vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMKN tr tq vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKP tr tq vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMON ts tr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMOP ts tr vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMLN pre ts vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLP pre ts vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PRECHARGE REPLICAS
* Eight replica fingers more while pre is high, against eight sink fingers more in bias_mirror, so
* vbp pulls the pCS gates and their coupling capacitors down from vdd nine times faster at the same
* current density and level. One wide pair, because eight separate pairs left the operating point
* without convergence at slow_cold.
XMWN vcp pre vcpw vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMWP vcpw pre vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMRA0 xra vbp vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=8
XMRA1 vbp vcpw xra vdd sg13_lv_pmos w=25.6u l=0.13u ng=8
.ends cmfb_ota

* One complementary cascode unit: pCS, pCG, shared output, nCG, nCS

.subckt lnta_unit gn gp cn cp out vdd vss
* PMOS HALF
XMPCS xp gp vdd vdd sg13_lv_pmos w=52.8u l=0.13u ng=11  ; 110 uA at gm/Id near 16, 4.8 um fingers as the vbp replica
XMPCG out cp xp vdd sg13_lv_pmos w=35.2u l=0.13u ng=11  ; wide for its Vdsat at fast, hot and 1.08 V, and against the short pCS output resistance

* NMOS HALF
XMNCG out cn xn vss sg13_lv_nmos w=17.6u l=0.13u ng=11  ; gm/Id near 14, 1.6 um fingers as the bias replica
XMNCS xn gn vss vss sg13_lv_nmos w=35.2u l=0.13u ng=11  ; gm/Id near 18, 4.6 um2 against unit mismatch
.ends lnta_unit

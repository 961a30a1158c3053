# Common-mode feedback

The CMFB loop holds the common mode of the core outputs (outp_i, outn_i) at VDD/2. A diode-connected replica of one pCS finger, with one pCG finger as its low-voltage cascode, carries the tenth of a unit current that bias_mirror sinks from vbp. This sets vbp close to its final value at every corner. A five-transistor OTA compares the sensed output common mode with a reference and adds or removes current at vbp to trim the rest. vbp reaches the pCS gates through the 50 kohm gate-bias resistors in lnta_couple.

All figures in this note are from schematic simulations with `signoff sim signoff/seiga.toml BENCH --corner CORNER --samples 0`. The bench and corner are named with each figure.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| outp_i, outn_i | in | Core outputs, sensed through 4 kohm each |
| vbp | out | pCS gate bias, driven by the replica diode and the OTA |
| vcp | in | pCG bias for the replica's cascode finger |
| vbt | in | OTA tail bias from the bias_mirror diode |
| tmode, tmode_b | in | Production test mode, opens the OTA output |
| vdd, vss | supply | Supply and ground |

## Signal path

- The sense resistors (4 kohm rppd) tie both outputs to vsense. They are also the only differential DC path of the DC-blocked outputs.
- Two 20 kohm rppd resistors tie vsense to vdd and to vss. At VDD/2 no current flows from them into the outputs, and they give the output node a 10 kohm common-mode load at vsense.
- A 1 Mohm and 2 Mohm rhigh divider from vsense to vdd gives vinp = (2 vsense + VDD)/3. Its 0.2 uA into the outputs is negligible.
- The OTA compares vinp with vref = 2/3 VDD from a 3 x 26 kohm rppd string. Its tail runs at 16 uA (1.6 times the vbt diode) and its pair is in weak inversion.
- A lag network (95 kohm rhigh and 10 pF MIM) from vinp to vref lowers the mid-band loop gain to an eighth of its DC value. The capacitor returns to vref because vinp equals vref at balance, so it starts and settles near 0 V and needs no charging at power-up.
- A transmission gate connects the OTA output to vbp. In production test mode (tmode high) it opens, so the replica alone sets every pCS current and a dead pMOS stack shows in the supply current.

The comparison level moved from 3/4 VDD to 2/3 VDD. With the 16 uA tail, 2/3 VDD leaves the tail and the pair saturated at 1.08 V from -40 C to 105 C. The cmfb bench reports the tail at 308 mV of Vds against a Vdsat of 137 mV at slow_cold, and 356 mV against 239 mV at slow_hot.

## Why the first cut sat high at slow_hot

The first cut put the OTA input pair in triode at slow_hot. With the inputs at 3/4 VDD the tail node sat at 0.32 V, while the 27 uA pMOS diode load needed 0.68 V, so M1 had 86 mV of Vds against a Vdsat of 244 mV. The OTA lost most of its gain, and it also had to trim the 5 uA or so that the old level-shift divider pushed into the outputs. The output common mode sat 115 mV above VDD/2. These figures are from the first cut with an early version of the cmfb bench at slow_hot, schematic, with the other cells as they stood then.

The same first cut had 9 degrees of phase margin at code 8 and 7 degrees at code 1 at fast_cold (early cmfb bench, schematic). Its DC loop gain of 38 dB at code 1 (same run) was far too high for the gate and output poles, which both sat in the few hundred kHz at that code.

## Loop poles

The loop runs from vbp through the gate-bias resistors to the pCS gates, through the pCS transconductance into the output node, through the sense network and the level shift to the OTA, and back to vbp as current. The cmfb bench computes each node's resistance and capacitance from the operating point and prints them. The table lists codes 1 and 8 at fast_cold and slow_hot. Wire loads are left out.

| Node | Quantity | fast_cold, code 1 | fast_cold, code 8 | slow_hot, code 1 | slow_hot, code 8 |
| --- | --- | --- | --- | --- | --- |
| pCS gates | R (XRPP) | 52.4 kohm | 52.4 kohm | 62.3 kohm | 62.3 kohm |
| | C (XCPP and eight pCS) | 7.76 pF | 7.71 pF | 9.31 pF | 9.27 pF |
| | pole | 323 kHz | 324 kHz | 230 kHz | 231 kHz |
| Output, per side | R | 15.8 kohm | 5.59 kohm | 16.1 kohm | 4.27 kohm |
| | C (XCOP and drains) | 8.84 pF | 8.86 pF | 10.8 pF | 10.8 pF |
| | pole | 1.14 MHz | 3.22 MHz | 0.92 MHz | 3.45 MHz |
| vbp | R (replica 1/gm) | 5.61 kohm | 5.61 kohm | 6.02 kohm | 6.02 kohm |
| | pole | 1.74 GHz | 1.74 GHz | 1.62 GHz | 1.62 GHz |
| OTA mirror | pole | 124 MHz | 124 MHz | 105 MHz | 105 MHz |
| Lag | zero | 193 kHz | 193 kHz | 132 kHz | 132 kHz |
| | pole | 24 kHz | 24 kHz | 16 kHz | 16 kHz |

The gate pole uses R_gate + 2 R_vbp, since both gate nodes hang on vbp. The output resistance is the code's enabled stacks (cascode resistance from gm and gds) in parallel with the sense resistor plus the 20 kohm load per side. The vbp pole counts only device capacitance, so it is optimistic, but it stays far above the loop's crossover.

The gate pole is the dominant pole and it does not move with code. The output pole moves from about 1 MHz at code 1 to 3.4 MHz at code 8, and the DC gain rises with code because the 10 kohm load at vsense sets part of the output resistance. Above the lag zero the loop gain is an eighth of its DC value, which puts crossover between 0.2 and 1.2 MHz, below the output pole. The lag keeps 21 to 34 dB of DC gain for accuracy.

Codes 2 and 4 are now the tight case rather than code 1. Code 1 has the least gain and code 8 the highest output pole, while codes 2 and 4 cross furthest above the gate pole with their output poles still low.

## Loop gain

The bench breaks the loop at vbp without a series element, since the loop closes inside the macro. It drives a 1 A AC current into vbp and takes the node impedance twice, once as it is and once with a 1 F bench capacitor holding vinp at AC ground. The loop gain is T = Zopen / Zclosed - 1. Both bench elements are open at DC, so both runs use the closed loop's operating point. Moving the AC ground from vinp to vsense changed the margins by less than 0.5 degrees (fast_cold, schematic).

The settled common mode is the mean of outp_i and outn_i less VDD/2, averaged from 4 to 5 us of a transient that starts from the operating point.

| Corner | Code | DC gain | Unity-gain frequency | Phase margin | Output common mode |
| --- | --- | --- | --- | --- | --- |
| typ | 1 | 22.7 dB | 0.35 MHz | 84.6 deg | +4.0 mV |
| typ | 2 | 26.4 dB | 0.55 MHz | 75.0 deg | +4.0 mV |
| typ | 4 | 29.1 dB | 0.74 MHz | 70.8 deg | +4.1 mV |
| typ | 8 | 30.9 dB | 0.80 MHz | 74.6 deg | +4.1 mV |
| slow_hot | 1 | 20.7 dB | 0.24 MHz | 92.1 deg | +3.2 mV |
| slow_hot | 2 | 24.0 dB | 0.37 MHz | 84.8 deg | +3.3 mV |
| slow_hot | 4 | 26.3 dB | 0.49 MHz | 82.1 deg | +3.3 mV |
| slow_hot | 8 | 27.7 dB | 0.53 MHz | 82.7 deg | +3.3 mV |
| slow_cold | 1 | 21.8 dB | 0.21 MHz | 91.1 deg | -4.5 mV |
| slow_cold | 2 | 25.9 dB | 0.35 MHz | 79.8 deg | -4.6 mV |
| slow_cold | 4 | 28.9 dB | 0.48 MHz | 73.8 deg | -4.7 mV |
| slow_cold | 8 | 31.0 dB | 0.55 MHz | 75.3 deg | -4.8 mV |
| fast_cold | 1 | 24.2 dB | 0.51 MHz | 77.2 deg | +3.2 mV |
| fast_cold | 2 | 28.4 dB | 0.80 MHz | 65.9 deg | +3.2 mV |
| fast_cold | 4 | 31.5 dB | 1.09 MHz | 60.4 deg | +3.3 mV |
| fast_cold | 8 | 33.7 dB | 1.22 MHz | 66.8 deg | +3.3 mV |

The rows hold at least 50 degrees of margin and a common mode within 75 mV. The worst cases are 60.4 degrees at code 4, fast_cold, and -4.8 mV at code 8, slow_cold. The DC gain that the bench estimates from the operating point is 1.5 to 3 dB above the measured gain at every corner and code.

## Start-up and code steps

The startup bench ramps vdd and the Iref source from zero in 1 us at code 8, with the enables following the supply. It then steps the code from 8 to 0 at 25 us and back to 8 at 30 us with 1 ns edges.

| Corner | 20 us after the ramp | 5 us after the step back to code 8 |
| --- | --- | --- |
| typ | +4.1 mV | -6.6 mV |
| slow_hot | +3.3 mV | -15.8 mV |
| slow_cold | -4.8 mV | -55.5 mV |
| fast_cold | +3.3 mV | -1.0 mV |

In the same runs with extra time points printed, the outputs swing close to both rails for about 2 us after the step back. The loop then settles with the lag zero's time constant, 1.7 us at slow_cold, which is why slow_cold is still 55 mV off at 35 us. At code 0 the common-mode load holds the outputs at VDD/2, so the loop does not wind up.

## Open points

- Mismatch is not in the rows, and the loop leaves part of the pMOS to nMOS current mismatch in the output common mode. In op runs of the cmfb deck at code 1 with delvto altered (schematic), 21 mV on the bias_mirror sink XME0 moved the common mode by -35 to +44 mV at typ and by -36 to +51 mV at slow_cold. That is 3 sigma of a single 2.4 um by 0.13 um finger by the kit's 3.9 mV um coefficient. 8.4 mV on the replica XMR0 (3 sigma) moved it by +15 and -16 mV at typ. The sink is the largest term.
- The OTA can steer its whole tail current (16 uA nominal) either way, about three times the 5 uA trim that those runs needed.
- The loop depends on the gate-bias RC in lnta_couple as its dominant pole. A smaller XRPP/XRPN or XCPP/XCPN raises that pole and costs margin, while a larger one adds margin.
- The slow tail after a code step comes from the lag. A faster settling needs a larger capacitor or less DC gain.

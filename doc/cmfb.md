# Common-mode feedback

The CMFB loop holds the common mode of the core outputs (outp_i, outn_i) at VDD/2. A diode-connected replica of one pCS finger, with one pCG finger as its low-voltage cascode, carries one finger's share, an eleventh of a unit current, which bias_mirror sinks from vbp. This sets vbp close to its final value at every corner. A five-transistor OTA compares the sensed output common mode with a reference and adds or removes current at vbp to trim the rest. vbp reaches the pCS gates through the 50 kohm gate-bias resistors in lnta_couple.

All figures in this note are from schematic simulations. The design notes below come from `signoff sim signoff/seiga.toml BENCH --corner CORNER --samples 0` runs of the first loop, the pole table from `make cmfb-poles`, and the other tables from `signoff sim` runs of the cmfb and startup benches on this revision, named with each table. Each figure names its bench and corner.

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
- A 2.2 Mohm and 4.4 Mohm rhigh divider from vsense to vdd gives vinp = (2 vsense + VDD)/3. Its 0.1 uA into the outputs is negligible.
- The OTA compares vinp with vref = 2/3 VDD from a 3 x 26 kohm rppd string. Its tail runs at 34 uA (3.2 times the vbt diode) and its pair runs at a gm/Id of 14 to 25.
- A lag network (97 kohm rhigh and 10 pF MIM) from vinp to vref lowers the mid-band loop gain to a sixteenth of its DC value. The capacitor returns to vref because vinp equals vref at balance, so it starts and settles near 0 V and needs no charging at power-up.
- A transmission gate connects the OTA output to vbp. In production test mode (tmode high) it opens, so the replica alone sets every pCS current and a dead pMOS stack shows in the supply current.

The comparison level moved from 3/4 VDD to 2/3 VDD. With the 34 uA tail, 2/3 VDD leaves the tail and the pair saturated at 1.08 V from -40 C to 105 C. The cmfb bench reports the tail at 319 mV of Vds against a Vdsat of 137 mV at slow_cold, and 367 mV against 239 mV at slow_hot (schematic). The 32 um pMOS mirror keeps its Vsg low enough that M1 keeps about 90 mV of Vds above Vdsat at slow_hot (op of the cmfb deck).

## Why the first cut sat high at slow_hot

The first cut put the OTA input pair in triode at slow_hot. With the inputs at 3/4 VDD the tail node sat at 0.32 V, while the 27 uA pMOS diode load needed 0.68 V, so M1 had 86 mV of Vds against a Vdsat of 244 mV. The OTA lost most of its gain, and it also had to trim the 5 uA or so that the old level-shift divider pushed into the outputs. The output common mode sat 115 mV above VDD/2. These figures are from the first cut with an early version of the cmfb bench at slow_hot, schematic, with the other cells as they stood then.

The same first cut had 9 degrees of phase margin at code 8 and 7 degrees at code 1 at fast_cold (early cmfb bench, schematic). Its DC loop gain of 38 dB at code 1 (same run) was far too high for the gate and output poles, which both sat in the few hundred kHz at that code.

## Loop poles

The loop runs from vbp through the gate-bias resistors to the pCS gates, through the pCS transconductance into the output node, through the sense network and the level shift to the OTA, and back to vbp as current. `make cmfb-poles` is the source of the pole figures. It runs benches/cmfb_poles.sp at fast_cold and slow_hot on the schematic, from a configuration of its own that it writes under build/poles and that signoff/seiga.toml never lists, because the deck reads the device parameters of core units, which the extracted core will not have. Its post script, benches/post/cmfb_poles.tcl, computes each node's resistance and capacitance from the operating point and prints the poles of codes 1, 2, 4 and 8. The table lists codes 1 and 8 from one `make cmfb-poles` run of this revision (schematic). Wire loads are left out.

| Node | Quantity | fast_cold, code 1 | fast_cold, code 8 | slow_hot, code 1 | slow_hot, code 8 |
| --- | --- | --- | --- | --- | --- |
| pCS gates | C (XCPP and eight pCS) | 11.5 pF | 11.5 pF | 13.9 pF | 13.8 pF |
| | pole | 219 kHz | 220 kHz | 155 kHz | 156 kHz |
| Output, per side | R | 15.6 kohm | 5.47 kohm | 15.9 kohm | 4.18 kohm |
| | C (XCOP and drains) | 8.87 pF | 8.90 pF | 10.8 pF | 10.8 pF |
| | pole | 1.15 MHz | 3.27 MHz | 0.92 MHz | 3.52 MHz |
| vbp | pole | 0.92 GHz | 0.92 GHz | 0.86 GHz | 0.86 GHz |
| OTA mirror | pole | 87 MHz | 87 MHz | 74 MHz | 74 MHz |
| Lag | zero | 206 kHz | 206 kHz | 141 kHz | 141 kHz |
| | pole | 12.9 kHz | 12.9 kHz | 8.8 kHz | 8.8 kHz |

The gate pole uses R_gate + 2 R_vbp, since both gate nodes hang on vbp. The output resistance is the code's enabled stacks (cascode resistance from gm and gds) in parallel with the sense resistor plus the 20 kohm load per side. The vbp pole counts only device capacitance, so it is optimistic, but it stays far above the loop's crossover.

The gate pole is the dominant pole and it does not move with code. The output pole moves from about 1 MHz at code 1 to 3.5 MHz at code 8, and the DC gain rises with code because the 10 kohm load at vsense sets part of the output resistance. Above the lag zero the loop gain is a sixteenth of its DC value, which puts crossover between 0.14 and 0.9 MHz, below the output pole. The lag keeps 26 to 39 dB of DC gain for accuracy under mismatch (see below).

Codes 2 and 4 are the tight case rather than code 1. Code 1 has the least gain and code 8 the highest output pole, while codes 2 and 4 cross furthest above the gate pole with their output poles still low.

## Loop gain

The bench breaks the loop at vbp without a series element, since the loop closes inside the macro. It drives a 1 A AC current into vbp and takes the node impedance twice, once as it is and once with a 1 F bench capacitor holding vinp at AC ground. The loop gain is T = Zopen / Zclosed - 1. Both bench elements are open at DC, so both runs use the closed loop's operating point. Moving the AC ground from vinp to vsense changed the margins by less than 0.5 degrees (fast_cold, schematic, on the first version of this loop).

The settled common mode is the mean of outp_i and outn_i less VDD/2, averaged from 4 to 5 us of a transient that starts from the operating point. All rows below are from the same cmfb run as the pole table, schematic.

| Corner | Code | DC gain | Unity-gain frequency | Phase margin | Output common mode |
| --- | --- | --- | --- | --- | --- |
| typ | 1 | 28.3 dB | 0.26 MHz | 77.4 deg | -1.6 mV |
| typ | 2 | 31.9 dB | 0.39 MHz | 72.4 deg | -1.6 mV |
| typ | 4 | 34.6 dB | 0.51 MHz | 69.7 deg | -1.7 mV |
| typ | 8 | 36.3 dB | 0.56 MHz | 70.9 deg | -1.7 mV |
| slow_hot | 1 | 26.1 dB | 0.18 MHz | 82.2 deg | -3.9 mV |
| slow_hot | 2 | 29.3 dB | 0.26 MHz | 79.3 deg | -4.0 mV |
| slow_hot | 4 | 31.5 dB | 0.33 MHz | 78.3 deg | -4.0 mV |
| slow_hot | 8 | 32.9 dB | 0.37 MHz | 77.7 deg | -4.1 mV |
| slow_cold | 1 | 26.5 dB | 0.14 MHz | 83.9 deg | -7.3 mV |
| slow_cold | 2 | 30.5 dB | 0.22 MHz | 78.3 deg | -7.4 mV |
| slow_cold | 4 | 33.6 dB | 0.31 MHz | 74.3 deg | -7.5 mV |
| slow_cold | 8 | 35.6 dB | 0.35 MHz | 73.0 deg | -7.5 mV |
| fast_cold | 1 | 29.9 dB | 0.38 MHz | 71.6 deg | -1.2 mV |
| fast_cold | 2 | 34.0 dB | 0.59 MHz | 64.4 deg | -1.2 mV |
| fast_cold | 4 | 37.1 dB | 0.79 MHz | 60.0 deg | -1.2 mV |
| fast_cold | 8 | 39.3 dB | 0.87 MHz | 63.8 deg | -1.2 mV |

The rows hold at least 50 degrees of margin and a common mode within 75 mV. The worst cases are 60.0 degrees at code 4, fast_cold, and -7.5 mV at code 8, slow_cold. The OTA tail keeps at least 319 mV of Vds against a Vdsat of at most 239 mV over the four corners.

## Start-up and code steps

The startup bench ramps vdd, the logic supply and the Iref source from zero in 1 us. The logic releases reset at 1.5 us with gain 8, and the gain pins step to 0 at 25 us and back to 8 at 30 us. The error after the step is taken 5 us after en3 rises again at the macro pin.

| Corner | 20 us after the ramp | 5 us after the step back to code 8 |
| --- | --- | --- |
| typ | -1.7 mV | -16.3 mV |
| slow_hot | -4.1 mV | -38.0 mV |
| slow_cold | -7.6 mV | -50.8 mV |
| fast_cold | -1.2 mV | -6.2 mV |

These are from `signoff sim signoff/seiga.toml startup --corner typ,slow_hot,slow_cold,fast_cold --samples 0` on this revision, schematic. The loop settles after a code step with the lag zero's time constant, 1.6 us at slow_cold, and the larger input coupling capacitors lowered the gate pole as well, so slow_cold is still 51 mV off 5 us after the step. No row limits this figure. The receive bench starts its tone at 20 us for the same reason. Before the OTA was doubled (below) the same runs gave -13.6, -34.3, -58.4 and -3.6 mV after the step, so the doubled DC gain moved the slow tail by a few millivolts either way.

## Mismatch

The loop trims whatever current the replica diode and its sink leave over at vbp, and the OTA needs an input error of about that current over its transconductance to supply it. A current error dI at vbp therefore leaves about 1.5 dI / gm in the output common mode, where 1.5 undoes the level shift. The row vocm_mc holds the worst code of 30 fixed-seed mismatch samples at typ to the same 75 mV as vocm.

| Corner | Design | Worst of 30 | Mean | Sigma |
| --- | --- | --- | --- | --- |
| typ | 16 uA OTA, lag to an eighth | +38.6 mV | +3.3 mV | 17.7 mV |
| typ | 34 uA OTA, lag to a sixteenth | -24.2 mV | -2.5 mV | 9.4 mV |
| slow_hot | 16 uA OTA, lag to an eighth | -48.1 mV | -0.2 mV | 21.6 mV |
| slow_hot | 34 uA OTA, lag to a sixteenth | -32.7 mV | -6.3 mV | 11.4 mV |
| slow_cold | 16 uA OTA, lag to an eighth | -44.7 mV | -7.9 mV | 20.0 mV |
| slow_cold | 34 uA OTA, lag to a sixteenth | -30.3 mV | -9.5 mV | 11.3 mV |
| fast_cold | 16 uA OTA, lag to an eighth | +36.3 mV | +3.2 mV | 15.2 mV |
| fast_cold | 34 uA OTA, lag to a sixteenth | -19.7 mV | -1.6 mV | 8.1 mV |

All lines are from `signoff sim signoff/seiga.toml cmfb --corner CORNER --samples 30 -j 3`, schematic, and each figure is the worst of codes 1, 2, 4 and 8 in a sample. The row is judged at typ only, and the other corners were run to see the margin. The first design met the row at typ, but with less than half of the bound to spare, and at slow_hot it kept only 27 mV. With the larger OTA the least phase margin over the 90 samples at the other corners is 57.9 degrees (fast_cold, code 4).

To find the sources we reran the 30 decks of the first design with the kit's mm_ok = 0 on one group of devices at a time, outside signoff. The sigma at code 8 fell from 15.1 mV to 7.0 mV without mismatch in the sink (XME0, XME1), to 14.0 mV without it in the OTA (XM1 to XM4, XMT) and to 14.3 mV without it in the replica (XMR0, XMR1), and the resistors made no visible difference. The 0.42 um2 sink finger is the main source, at about 13 mV of the 15 mV.

The sink and the replica can't simply be made larger. They must stay at L = 0.13 um and at the unit's density to track the core over the corners, so a larger one carries more current and its current error grows with the square root of its area. A 1.2 um by 1 um sink at vbn, 9.1 uA at typ, moved its current against the unit's share from -35 % at slow_hot to +47 % at slow_cold, which left -58 to +51 mV of systematic common mode with the first OTA (op of the cmfb deck at code 8), so a long sink was dropped. Only the ratio of dI to the OTA's gm is left, and the error is the open-loop shift over the DC loop gain. We therefore doubled the OTA (tail 16 to 34 uA, pair 8 to 16 um, mirror 8 to 32 um so that M1 stays saturated at slow_hot) for 5.7 dB more DC gain, and doubled the level-shift resistors, with the lag resistor shortened from 32 to 30 um, so that the lag keeps a sixteenth of it above the zero. The crossover stays where it was. The cost is 16 uA of supply (ac at typ gives 1.975 mA at code 8 against 1.959 mA) and 3.2 degrees of margin at fast_cold, code 4. Gm is unchanged at 11.80 mS (ac, typ). The larger OTA also holds the common mode better where the first pair neared triode. At fast_cold with 105 C and 1.08 V (cmfb with --at) it settles at +5.0 mV against +14.9 mV, which gives the pCG 63 mV of stack margin there against 53 mV (ac, row stack_fast_hot).

## Open points

- The mismatch row runs at typ only, although slow_hot and slow_cold give the widest spread (table above).
- The OTA can steer its whole tail current (34 uA nominal) either way. At the four corners the settled trim is under 0.3 uA (op of the cmfb deck at code 8).
- The loop depends on the gate-bias RC in lnta_couple as its dominant pole. A smaller XRPP/XRPN or XCPP/XCPN raises that pole and costs margin, while a larger one adds margin.
- The slow tail after a code step comes from the lag and the gate pole. A faster settling needs less mid-band gain or a higher gate pole, since the DC gain now also sets the mismatch error.

# Common-mode feedback

The CMFB loop holds the common mode of the core outputs (outp_i, outn_i) at VDD/2. A diode-connected replica of one pCS finger, with one pCG finger as its low-voltage cascode, carries one finger's share, an eleventh of a unit current, which bias_mirror sinks from vbp. This sets vbp close to its final value at every corner. A five-transistor OTA compares the sensed output common mode with a reference and adds or removes current at vbp to trim the rest. vbp reaches the pCS gates through the 50 kohm gate-bias resistors in lnta_couple.

All figures in this note are from schematic simulations. The design notes below come from `signoff sim signoff/seiga.toml BENCH --corner CORNER --samples 0` runs of the first loop, the pole table from `make cmfb-poles`, and the other tables from `signoff run signoff/seiga.toml` of revision be4ea8a, run by `.ci/run` on a fresh clone. Each figure names its bench and corner.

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

The comparison level moved from 3/4 VDD to 2/3 VDD. With the 16 uA tail, 2/3 VDD leaves the tail and the pair saturated at 1.08 V from -40 C to 105 C. The cmfb bench reports the tail at 308 mV of Vds against a Vdsat of 137 mV at slow_cold, and 356 mV against 239 mV at slow_hot (signoff run, schematic).

## Why the first cut sat high at slow_hot

The first cut put the OTA input pair in triode at slow_hot. With the inputs at 3/4 VDD the tail node sat at 0.32 V, while the 27 uA pMOS diode load needed 0.68 V, so M1 had 86 mV of Vds against a Vdsat of 244 mV. The OTA lost most of its gain, and it also had to trim the 5 uA or so that the old level-shift divider pushed into the outputs. The output common mode sat 115 mV above VDD/2. These figures are from the first cut with an early version of the cmfb bench at slow_hot, schematic, with the other cells as they stood then.

The same first cut had 9 degrees of phase margin at code 8 and 7 degrees at code 1 at fast_cold (early cmfb bench, schematic). Its DC loop gain of 38 dB at code 1 (same run) was far too high for the gate and output poles, which both sat in the few hundred kHz at that code.

## Loop poles

The loop runs from vbp through the gate-bias resistors to the pCS gates, through the pCS transconductance into the output node, through the sense network and the level shift to the OTA, and back to vbp as current. `make cmfb-poles` is the source of the pole figures. It runs benches/cmfb_poles.sp at fast_cold and slow_hot on the schematic, from a configuration of its own that it writes under build/poles and that signoff/seiga.toml never lists, because the deck reads the device parameters of core units, which the extracted core will not have. Its post script, benches/post/cmfb_poles.tcl, computes each node's resistance and capacitance from the operating point and prints the poles of codes 1, 2, 4 and 8. The table lists codes 1 and 8 from one `make cmfb-poles` run of this revision (schematic). Wire loads are left out.

| Node | Quantity | fast_cold, code 1 | fast_cold, code 8 | slow_hot, code 1 | slow_hot, code 8 |
| --- | --- | --- | --- | --- | --- |
| pCS gates | C (XCPP and eight pCS) | 16.3 pF | 16.3 pF | 19.8 pF | 19.7 pF |
| | pole | 154 kHz | 154 kHz | 108 kHz | 109 kHz |
| Output, per side | R | 15.6 kohm | 5.47 kohm | 15.9 kohm | 4.17 kohm |
| | C (XCOP and drains) | 8.88 pF | 8.90 pF | 10.8 pF | 10.8 pF |
| | pole | 1.15 MHz | 3.27 MHz | 0.92 MHz | 3.52 MHz |
| vbp | pole | 1.69 GHz | 1.69 GHz | 1.57 GHz | 1.57 GHz |
| OTA mirror | pole | 124 MHz | 124 MHz | 105 MHz | 105 MHz |
| Lag | zero | 193 kHz | 193 kHz | 132 kHz | 132 kHz |
| | pole | 24 kHz | 24 kHz | 16 kHz | 16 kHz |

The gate pole uses R_gate + 2 R_vbp, since both gate nodes hang on vbp. The output resistance is the code's enabled stacks (cascode resistance from gm and gds) in parallel with the sense resistor plus the 20 kohm load per side. The vbp pole counts only device capacitance, so it is optimistic, but it stays far above the loop's crossover.

The gate pole is the dominant pole and it does not move with code. The output pole moves from about 1 MHz at code 1 to 3.5 MHz at code 8, and the DC gain rises with code because the 10 kohm load at vsense sets part of the output resistance. Above the lag zero the loop gain is an eighth of its DC value, which puts crossover between 0.12 and 0.75 MHz, below the output pole. The lag keeps 20 to 34 dB of DC gain for accuracy.

Codes 2 and 4 are the tight case rather than code 1. Code 1 has the least gain and code 8 the highest output pole, while codes 2 and 4 cross furthest above the gate pole with their output poles still low.

## Loop gain

The bench breaks the loop at vbp without a series element, since the loop closes inside the macro. It drives a 1 A AC current into vbp and takes the node impedance twice, once as it is and once with a 1 F bench capacitor holding vinp at AC ground. The loop gain is T = Zopen / Zclosed - 1. Both bench elements are open at DC, so both runs use the closed loop's operating point. Moving the AC ground from vinp to vsense changed the margins by less than 0.5 degrees (fast_cold, schematic, on the first version of this loop).

The settled common mode is the mean of outp_i and outn_i less VDD/2, averaged from 4 to 5 us of a transient that starts from the operating point. All rows below are from the same signoff run, schematic.

| Corner | Code | DC gain | Unity-gain frequency | Phase margin | Output common mode |
| --- | --- | --- | --- | --- | --- |
| typ | 1 | 22.6 dB | 0.21 MHz | 76.7 deg | +3.3 mV |
| typ | 2 | 26.3 dB | 0.30 MHz | 74.3 deg | +3.4 mV |
| typ | 4 | 28.9 dB | 0.40 MHz | 74.5 deg | +3.4 mV |
| typ | 8 | 30.6 dB | 0.46 MHz | 75.6 deg | +3.4 mV |
| slow_hot | 1 | 20.6 dB | 0.15 MHz | 80.2 deg | +2.5 mV |
| slow_hot | 2 | 23.8 dB | 0.21 MHz | 78.5 deg | +2.5 mV |
| slow_hot | 4 | 26.1 dB | 0.26 MHz | 79.2 deg | +2.5 mV |
| slow_hot | 8 | 27.4 dB | 0.29 MHz | 80.1 deg | +2.5 mV |
| slow_cold | 1 | 21.8 dB | 0.12 MHz | 80.7 deg | -5.0 mV |
| slow_cold | 2 | 25.8 dB | 0.19 MHz | 77.3 deg | -5.2 mV |
| slow_cold | 4 | 28.8 dB | 0.26 MHz | 76.5 deg | -5.3 mV |
| slow_cold | 8 | 30.9 dB | 0.31 MHz | 76.9 deg | -5.3 mV |
| fast_cold | 1 | 24.2 dB | 0.30 MHz | 72.5 deg | +2.8 mV |
| fast_cold | 2 | 28.3 dB | 0.46 MHz | 68.6 deg | +2.8 mV |
| fast_cold | 4 | 31.4 dB | 0.63 MHz | 67.7 deg | +2.8 mV |
| fast_cold | 8 | 33.5 dB | 0.75 MHz | 68.7 deg | +2.8 mV |

The rows hold at least 50 degrees of margin and a common mode within 75 mV. The worst cases are 67.7 degrees at code 4, fast_cold, and -5.3 mV at code 8, slow_cold. The OTA tail keeps at least 308 mV of Vds against a Vdsat of at most 239 mV over the four corners.

## Start-up and code steps

The startup bench ramps vdd, the logic supply and the Iref source from zero in 1 us. The logic releases reset at 1.5 us with gain 8, and the gain pins step to 0 at 25 us and back to 8 at 30 us. The error after the step is taken 5 us after en3 rises again at the macro pin.

| Corner | 20 us after the ramp | 5 us after the step back to code 8 |
| --- | --- | --- |
| typ | +3.4 mV | +2.6 mV |
| slow_hot | +2.5 mV | +0.7 mV |
| slow_cold | -5.4 mV | -7.1 mV |
| fast_cold | +2.8 mV | +2.6 mV |

These are from the same signoff run, schematic. Before the enable repair (design failure notes) the branch lines collapsed at the step back to code 8, and slow_cold was still 58 mV off 5 us later. With the repair the loop only trims the change of load, and every corner is within 8 mV. No row limits this figure. The receive bench starts its tone at 20 us.

## Mismatch

The loop trims whatever current the replica diode and its sink leave over at vbp, and the OTA needs an input error of about that current over its transconductance to supply it. A current error dI at vbp therefore leaves about 1.5 dI / gm in the output common mode, where 1.5 undoes the level shift. The row vocm_mc holds the worst code of 30 fixed-seed mismatch samples at typ to the same 75 mV as vocm, and the results table of the README gives its figure.

Before the row existed we ran the cmfb bench with 30 samples at each corner (`signoff sim signoff/seiga.toml cmfb --corner CORNER --samples 30`, schematic, on the revision before the enable repair and the larger input coupling capacitors). Each figure is the worst of codes 1, 2, 4 and 8 in a sample.

| Corner | Worst of 30 | Mean | Sigma |
| --- | --- | --- | --- |
| typ | +38.6 mV | +3.3 mV | 17.7 mV |
| slow_hot | -48.1 mV | -0.2 mV | 21.6 mV |
| slow_cold | -44.7 mV | -7.9 mV | 20.0 mV |
| fast_cold | +36.3 mV | +3.2 mV | 15.2 mV |

Rerunning the typ samples with the kit's mm_ok = 0 on one group of devices at a time showed the 0.42 um2 sink finger (XME0, XME1) as the main source, about 13 mV of the 15 mV sigma at code 8. The OTA, the replica diode and the resistors add little. The sink can't simply grow, since it must stay at L = 0.13 um and at the unit's density to track the core over the corners. A 1.2 um by 1 um sink moved its current against the unit's share from -35 % at slow_hot to +47 % at slow_cold.

We also tried a doubled OTA (34 uA tail, larger pair and mirror) with the lag cut to a sixteenth of the DC gain, which halved the sigma (9.4 mV at typ). It was not kept. At reset release it left the output common mode at -295 mV for about 1 us at slow_cold on the steps bench, against -134 mV with the first OTA, because the loop gain between the lag pole and zero is lower, and that is where the loop corrects the small difference between vbp at code 0 and at code 8.

## Open points

- At code 0 the loop has no gain, so under mismatch the OTA offset moves vbp by 11 to 18 mV, and reset release with gain 8 swings the output common mode until the loop has trimmed it again. In 30 samples of the steps bench at typ (`signoff sim signoff/seiga.toml steps --corner typ --samples 30`, schematic, run before a 1.7 % trim of XRCP) 10 samples leave VDD/2 by more than 300 mV at reset release (-387 to +468 mV), and all are back within 75 mV 1.3 us after it. No row holds the steps under mismatch, and this is open.
- The row vocm_mc samples mismatch at typ only (see Mismatch). The loop leaves part of the pMOS to nMOS current mismatch in the output common mode. In op runs of the cmfb deck at code 1 with delvto altered (schematic, first version of this loop), 21 mV on the bias_mirror sink XME0 moved the common mode by -35 to +44 mV at typ and by -36 to +51 mV at slow_cold, and 8.4 mV on the replica XMR0 moved it by +15 and -16 mV at typ. The sink has since grown from 2.4 um to 3.2 um, and those runs were not repeated.
- The OTA can steer its whole tail current (16 uA nominal) either way, about three times the 5 uA trim that those runs needed.
- The loop depends on the gate-bias RC in lnta_couple as its dominant pole. A smaller XRPP/XRPN or XCPP/XCPN raises that pole and costs margin, while a larger one adds margin.
- The slow tail after a code step comes from the lag and the gate pole. A faster settling needs less DC gain or a higher gate pole.

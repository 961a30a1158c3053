# Common-mode feedback

The CMFB loop holds the common mode of the core outputs (outp_i, outn_i) at VDD/2. A diode-connected replica of one pCS finger, with one pCG finger as its low-voltage cascode, carries one finger's share, an eleventh of a unit current, which bias_mirror sinks from vbp. This sets vbp close to its final value at every corner. A five-transistor OTA compares the sensed output common mode with a reference and adds or removes current at vbp to trim the rest. vbp reaches the pCS gates through the 50 kohm gate-bias resistors in lnta_couple. While every branch is off the loop has no gain, so the OTA input is held on the lag capacitor and the trim of the last enabled code is kept for the next one.

The design notes of the first loop come from schematic `signoff sim signoff/seiga.toml BENCH --corner CORNER --samples 0` runs, and the pole table from `make cmfb-poles`. The trim hold, the release and the loop-gain and start-up tables come from `signoff sim` runs with the core extracted and every other block schematic, as the rows are signed off. Each figure names its bench and corner.

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| outp_i, outn_i | in | Core outputs, sensed through 4 kohm each |
| vbp | out | pCS gate bias, driven by the replica diode and the OTA |
| vcp | in | pCG bias for the replica's cascode finger |
| vbt | in | OTA tail bias from the bias_mirror diode |
| tmode, tmode_b | in | Production test mode, opens the OTA output |
| en0 to en3 | in | Branch enables from the macro pins, all low for the trim hold |
| vdd, vss | supply | Supply and ground |

## Signal path

- The sense resistors (4 kohm rppd) tie both outputs to vsense. They are also the only differential DC path of the DC-blocked outputs.
- Two 30 kohm rppd resistors tie vsense to vdd and to vss. At VDD/2 no current flows from them into the outputs, and they give the output node a 15 kohm common-mode load at vsense for 20 uA.
- A 1 Mohm and 2 Mohm rhigh divider from vsense to vdd gives the level shift vshift = (2 vsense + VDD)/3. Its 0.2 uA into the outputs is negligible.
- A transmission gate passes vshift to the OTA input vinp while any branch is enabled. A NOR of en0 to en3 opens it at code 0 (see Trim hold).
- The OTA compares vinp with vref = 2/3 VDD from a 3 x 267 kohm rhigh string (1.5 uA), which matches the level-shift divider in material. Its tail runs at 16 uA (twice the 8 uA vbt diode) and its pair is in weak inversion.
- A lag network (117 kohm rhigh and 8.1 pF MIM) from vinp to vref lowers the mid-band loop gain to an eighth of its DC value. The 178 kohm source resistance of vref is part of that division, so the resistor and capacitor were sized with it to keep the zero near 170 kHz and the pole near 20 kHz. The capacitor returns to vref because vinp equals vref at balance, so it starts and settles near 0 V and needs no charging at power-up.
- A second transmission gate connects the OTA output to vbp. In production test mode (tmode high) it opens, so the replica alone sets every pCS current and a dead pMOS stack shows in the supply current.

The comparison level moved from 3/4 VDD to 2/3 VDD. With the 16 uA tail, 2/3 VDD leaves the tail and the pair saturated at 1.08 V from -40 C to 105 C. The cmfb bench reports the tail at 308 mV of Vds against a Vdsat of 137 mV at slow_cold, and 356 mV against 239 mV at slow_hot (signoff run, schematic).

## Trim hold

At code 0 the outputs sit on the common-mode load at VDD/2 and the loop has no gain. Without a hold the OTA then steered vbp by its own offset and by the divider's, 11 to 18 mV under mismatch, and the next enable started from that vbp. Holding vbp on the replica alone would not help, since the OTA's trim corrects what the replica and its sink leave over.

The hold keeps the OTA's input instead.

- hold is the NOR of en0 to en3, built from minimum lv devices, and opens the transmission gate between vshift and vinp.
- vinp then floats on the lag capacitor through XRZ. The capacitor holds the balance point of the last code, so the OTA keeps its output current and vbp stays at its code-8 value.
- The lag capacitor (8.1 pF) is the hold capacitor. The switch adds no pole to the loop, since it sits in series with the level shift's 0.67 Mohm, and its channel charge moves the held input by microvolts, so it has no dummies.
- The gate leakage of the input pair (about 0.1 pA at typ) would set a floating vinp over a long code 0. On the operating point at code 0 it put vinp at 0.594 V against 0.802 V for vshift (typ). A 9.2 Mohm rhigh path from vshift to the capacitor node sets that level instead, with a hold time constant near 80 us. A code 0 of a few microseconds is held, and a long one ends where the open loop ended before the hold. The steps bench, which starts from the operating point in reset, sees the same.
- At power-up every enable is low, and vinp rises with vref through the lag capacitor.
- Test mode opens the OTA output, so the hold changes nothing there. The testmode run at typ gives +0.167 % on branch 0 and -0.49 % for test_supply, and testdc at typ gives +0.168 % on branch 0, the same as without the hold. Over 30 samples at typ testdc spans -2.11 to +2.05 % on branch 0, against -1.27 to +1.87 % before, on reordered draws with a sigma of 0.99 % against 0.87 %.

## Release from code 0

The release bench starts settled at code 8 from the operating point, takes every branch off at 1 us and back on at 9 us through the kit's sg13g2_buf_2 cells with 50 fF on each en pin, and runs to 15 us with a 10 ns step limit (about 1750 points, 9 to 11 s a run on one core). settle_us is timed from the last en edge of the return, and cm_peak_mv is the farthest common-mode excursion after its first edge. vbp_walk_mv is the change of vbp over the code-0 interval. Every figure is from `signoff sim signoff/seiga.toml release`, with the core extracted and the other blocks schematic.

| Run | settle_us | cm_peak_mv | vbp_walk_mv |
| --- | --- | --- | --- |
| without hold (revision 343e60d), typ | 0.013 | -120 | -0.61 |
| without hold, typ, 30 samples | 0.012 to 0.995 | -306 to +362, 4 outside 300 mV | -10.1 to +7.9 |
| without hold, typ, 30 samples, --seed 2 | 0.012 to 1.075 | -325 to +474, 8 outside | -12.9 to +5.1 |
| hold alone (revision 4f9369d), typ, 30 samples | 0.012 to 0.587 | -250 to +229 | -0.83 to +0.94 |
| hold alone, typ, 30 samples, --seed 2 | 0.013 to 0.722 | -276 to +320, 1 outside | -1.10 to +0.67 |
| with hold and new bias (revision e44a7d9), typ | 0.014 | -118 | -0.09 |
| with hold and new bias, slow_hot | 0.012 | -79 | -0.02 |
| with hold and new bias, slow_cold | 0.021 | -100 | +0.09 |
| with hold and new bias, fast_cold | 0.011 | -124 | -0.08 |
| with hold and new bias, typ, 30 samples | 0.012 to 0.949 | -161 to +192 | -1.44 to +0.84 |
| with hold and new bias, typ, 30 samples, --seed 2 | 0.011 to 0.586 | -131 to +217 | -1.29 to +1.11 |

Without the hold the nominal corners gave -77 (slow_hot), -98 (slow_cold) and -128 mV (fast_cold). With it vbp keeps its code-8 value within 1.5 mV in every sample, and what is left is the excursion of the enable itself. With the hold alone, the worst sample of the seed-2 draw had vbp 0.4 mV off at the edge, while vcn fell by 86 mV as the branch lines were lifted, and the common mode reached +320 mV. That spread belongs to the branch lines and their bias (Cascode bias collapse at every branch enable, design failure notes). With the bias of the Crossings note, whose vcn and vcp legs match better, both draws stay within 217 mV. The added devices reorder the mismatch draws, so a sample number names a different circuit before and after the hold (testdc, whose circuit the hold does not touch, gives the same nominal figures with different samples).

A first hold kept only the OTA gate, on a 0.2 pF capacitor, and left the lag network on the level shift. The capacitor then drifted over the code-0 interval and the loop recharged it after release, with up to 1.84 us of settling (design failure notes).

## Why the first cut sat high at slow_hot

The first cut put the OTA input pair in triode at slow_hot. With the inputs at 3/4 VDD the tail node sat at 0.32 V, while the 27 uA pMOS diode load needed 0.68 V, so M1 had 86 mV of Vds against a Vdsat of 244 mV. The OTA lost most of its gain, and it also had to trim the 5 uA or so that the old level-shift divider pushed into the outputs. The output common mode sat 115 mV above VDD/2. These figures are from the first cut with an early version of the cmfb bench at slow_hot, schematic, with the other cells as they stood then.

The same first cut had 9 degrees of phase margin at code 8 and 7 degrees at code 1 at fast_cold (early cmfb bench, schematic). Its DC loop gain of 38 dB at code 1 (same run) was far too high for the gate and output poles, which both sat in the few hundred kHz at that code.

## Loop poles

The loop runs from vbp through the gate-bias resistors to the pCS gates, through the pCS transconductance into the output node, through the sense network and the level shift to the OTA, and back to vbp as current. `make cmfb-poles` is the source of the pole figures. It runs benches/cmfb_poles.sp at fast_cold and slow_hot on the schematic, from a configuration of its own that it writes under build/poles and that signoff/seiga.toml never lists, because the deck reads the device parameters of core units, which the extracted core will not have. Its post script, benches/post/cmfb_poles.tcl, computes each node's resistance and capacitance from the operating point and prints the poles of codes 1, 2, 4 and 8. The table lists codes 1 and 8 from one `make cmfb-poles` run of the revision before the trim hold (schematic), with the 20 kohm load halves and the 95 kohm and 10 pF lag. Wire loads are left out. The present lag (117 kohm, 8.1 pF, with the 178 kohm source of vref in the division) puts the zero near 170 kHz and the pole near 20 kHz from nominal values. The post script's lag pole leaves out the source resistance of vref, which the rppd string made negligible, so it reads about 4 kHz high now. The target was not rerun.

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

With 50-ohm terminations, codes 2 and 4 are the tight case rather than code 1. Code 1 has the least gain and code 8 the highest output pole, while codes 2 and 4 cross furthest above the gate pole with their output poles still low.

## Loop gain

The bench breaks the loop at vbp without a series element, since the loop closes inside the macro. It drives a 1 A AC current into vbp and takes the node impedance twice, once as it is and once with a 1 F bench capacitor holding vinp at AC ground. The loop gain is T = Zopen / Zclosed - 1. Both bench elements are open at DC, so both runs use the closed loop's operating point. The bench terminates each input pin in 50 ohm to ground rather than driving it through the balun and match. Through the match the gate pole and the crossover are higher and the margin is smaller, with code 4 the worst code. Moving the AC ground from vinp to vsense changed the margins by less than 0.5 degrees (fast_cold, schematic, on the first version of this loop).

The settled common mode is the mean of outp_i and outn_i less VDD/2, averaged from 4 to 5 us of a transient that starts from the operating point. All rows below are from `signoff sim signoff/seiga.toml cmfb --corner CORNER --samples 0` on revision e44a7d9, with the trim hold, the 30 kohm load, the rhigh reference and the bias of the Crossings note, on the extracted core with the other blocks schematic.

| Corner | Code | DC gain | Unity-gain frequency | Phase margin | Output common mode |
| --- | --- | --- | --- | --- | --- |
| typ | 1 | 24.7 dB | 0.24 MHz | 70.9 deg | +3.7 mV |
| typ | 2 | 27.9 dB | 0.33 MHz | 70.3 deg | +3.7 mV |
| typ | 4 | 30.1 dB | 0.42 MHz | 72.3 deg | +3.8 mV |
| typ | 8 | 31.5 dB | 0.47 MHz | 74.3 deg | +3.8 mV |
| slow_hot | 1 | 22.6 dB | 0.17 MHz | 75.2 deg | +2.5 mV |
| slow_hot | 2 | 25.3 dB | 0.22 MHz | 75.6 deg | +2.5 mV |
| slow_hot | 4 | 27.1 dB | 0.27 MHz | 77.7 deg | +2.5 mV |
| slow_hot | 8 | 28.1 dB | 0.29 MHz | 79.0 deg | +2.5 mV |
| slow_cold | 1 | 24.3 dB | 0.15 MHz | 74.9 deg | -4.2 mV |
| slow_cold | 2 | 27.9 dB | 0.22 MHz | 73.0 deg | -4.3 mV |
| slow_cold | 4 | 30.4 dB | 0.28 MHz | 73.9 deg | -4.3 mV |
| slow_cold | 8 | 32.0 dB | 0.32 MHz | 75.5 deg | -4.4 mV |
| fast_cold | 1 | 26.4 dB | 0.34 MHz | 65.2 deg | +3.2 mV |
| fast_cold | 2 | 30.1 dB | 0.50 MHz | 62.7 deg | +3.2 mV |
| fast_cold | 4 | 32.9 dB | 0.67 MHz | 63.6 deg | +3.2 mV |
| fast_cold | 8 | 34.6 dB | 0.77 MHz | 66.1 deg | +3.3 mV |

The rows hold at least 50 degrees of margin and a common mode within 75 mV. The worst cases are 62.7 degrees at code 2, fast_cold, and -4.4 mV at code 8, slow_cold. The OTA tail keeps at least 308 mV of Vds against a Vdsat of at most 239 mV over the four corners.

The larger load raised the DC gain at code 1 by about 2.5 dB and moved the crossover up, which took the fast_cold margin from 67.7 degrees (code 4) to 62.8 degrees (code 2) on the revision of the hold alone (4f9369d), and 62.7 degrees with the new bias. The hold and the new lag values left the rest nearly as it was.

## Static current

The load halves and the reference string drew 45 uA of the block's 61 uA. The load halves are now 30 kohm each (20 uA) and the reference string is 3 x 267 kohm of rhigh (1.5 uA). The macro's code-8 supply current fell from 2041.3 to 2017.1 uA at typ (release bench, settled code 8, revisions 343e60d and 4f9369d), a saving of 24.2 uA. The OTA tail stays at 16 uA, because halving it would double the common-mode error that the sink mismatch leaves (see Mismatch). A resistive load of R to VDD/2 made from the rails draws at least VDD/(4 R), so a further cut there means a larger load and more loop gain at the low codes.

## Start-up and code steps

The startup bench ramps vdd, the logic supply and the Iref source from zero in 1 us. The logic releases reset at 1.5 us with gain 8, and the gain pins step to 0 at 25 us and back to 8 at 30 us. The error after the step is taken 5 us after en3 rises again at the macro pin.

| Corner | 20 us after the ramp | 5 us after the step back to code 8 |
| --- | --- | --- |
| typ | +3.8 mV | +2.8 mV |
| slow_hot | +2.5 mV | +0.5 mV |
| slow_cold | -4.4 mV | -7.1 mV |
| fast_cold | +3.3 mV | +3.0 mV |

These are from `signoff sim signoff/seiga.toml startup --corner CORNER` on revision e44a7d9, with the core extracted and the other blocks schematic. Before the enable repair (design failure notes) the branch lines collapsed at the step back to code 8, and slow_cold was still 58 mV off 5 us later. With the repair the loop only trims the change of load, and every corner is within 8 mV. No row limits this figure. The receive bench starts its tone at 20 us.

Runs of the startup deck with vbp, vinp and vref saved as well, read at the events, on the revision of the hold alone (4f9369d) and on the revision before it (343e60d):

| Corner | Reset release, peak and time out of 75 mV | vbp at release against settled | Step back to code 8, peak | vbp at the step |
| --- | --- | --- | --- | --- |
| typ, before | +594 mV, 4.89 us | -50.7 mV | -121 mV | -0.56 mV |
| typ, with hold | +594 mV, 4.90 us | -56.6 mV | -120 mV | -0.02 mV |
| slow_hot, before | +535 mV, 6.41 us | -41.0 mV | -77 mV | -0.09 mV |
| slow_hot, with hold | +535 mV, 6.57 us | -44.8 mV | -76 mV | +0.03 mV |
| slow_cold, before | +539 mV, 7.55 us | -79.4 mV | -98 mV | +0.91 mV |
| slow_cold, with hold | +539 mV, 7.65 us | -94.2 mV | -97 mV | +0.06 mV |
| fast_cold, before | +650 mV, 3.48 us | -54.9 mV | -128 mV | -0.51 mV |
| fast_cold, with hold | +650 mV, 3.49 us | -64.4 mV | -127 mV | +0.07 mV |

At the step the hold keeps vbp within 0.1 mV. Reset release after power-up is a different case. Reset is let go 0.5 us after the ramp, when vbp is still 41 to 94 mV short of its settled value, and the common mode sits at the supply rail for 3.5 to 7.7 us with or without the hold. vinp follows vref up through the lag capacitor, but it was still 12 to 23 mV below vref at release, against about 9 mV below 2/3 VDD for the tracking input before (typ), so vbp started a little further off. The gates behind the 50 kohm gate-bias resistors set most of the shortfall, and a precharge of the gates at release would be the fix. No row reads this excursion (the startup row samples 20 us after the ramp).

## Mismatch

The loop trims whatever current the replica diode and its sink leave over at vbp, and the OTA needs an input error of about that current over its transconductance to supply it. A current error dI at vbp therefore leaves about 1.5 dI / gm in the output common mode, where 1.5 undoes the level shift. The row vocm_mc holds the worst code of 30 fixed-seed mismatch samples at typ to the same 75 mV as vocm. With the trim hold and the 30 kohm load it spans -24.6 to +34.0 mV (cmfb, typ, 30 samples, extracted core), against -24.9 to +36.6 mV before.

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

- The trim hold covers a code-0 interval after operation (see Release from code 0). Reset release after power-up, or after a code 0 much longer than the 80 us hold time constant, still starts from an untrimmed vbp, because no trim exists yet or the leak has returned vinp to the level shift. The steps bench starts from the operating point in reset, which is that second case. In 30 samples of it at typ with the hold (`signoff sim signoff/seiga.toml steps --corner typ --samples 30`, extracted core) vbp sat -14.6 to +16.1 mV from its settled code-8 value before reset release, and the common mode then left VDD/2 by -457 to +451 mV, by more than 300 mV in 18 samples, with all samples back within 75 mV 1.54 us after the release. The peak follows the vbp error sample by sample. The same run on revision 343e60d, without the hold, gave -14.5 to +13.0 mV of vbp error, -408 to +435 mV with 22 samples beyond 300 mV, and 1.36 us, so the operating-point start is neither better nor worse. The later code changes of the samples with the hold reached +318 mV. With the bias of the Crossings note as well (revision a7e2f89, same command), reset release leaves VDD/2 by -402 to +424 mV, by more than 300 mV in 13 of 30 samples, and every sample is back within 75 mV 1.32 us after the release, while the four later changes stay within 279 mV. No row holds the steps under mismatch, and reset release from an untrimmed vbp is open. A precharge of vbp and the gates at wake-up, or a trim kept through power-down, would be needed to close it.
- The row vocm_mc samples mismatch at typ only (see Mismatch). The loop leaves part of the pMOS to nMOS current mismatch in the output common mode. In op runs of the cmfb deck at code 1 with delvto altered (schematic, first version of this loop), 21 mV on the bias_mirror sink XME0 moved the common mode by -35 to +44 mV at typ and by -36 to +51 mV at slow_cold, and 8.4 mV on the replica XMR0 moved it by +15 and -16 mV at typ. The sink has since grown from 2.4 um to 3.2 um, and those runs were not repeated.
- The OTA can steer its whole tail current (16 uA nominal) either way, about three times the 5 uA trim that those runs needed.
- The loop depends on the gate-bias RC in lnta_couple as its dominant pole. A smaller XRPP/XRPN or XCPP/XCPN raises that pole and costs margin, while a larger one adds margin.
- The slow tail after a code step comes from the lag and the gate pole. A faster settling needs less DC gain or a higher gate pole.

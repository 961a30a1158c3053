# Crossings of passives against transistors

The locked corners move the kit's resistors and MIM capacitors with the MOS corner, so ss always meets high resistance and capacitance (wcs) and ff always meets low (bcs). The passives are a separate process step and can land the other way. The cascode voltages of the core are drops across rppd resistors, so the pairing matters here more than in most blocks.

We run each short bench once at three crossings, outside CI, with `make crossings`. The target writes its own configuration (build/crossings/seiga_crossings.toml) that includes signoff/seiga.toml and adds the corners below, then runs `signoff sim ... BENCH --corner CROSSING --samples 0 -j 1` for ac, noise, sparam, cmfb, testdc, startup, steps and release. Every figure here is from the macro with its extracted core and its other blocks on their schematics, without mismatch.

## Corners

| Crossing | MOS | Passives | vdd | Temperature | iref_scale |
| --- | --- | --- | --- | --- | --- |
| xfast_wcs | ff | wcs | 1.32 V | -40 C | 1.05 |
| xslow_bcs_hot | ss | bcs | 1.08 V | 105 C | 0.95 |
| xslow_bcs_cold | ss | bcs | 1.08 V | -40 C | 0.95 |

In the kit's model library, wcs sets rppd to 286 ohm/sq and rhigh to 1700 ohm/sq with MIM capacitance 10 % high, and bcs sets 234 and 1020 ohm/sq with MIM capacitance 10 % low (typical 260 and 1360 ohm/sq). The HBT corner follows the passives and is unused.

The row stack_fast_hot carries 105 C and 1.08 V of its own, which --corner keeps. So ac also runs once at 105 C and 1.08 V with each crossing's process and passives. At xfast_wcs this is a fourth crossing (ff, wcs, 105 C, 1.08 V), and at the two slow crossings it repeats xslow_bcs_hot.

## Cascode bias at the crossings

Each common source's Vds is the drop across XRCN or XRCP in bias_mirror, below the Vgs of a cascode replica at the unit's density. The drop has two shares. The leg current of two replica fingers (20 uA at typ, PTAT from Iref) gives a share that follows Vdsat, which rises about in proportion to absolute temperature. XRCD between pc and nc adds a current of vdd over rppd, which gives a share that is a resistor ratio of vdd and follows neither the resistor corner nor Iref.

With XRCN = XRCP = R and XRCD = R / beta, each Vds is X I + K vdd, where X = R / (1 + 2 beta) = 4.0 kohm and K = beta / (1 + 2 beta) = 0.152. The hand check below was made before the circuit was built, with the leg current at 20 uA times iref_scale times T / 300.15 K, the rppd corner at 234 or 286 ohm/sq against 260 and the kit's temperature coefficient, a replica offset of -10 mV, and the Vdsat values of the first circuit at the crossings.

| Quantity | ss, bcs, -40 C, 1.08 V | ff, wcs, 105 C, 1.08 V |
| --- | --- | --- |
| rppd factor | 0.892 | 1.118 |
| Leg current | 14.8 uA | 26.5 uA |
| PTAT share | 52.6 mV | 118.3 mV |
| vdd share | 164.2 mV | 164.2 mV |
| pCS Vds | 206.8 mV | 272.5 mV |
| pCS Vdsat | 116 mV | 185 mV |
| pCS margin | 90.8 mV | 87.5 mV |
| pCG margin | 219 mV | 52.0 mV |

Both pCS margins lie between 50 and 93 mV, the window that leaves the pCG 50 mV at the hot crossing, where the pMOS half has about 140 mV over its two Vdsat. A single PTAT drop grows by 2.25 times between these two cases, so it can't hold both. The design failure notes give the attempt before this sizing.

## Results

From one run of `make crossings` on revision a0e330d, with lnta_core, lnta_couple, gain_switches and
test_mux extracted and the bench match at 15 nH. It ran on one core and ended with exit status 0.
Every row is met at every crossing.

| Row | Limit | xfast_wcs | ff, wcs, 105 C, 1.08 V | xslow_bcs_hot | xslow_bcs_cold |
| --- | --- | --- | --- | --- | --- |
| gm | at least 9 mS | 12.16 mS | | 10.55 mS | 9.56 mS |
| gm1_step, gm2_step, gm4_step | within 1.2 dB | 0.23, 0.16, 0.10 dB | | 0.43, 0.34, 0.21 dB | 0.41, 0.31, 0.20 dB |
| gain_table | within 1.2 dB | 0.23 dB (code 1) | | 0.43 dB (code 1) | 0.41 dB (code 1) |
| gain_step | at least 0.5 dB | 1.14 dB (7 to 8) | | 1.11 dB (7 to 8) | 1.11 dB (7 to 8) |
| stack | at least 50 mV | 142.2 mV (pCS) | | 53.3 mV (pCS) | 83.4 mV (pCS) |
| stack_fast_hot | at least 50 mV | | 63.9 mV (pCG) | 53.3 mV | 53.3 mV |
| nf | at most 6 dB | 3.13 dB | | 4.50 dB | 3.47 dB |
| s11 | at most -7 dB | -8.93 dB | | -11.12 dB | -10.86 dB |
| cmfb_pm | at least 50 deg | 68.7 deg | | 69.2 deg | 67.4 deg |
| vocm | within 75 mV | +3.4 mV | | +2.4 mV | -4.5 mV |
| startup | within 75 mV | +3.4 mV | | +2.3 mV | -4.5 mV |
| test_b0 to test_b3 (testdc) | within 10 % | 0.06 % (b0) | | 0.43 % (b0) | 0.78 % (b0) |
| steps_settle | at most 2 us | 0.14 us | | 0.02 us | 0.46 us |
| steps_cm | within 300 mV | -109 mV | | -92 mV | -202 mV |
| steps_supply | at most 1.25 | 1.12 | | 1.03 | 1.04 |
| release_settle | at most 2 us | 0.01 us | | 0.02 us | 0.04 us |
| release_cm | within 300 mV | -109 mV | | -91 mV | -126 mV |
| pd_supply | at most 1 uA | 0.13 uA | | 0.18 uA | 0.07 uA |
| wake | at most 5 us | 2.34 us | | 0.80 us | 1.76 us |

Against the run of revision fb1b872, with only the core drawn and a 22 nH match, the drawn blocks
and the new match take 0.3 dB more NF, 0.6 dB of s11 at xfast_wcs and 1 to 3 % of Gm, the most at
xslow_bcs_cold (Layout note, Gm and the output plates). The stack and bias figures are unchanged.

The stack_fast_hot entries at the slow crossings are the xslow_bcs_hot conditions again. The test rows are nominal testdc figures, held to the 10 % of the test-mode rows by rows that the target adds to its own configuration. pd_supply holds only the typical corner in signoff/seiga.toml, and the crossings hold it to the same 1 uA.

The least stack margin of all is 53.3 mV, the pCS at ss devices, bcs passives and 105 C (xslow_bcs_hot). There the low resistance shortens the PTAT share while the hot devices need their largest Vdsat. The pCG at ff devices, wcs passives, 105 C and 1.08 V keeps 63.9 mV, against 7.7 mV with the first bias. At xslow_bcs_cold the pCS keeps 83.4 mV, against 24.0 mV. The runs of revision 848febc, before power-down, and fb1b872, before the blocks were drawn, gave 53.6, 63.0 and 83.7 mV and 53.3, 63.9 and 83.4 mV. The longest wake is at xfast_wcs, where wcs rhigh at -40 C makes the precharge timer longest.

## Earlier misses

The first bias made each Vds a PTAT current times one rppd resistor. `make crossings` as recorded at revision be4ea8a (schematic core) and the ac bench at the same crossings on revision 343e60d (extracted core) both missed two stack rows. At xslow_bcs_cold the pCS kept 24.0 mV, and at ff, wcs, 105 C and 1.08 V the pCG kept 7.7 mV (extracted core). The bias above replaced it.

## Not run

- rx and testmode, which are long co-simulations whose blocks the short benches cover.
- Mismatch at the crossings, the model and the logic.

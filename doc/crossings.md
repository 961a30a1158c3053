# Crossings of passives against transistors

The locked corners move the kit's resistors and MIM capacitors with the MOS corner, so ss always meets high resistance and capacitance (wcs) and ff always meets low (bcs). The passives are a separate process step and can land the other way. The cascode voltages of the core are I R drops of the external PTAT Iref across rppd resistors, so the pairing matters here more than in most blocks.

We run each short bench once at three crossings, outside CI, with `make crossings`. The target writes its own configuration (build/crossings/seiga_crossings.toml) that includes signoff/seiga.toml and adds the corners below, then runs `signoff sim ... BENCH --corner CROSSING --samples 0 -j 1` for ac, noise, sparam, cmfb, testdc and startup. Every figure here is from the schematic with estimated wire loads, without mismatch.

## Corners

| Crossing | MOS | Passives | vdd | Temperature | iref_scale |
| --- | --- | --- | --- | --- | --- |
| xfast_wcs | ff | wcs | 1.32 V | -40 C | 1.05 |
| xslow_bcs_hot | ss | bcs | 1.08 V | 105 C | 0.95 |
| xslow_bcs_cold | ss | bcs | 1.08 V | -40 C | 0.95 |

In the kit's model library, wcs sets rppd to 286 ohm/sq and rhigh to 1700 ohm/sq with MIM capacitance 10 % high, and bcs sets 234 and 1020 ohm/sq with MIM capacitance 10 % low (typical 260 and 1360 ohm/sq). The HBT corner follows the passives and is unused.

The row stack_fast_hot carries 105 C and 1.08 V of its own, which --corner keeps. So ac also runs once at 105 C and 1.08 V with each crossing's process and passives. At xfast_wcs this is a fourth crossing (ff, wcs, 105 C, 1.08 V), and at the two slow crossings it repeats xslow_bcs_hot.

## Results

From one run of `make crossings` on this revision. It took 2 min 46 s on one core and ended with exit status 2, because two stack rows were missed.

| Row | Limit | xfast_wcs | ff, wcs, 105 C, 1.08 V | xslow_bcs_hot | xslow_bcs_cold |
| --- | --- | --- | --- | --- | --- |
| gm | at least 9 mS | 12.55 mS | 12.74 mS | 10.56 mS | 9.36 mS |
| gm1_step, gm2_step, gm4_step | within 1.2 dB | 0.17, 0.14, 0.10 dB | 0.34, 0.29, 0.20 dB | 0.37, 0.32, 0.21 dB | 0.32, 0.28, 0.19 dB |
| stack | at least 50 mV | 111.0 mV | | 52.7 mV | **24.2 mV (pCS), missed** |
| stack_fast_hot | at least 50 mV | | **18.2 mV (pCG), missed** | 52.7 mV | 52.7 mV |
| nf | at most 6 dB | 2.75 dB | | 4.10 dB | 3.16 dB |
| s11 | at most -7 dB | -8.89 dB | | -11.48 dB | -11.38 dB |
| cmfb_pm | at least 50 deg | 65.5 deg | | 71.3 deg | 68.1 deg |
| vocm | within 75 mV | -0.9 mV | | -4.4 mV | -7.8 mV |
| startup | within 75 mV | -1.0 mV | | -4.4 mV | -7.8 mV |
| test_b0 to test_b3 (testdc) | within 10 % | 0.07 % (b0) | | 0.46 % (b0) | 1.37 % (b0) |

The stack_fast_hot entries at the slow crossings are the xslow_bcs_hot conditions again. The test rows are nominal testdc figures, held to the 10 % of the test-mode rows by rows that the target adds to its own configuration.

## Misses

Both misses are stack margins, and both come from the cascode bias.

- At xslow_bcs_cold the pCS keeps 24 mV of Vds - Vdsat and the nCS 35 mV, against 55 mV at slow_cold (ac). Low resistance and the cold PTAT current both shrink the I R drops that set vcn and vcp, and so the Vds of the common sources. Gm there is 9.36 mS, the lowest of any corner or crossing so far, 4 % above its limit before extraction.
- At ff, wcs, 105 C and 1.08 V the pCG keeps 18 mV and the nCG 40 mV, against 63 mV with bcs passives (stack_fast_hot, ac at fast_cold with its 105 C and 1.08 V). High resistance and the hot PTAT current push vcn up and vcp down, and the cascodes lose what the common sources gain.

The drops come from XRCN and XRCP in bias_mirror, and no sizing of the other blocks moves both cases the right way at once. We did not mend them here, since bias_mirror is being changed for the enable transient. Both cases stay listed in this note until the cascode bias tracks the rppd corner or the stack budget is widened.

## Not run

- rx and testmode, which are long co-simulations whose blocks the short benches cover.
- Mismatch at the crossings, the extracted core (not drawn yet), the model and the logic.
- The steps bench for code changes, which is not in this branch.

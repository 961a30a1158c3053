# Crossings of passives against transistors

The locked corners move the kit's resistors and MIM capacitors with the MOS corner, so ss always meets high resistance and capacitance (wcs) and ff always meets low (bcs). The passives are a separate process step and can land the other way. The cascode voltages of the core are I R drops of the external PTAT Iref across rppd resistors, so the pairing matters here more than in most blocks.

We run each short bench once at three crossings, outside CI, with `make crossings`. The target writes its own configuration (build/crossings/seiga_crossings.toml) that includes signoff/seiga.toml and adds the corners below, then runs `signoff sim ... BENCH --corner CROSSING --samples 0 -j 1` for ac, noise, sparam, cmfb, testdc, startup and steps. Every figure here is from the schematic with estimated wire loads, without mismatch.

## Corners

| Crossing | MOS | Passives | vdd | Temperature | iref_scale |
| --- | --- | --- | --- | --- | --- |
| xfast_wcs | ff | wcs | 1.32 V | -40 C | 1.05 |
| xslow_bcs_hot | ss | bcs | 1.08 V | 105 C | 0.95 |
| xslow_bcs_cold | ss | bcs | 1.08 V | -40 C | 0.95 |

In the kit's model library, wcs sets rppd to 286 ohm/sq and rhigh to 1700 ohm/sq with MIM capacitance 10 % high, and bcs sets 234 and 1020 ohm/sq with MIM capacitance 10 % low (typical 260 and 1360 ohm/sq). The HBT corner follows the passives and is unused.

The row stack_fast_hot carries 105 C and 1.08 V of its own, which --corner keeps. So ac also runs once at 105 C and 1.08 V with each crossing's process and passives. At xfast_wcs this is a fourth crossing (ff, wcs, 105 C, 1.08 V), and at the two slow crossings it repeats xslow_bcs_hot.

## Results

From one run of `make crossings` on this revision. It took 6 min 51 s on one core and ended with exit status 2, because two stack rows were missed.

| Row | Limit | xfast_wcs | ff, wcs, 105 C, 1.08 V | xslow_bcs_hot | xslow_bcs_cold |
| --- | --- | --- | --- | --- | --- |
| gm | at least 9 mS | 12.84 mS | 13.03 mS | 10.82 mS | 9.59 mS |
| gm1_step, gm2_step, gm4_step | within 1.2 dB | 0.15, 0.13, 0.09 dB | | 0.35, 0.30, 0.20 dB | 0.30, 0.26, 0.18 dB |
| stack | at least 50 mV | 110.6 mV | | 52.0 mV | **24.0 mV (pCS), missed** |
| stack_fast_hot | at least 50 mV | | **7.7 mV (pCG), missed** | 52.0 mV | 52.0 mV |
| nf | at most 6 dB | 2.75 dB | | 4.07 dB | 3.14 dB |
| s11 | at most -7 dB | -8.65 dB | | -11.38 dB | -11.14 dB |
| cmfb_pm | at least 50 deg | 72.5 deg | | 73.5 deg | 72.3 deg |
| vocm | within 75 mV | +3.1 mV | | +2.0 mV | -5.6 mV |
| startup | within 75 mV | +3.0 mV | | +1.9 mV | -5.6 mV |
| test_b0 to test_b3 (testdc) | within 10 % | 0.07 % (b0) | | 0.44 % (b0) | 1.35 % (b0) |
| steps_settle | at most 2 us | 0.17 us | | 0.02 us | 0.40 us |
| steps_cm | within 300 mV | -109 mV | | -99 mV | -155 mV |
| steps_supply | at most 1.25 | 1.15 | | 1.03 | 1.02 |

The stack_fast_hot entries at the slow crossings are the xslow_bcs_hot conditions again. The test rows are nominal testdc figures, held to the 10 % of the test-mode rows by rows that the target adds to its own configuration.

## Misses

Both misses are stack margins, and both come from the cascode bias.

- At xslow_bcs_cold the pCS keeps 24 mV of Vds - Vdsat and the nCS 37 mV, against 55 mV at slow_cold (ac). Low resistance and the cold PTAT current both shrink the I R drops that set vcn and vcp, and so the Vds of the common sources. Gm there is 9.59 mS and every other row is met.
- At ff, wcs, 105 C and 1.08 V the pCG keeps 8 mV and the nCG 44 mV, against 53 mV with bcs passives (stack_fast_hot). High resistance and the hot PTAT current push vcn up and vcp down, and the cascodes lose what the common sources gain. Gm there is 13.0 mS.

The cascode voltages are I R drops of the external PTAT current across rppd resistors, as the specification sets for the bias mirror, so they follow the resistor corner while the devices follow the MOS corner. Between these two crossings the I R drop changes by about a factor of two, and the stack at 1.08 V has no room to take both ends with 50 mV each. No device leaves saturation at either crossing and every other row is met there, so we list both cases here rather than keep them as rows. A bias whose cascode drops track the rppd corner (a current made from a resistor of the same kind) would close them, and it is not built.

## Not run

- rx and testmode, which are long co-simulations whose blocks the short benches cover.
- Mismatch at the crossings, the extracted core (not drawn yet), the model and the logic.

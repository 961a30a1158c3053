# Logic bench

seiga_ctrl decodes the gain code into the branch enables in receive and runs the production test sequence, one branch at a time, when test_en rises. Its logic bench runs the RTL in Icarus with its en and sel driving the real-number model of the macro (seiga_lnta_model), so the model's Gm and atest current are checked through the controller as well as the outputs themselves. A second top, the reset test, starts the controller from unknown registers.

Both run with `signoff sim signoff/seiga.toml logic --corner typ`, or `make logic-bench` outside signoff. tb/logic.tcl compiles the RTL, the model and each top with `iverilog -g2012` into the run folder (build/logic outside signoff), runs them with vvp and prints checks, failures and unknown_outputs. It exits non-zero on a compile error, a simulation that stops early or a count that is missing or garbled. The testbench stops itself with an error after 6000 clock cycles, against about 2600 for a full run. Each failed check prints a FAIL line that names its step and its check.

## Stimulus

The clock runs at 32 MHz, the highest that the port table allows. gain changes at the falling edge, half a period from either rising edge. test_en and rst_n are asynchronous and change at fixed offsets from a rising edge, never closer than 2 ns to any edge. The stimulus is fixed, with no random draws. The model reads model/seiga_lnta_typ.params.

## Rules in every cycle

The trace is sampled once a cycle, at the falling edge. In every cycle out of reset, whatever the pins do, we require:

- sel is zero, or one-hot and equal to en.
- en changes only between two cycles in which sel is zero (break before make).

Reset is the only event that may switch en and sel off together.

## Checks

In receive the gain codes give these enables.

| gain | en[3:0] |
| --- | --- |
| 0 | 0000 |
| 1 | 0010 |
| 2 | 0100 |
| 3 | 0110 |
| 4 | 1000 |
| 5 | 1010 |
| 6 | 1100 |
| 7 | 1110 |
| 8 to 15 | 1111 |

A full sequence passes when test_busy rises within 4 cycles of test_en, the slots enable b0, b1, b2 and b3 in that order for 64 cycles each, sel is off in the first and last cycle of each slot and equal to en in between, and test_done then rises with every branch off. The model's atest current, averaged over cycles 32 to 62 of each slot, must lie within 10 % of its share of 1:1:2:4. A return to receive must show the receive enables, with sel, test_busy and test_done low, by the fourth rising edge after test_en falls.

| Step | Stimulus | Checked |
| --- | --- | --- |
| Receive codes | gain 0 to 15 | en unchanged 1 ns after the change, then as in the table above with sel, test_busy and test_done low. The model's 20 log10(Gm(n)/Gm(8)) within 1.2 dB of 20 log10(n/8), and Gm zero at code 0 |
| Sequence | gain 5, test_en held high, gain 3 set in slot 1 | a full sequence, test_done held with every output off for 30 cycles, then the return to receive at code 3 |
| test_en dropped | test_en falls in slot 1 (cycle 30) and in slot 3 (cycle 5) | return to receive, held for 16 cycles, and test_done never |
| test_en glitch | a 20 ns low glitch across a rising edge in slot 2 | test_busy falls, then a full fresh sequence from b0 |
| Reset in a slot | rst_n asserted in slot 2, test_en released in reset | every output low 1 ns after assertion and for 3 cycles of reset. For 40 cycles after release sel, test_busy and test_done stay low, and en shows the receive code from the third rising edge |
| Reset, test_en held | rst_n asserted in slot 1, test_en high throughout | outputs low as above, then a full fresh sequence from b0, since the synchroniser restarts low |
| Short test_en pulses | 32 pulses at gain 7, of 6, 12, 20 and 27 ns (under one period) and 36, 44, 51 and 58 ns (under two), each starting 2, 9, 15 and 23 ns after a rising edge | return to receive, held for 12 cycles, and test_done never |

A pulse shorter than the synchroniser can be missed, or caught by one or two samples. A caught pulse starts a sequence, which is given up as soon as the synchronised level falls. The design must then return to receive in the bound above, never raise test_done, and keep both rules, so no branch is selected while its en changes. Of the 32 pulses, 10 were not caught, 16 raised test_busy for one cycle and 6 for two cycles, with one selected cycle each.

## Reset test

Every register and input of the reset test starts unknown. rst_n is asserted 5 ns into the run, before the first clock edge, and held for 8 cycles. gain and test_en stay unknown for the first 6 of them, which must not reach the outputs. The outputs are sampled 1 ns after assertion, at every falling edge in reset and for 500 cycles after release. In these test_en rises at cycle 20, falls at cycle 150 in the second slot, so the sequence passes through its ABORT cycle, rises again at cycle 153 for a full sequence and falls at cycle 470, so every state of the controller is entered. Each bit of en, sel, test_busy and test_done that is x or z counts in unknown_outputs.

## Results

From `signoff sim signoff/seiga.toml logic --corner typ` on revision ef3bd0c, with the model reading model/seiga_lnta_typ.params as the model bench wrote it from the block runs at typ (revision 52c1962). Earlier runs on revision f8d7242, with provisional parameters, and on revision 0a2ec4b gave the same failure count. After the bias changes of revision 848febc, `make model-params` rewrote the parameter file, and the logic bench on revision 71ec806 and in the CI run of f5cea93 again gave 0 failures of 2844 checks and 0 unknown bits of 5090.

| Figure | Row | Limit | Result |
| --- | --- | --- | --- |
| failures | logic_bench | 0 | 0 of 2844 checks |
| unknown_outputs | logic_reset | 0 | 0 of 5090 output bits |

The first run, on revision 16209cc, failed 8 checks of the break-before-make rule. The fix is described in the Design failures note, section Select open while an aborted branch switches.

## Planted fault

tests/faults/slot_counter_short.patch makes the slot counter wrap at 62, so each slot lasts 63 cycles. On a patched copy of revision 5622424 the bench printed 12 failures (the slot length of each slot in its three full sequences) and no unknown output. signoff's faults check, run on a copy of revision f8d7242 whose configuration held this fault alone, found it caught by logic_bench.

## Not checked

- No gate-level netlist is simulated, and the synchroniser's metastability is not modelled. An asynchronous edge resolves at once in Icarus.
- rst_n is released at one phase only, and no rst_n pulse shorter than a cycle is applied.
- gain changes only at the falling edge. A code that changes close to a rising edge is not checked.
- The model's input-referred noise and output current are not checked.

# Logic bench

seiga_ctrl decodes the gain code into the branch enables in receive, runs the production test sequence, one branch at a time, when test_en rises, and powers the macro down through macro_pd while pd is high. Its logic bench runs the RTL in Icarus with its en and sel driving the real-number model of the macro (seiga_lnta_model), so the model's Gm and atest current are checked through the controller as well as the outputs themselves. A second top, the reset test, starts the controller from unknown registers.

Both benches run with `signoff sim signoff/seiga.toml logic --corner typ`, or `make logic-bench` outside signoff. tb/logic.tcl compiles the RTL, the model and each top with `iverilog -g2012` into the run folder (build/logic outside signoff), runs them with vvp and prints checks, failures and unknown_outputs. It exits non-zero on a compile error, a simulation that stops early or a count that is missing or garbled. The testbench stops itself with an error after 6000 clock cycles, against about 3900 for a full run. Each failed check prints a FAIL line that names its step and its check.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| clk | input | clock, at most 32 MHz |
| rst_n | input | reset, low active, asserted asynchronously and released through two flip-flops |
| pd | input | power-down, high active, asynchronous to clk |
| test_en | input | a rising edge starts the test sequence, and low returns to receive, asynchronous to clk |
| gain[3:0] | input | gain code, registered on clk |
| en[3:0] | output | branch enables to the macro's en pins |
| sel[3:0] | output | test mux selects to the macro's sel pins, zero or one-hot |
| test_busy | output | high while a sequence runs |
| test_done | output | high after a full sequence until test_en falls |
| macro_pd | output | to the macro's pd pin, high from pd rising to the second rising edge after it falls |

## Power-down

pd and rst_n set the two sleep_sync flip-flops asynchronously, and every other register except the reset, test pin and pd_hold synchronisers is cleared with them. en, sel, test_busy and test_done therefore fall at once, and a running sequence is given up without its ABORT cycle, the same as in reset. macro_pd is pd ORed with the second of two pd_hold flip-flops that sample pd, so it rises with pd and falls on the second rising edge after pd falls, the edge that also releases sleep_sync. en shows the receive code of the gain pins from the next edge, so the macro's references start one cycle before any branch is enabled.

Reset alone leaves macro_pd low, so a reset keeps the macro's bias and common-mode loop running with every branch off, as before pd was added. A reset that powered the macro down would turn every reset release into a wake-up, whose common-mode swing the steps rows do not allow. pd still powers the macro down in reset, and pd_hold is cleared by rst_n, so macro_pd follows pd alone there and is known whenever pd is. A pd pulse between two rising edges reaches the macro as it is, while en and sel stay off until the third edge.

The test pin synchroniser is cleared by reset alone and keeps sampling test_en through power-down. A test_en that is still high at wake-up shows no rising edge, so a sequence given up by pd starts again only on a new rising edge. A rising edge of test_en while the macro is powered down is dropped for the same reason.

## Co-simulation

The whole-circuit benches rx, steps, startup and testmode run the RTL through d_cosim (benches/ctrl.inc). Each bench's Vpd source (0 V) drives pd, and macro_pd reaches the macro's pd pin through a kit sg13g2_buf_2 and 50 fF of route, like en. Run at typ on revision afa25e0 (`--samples 0 -j 1`, extracted core, other blocks schematic), before the macro used its pd pin, every figure of the four benches was what it had been on revision 1223d0f, before pd was wired.

## Stimulus

The clock runs at 32 MHz, the highest that the port table allows. gain changes at the falling edge, half a period from either rising edge. test_en, rst_n and pd are asynchronous and change at fixed offsets from a rising edge, never closer than 2 ns to any edge. A second model instance has every branch enabled and branch 3 selected, with its pd on macro_pd, so that only macro_pd can take its outputs to zero. The stimulus is fixed, with no random draws. The model reads model/seiga_lnta_typ.params.

## Rules in every cycle

The trace is sampled once a cycle, at the falling edge. In every cycle out of reset and power-down, whatever the pins do, we require:

- sel is zero, or one-hot and equal to en.
- en changes only between two cycles in which sel is zero (break before make).

Reset and pd are the only events that may switch en and sel off together. In every cycle, reset and power-down included, we also require:

- macro_pd is 0 or 1, and 1 whenever pd is high.
- en and sel are zero while macro_pd is high and in the first cycle after it falls.
- Gm, noise and atest current of both model instances are zero while macro_pd is high.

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
| pd in receive | pd for 20 cycles at gain 8, gain 5 set in power-down | off at once and held, then the wake below at code 5 |
| pd pulse | a 10 ns pulse between two rising edges | en off and macro_pd high at once, macro_pd low again 1 ns after the pulse, then the wake below with macro_pd low |
| pd in a slot | pd for 12 cycles in slot 2, test_en held high through it and for 278 cycles after, then dropped and raised again | off at once, the wake below, test_busy and test_done never while test_en stays high, then a full fresh sequence from b0 |
| pd at a slot change | pd 3 ns after en moves to b1, before its select | as in a slot, held for 80 cycles |
| pd when done | pd while test_done is held | test_done off at once, the wake below and no restart for 40 cycles |
| pd across reset | rst_n asserted in power-down, pd released in reset | macro_pd high through reset while pd is, low from 1 ns after pd falls with en and sel off, then the wake below with macro_pd low after reset release |

Off at once means en, sel, test_busy and test_done low and macro_pd high 1 ns after pd rises, and held so at every falling edge until pd falls. The wake after pd or rst_n is released requires en off after the first two rising edges, with macro_pd high after the first and low after the second where pd was held over an edge (low after both otherwise), and from the third the receive enables with sel, test_busy and test_done low, for 16 cycles or the stated hold. The model instance with every branch enabled must show a Gm above zero from the second edge.

A pulse shorter than the synchroniser can be missed, or caught by one or two samples. A caught pulse starts a sequence, which is given up as soon as the synchronised level falls. The design must then return to receive in the bound above, never raise test_done, and keep both rules, so no branch is selected while its en changes. Of the 32 pulses, 10 were not caught, 16 raised test_busy for one cycle and 6 for two cycles, with one selected cycle each.

## Reset test

Every register and input of the reset test starts unknown. The test runs two controllers on the same clock, rst_n, gain and test_en. The first has pd held low and the second pd high through reset and for 10 cycles after it, both from reset assertion, since macro_pd passes pd on through a reset. rst_n is asserted 5 ns into the run, before the first clock edge, and held for 8 cycles. gain and test_en stay unknown for the first 6 of them, which must not reach the outputs. The outputs are sampled 1 ns after assertion, at every falling edge in reset and for 500 cycles after release. In these test_en rises at cycle 20, falls at cycle 150 in the second slot, so the sequence passes through its ABORT cycle, rises again at cycle 153 for a full sequence and falls at cycle 470, so every state of the controller is entered. Each bit of en, sel, test_busy, test_done and macro_pd of either controller that is x or z counts in unknown_outputs.

## Results

From `signoff sim signoff/seiga.toml logic --corner typ` on revision ef3bd0c, with the model reading model/seiga_lnta_typ.params as the model bench wrote it from the block runs at typ (revision 52c1962). Earlier runs on revision f8d7242, with provisional parameters, and on revision 0a2ec4b gave the same failure count. After the bias changes of revision 848febc, `make model-params` rewrote the parameter file, and the logic bench on revision 71ec806 and in the CI run of f5cea93 again gave 0 failures of 2844 checks and 0 unknown bits of 5090.

With pd, its steps and the rules of every cycle, `tclsh tb/logic.tcl` (the logic bench's command) on revision abba35f gave the figures below. The per-cycle power-down rules account for most of the added checks.

| Figure | Row | Limit | Result |
| --- | --- | --- | --- |
| failures | logic_bench | 0 | 0 of 8288 checks |
| unknown_outputs | logic_reset | 0 | 0 of 11198 output bits |

Copies of revision abba35f with one change each show what the power-down checks catch (tb/logic.tcl on each copy).

| Change | failures | unknown_outputs |
| --- | --- | --- |
| pd taken at the next clock edge instead of asynchronously | 19 | 20 |
| test pin synchroniser cleared in power-down, so a held test_en restarts the sequence | 6 | 0 |
| one sleep_sync flip-flop, so en returns with macro_pd | 10 | 0 |
| macro_pd driven by pd alone, without pd_hold on its fall | 4 | 0 |
| macro_pd from pd_hold alone, so it rises two edges late | 26 | 0 |
| macro_pd held by one pd_hold flip-flop, so it falls with en | 4 | 0 |
| macro_pd also high in reset | 2 | 0 |
| reset left out of the power-down set | 153 | 1054 |
| model that ignores pd | 60 | 0 |

The first run, on revision 16209cc, failed 8 checks of the break-before-make rule. The fix is described in the Design failures note, section Select open while an aborted branch switches.

## Planted fault

tests/faults/slot_counter_short.patch makes the slot counter wrap at 62, so each slot lasts 63 cycles. On a patched copy of revision 5622424 the bench printed 12 failures (the slot length of each slot in its three full sequences) and no unknown output. On a patched copy of revision abba35f (tb/logic.tcl) it printed 16 failures of 8286 checks, the slot lengths of four full sequences, since a fresh sequence now follows the power-down in a slot, and no unknown output. signoff's faults check, run on a copy of revision f8d7242 whose configuration held this fault alone, found it caught by logic_bench.

## Not checked

- No gate-level netlist is simulated, and the synchronisers' metastability is not modelled. An asynchronous edge resolves at once in Icarus.
- rst_n is released at one phase only, and no rst_n pulse shorter than a cycle is applied. pd changes only in the first half of a cycle, 3 to 15 ns after a rising edge.
- No test_en edge is applied while the macro is powered down.
- gain changes only at the falling edge. A code that changes close to a rising edge is not checked.
- The model's input-referred noise and output current are checked only for zero in power-down.

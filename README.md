# Seiga

Seiga is a fully differential, variable-gain low-noise transconductance amplifier (LNTA) for the
2.4 GHz receiver of an industrial wireless sensor chip. It is built on IHP SG13G2 with 1.2 V
sg13_lv MOS and turns the antenna voltage into a differential current for a current-driven passive
mixer. Each leg holds eight complementary cascode units in branches of 1, 1, 2 and 4 units, so the
supply current falls with gain, and a production test mode routes a replica of each branch's
current to an analog pin so a tester finds a dead branch at wafer sort.

```
 50 ohm --[balun]--[series C, shunt L]--+-- inp/inn
  (bench model, outside the IP)         |
            +---------------------------+
            | lnta_couple: input coupling, gate bias, output DC blocks
 iref ---->[bias_mirror]--- vbn, vcn, vcp, vbt, vbp replica current
            |             +---------------[lnta_core]--- 16 units, 64 devices
 en[3:0] ->[gain_switches]-- vcn0..3, vcp0..3  |   outp_i/outn_i
            |                                  +--[cmfb_ota]-- trims vbp, held at code 0
 sel[3:0] >[test_mux]--- replica of branch k --> atest
            |                                        outp/outn --> mixer switches
 clk, rst_n, pd, test_en, gain[3:0] -->[seiga_ctrl]--> en[3:0], sel[3:0], macro_pd -> pd
 pd: bias_mirror and cmfb_ota off, lnta_couple precharges the input gates at wake-up
```

## Results

All figures are from one run of `.ci/run` on a fresh clone of revision 6fc8d9c with an empty HOME,
which ended in SIGNOFF PASS for all five configurations in 1047 s on 8 cores. The four drawn blocks
(lnta_core, lnta_couple, gain_switches and test_mux) are simulated from their extractions (the
merged-finger netlists described below), and bias_mirror and cmfb_ota from their schematics. The
worst corner is named, and mismatch rows give the worst of 30 fixed-seed samples at typ, or at
slow_cold for gm_mc. The datasheet (doc/datasheet.md) gives every row at each corner from the same
run, with the main curves.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| nf | at most 6 dB | 4.47 dB | slow_hot | drawn blocks extracted, noise |
| nf_typ_stretch | at most 4.5 dB | 3.73 dB | typ | drawn blocks extracted, noise |
| gm | at least 9 mS | 9.72 mS | slow_cold | drawn blocks extracted, ac |
| s11 | at most -7 dB | -9.27 dB | fast_cold | drawn blocks extracted, sparam |
| gm1_step, gm2_step, gm4_step | within 1.2 dB | 0.43, 0.33, 0.21 dB | slow_hot | drawn blocks extracted, ac |
| gm1_step_mc, gm2_step_mc, gm4_step_mc | within 1.2 dB | 0.79, 0.47, 0.33 dB | typ, 30 samples | drawn blocks extracted, ac |
| cmfb_pm | at least 50 deg | 62.8 deg | fast_cold | drawn blocks extracted, cmfb with the input pins terminated in 50 ohm to ground (less margin through the match) |
| vocm | within 75 mV | -4.4 mV | slow_cold | drawn blocks extracted, cmfb |
| startup | within 75 mV | -4.4 mV | slow_cold | drawn blocks extracted, startup with logic |
| test_b0 to test_b3 | within 10 % | 0.67 % (b1) | slow_cold | drawn blocks extracted, testmode with logic |
| test_b0_mc to test_b3_mc | within 10 % | -2.39 % (b1) | typ, 30 samples | drawn blocks extracted, testdc |
| rx_typ | at least 9 mS | 11.71 mS | typ | drawn blocks extracted, rx with logic |
| rx_corners | at least 9 mS | 9.71 mS | slow_cold | drawn blocks extracted, rx with logic |
| power | at most 2.6 mW | 2.48 mW | typ | drawn blocks extracted, rx with logic |
| model_gm | within 0.5 dB | +0.0023 dB | slow_cold | model against the macro, drawn blocks extracted |
| logic_bench | 0 failures | 0 of 8288 checks | one run | RTL and model, Icarus |
| logic_reset | 0 unknown outputs | 0 of 11198 bits | one run | RTL, Icarus |
| flow_violations | 0 | 0 | one run | routed seiga_ctrl |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 16.89, 0.329 ns | slow Liberty, 5 % derate | routed seiga_ctrl |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 17.86, 0.109 ns | fast Liberty, 5 % derate | routed seiga_ctrl |
| iip3_stretch | at least -15 dBm | -4.25 dBm | typ | schematic, `make iip3` on 5b9611b, before the bias of this revision, not in CI |
| test_supply (project row) | within 10 % | -0.86 % | fast_cold | drawn blocks extracted, testmode with logic |
| stack (project row) | at least 50 mV | 67.2 mV | slow_hot | schematic reference units at the extracted macro's bias, ac |
| stack_fast_hot (project row) | at least 50 mV | 62.3 mV | ff, 105 C, 1.08 V | schematic reference units at the extracted macro's bias, ac |
| vocm_mc (project row) | within 75 mV | -39.2 mV | typ, 30 samples | drawn blocks extracted, cmfb |
| gm_mc (project row) | at least 9 mS | 9.14 mS | slow_cold, 30 samples | drawn blocks extracted, ac |
| power_mc (stretch) | at most 2.6 mW | 2.656 mW, missed in 2 of 30 | typ, 30 samples | drawn blocks extracted, ac operating point at code 8 |
| gain_table (project row) | within 1.2 dB | 0.43 dB (code 1) | slow_hot | drawn blocks extracted, ac, codes 1 to 8 |
| gain_table_mc (project row) | within 1.2 dB | 0.79 dB | typ, 30 samples | drawn blocks extracted, ac, codes 1 to 8 |
| gain_step (project row) | at least 0.5 dB | 1.11 dB (7 to 8) | slow_hot | drawn blocks extracted, ac, codes 1 to 8 |
| steps_settle (project row) | at most 2 us | 0.72 us | slow_cold | drawn blocks extracted, steps with logic |
| steps_cm (project row) | within 300 mV | -198 mV | slow_cold | drawn blocks extracted, steps with logic |
| steps_supply (project row) | at most 1.25 | 1.11 | fast_cold | drawn blocks extracted, steps with logic |
| release_settle (project row) | at most 2 us | 0.096 us | slow_hot | drawn blocks extracted, release |
| release_cm (project row) | within 300 mV | -129 mV | fast_cold | drawn blocks extracted, release |
| release_settle_mc (project row) | at most 2 us | 1.14 us | typ, 30 samples | drawn blocks extracted, release |
| release_cm_mc (project row) | within 300 mV | +250 mV | typ, 30 samples | drawn blocks extracted, release |
| pd_supply (project row) | at most 1 uA | 0.128 uA | typ (0.222 uA at slow_hot) | drawn blocks extracted, pd |
| wake (project row) | at most 5 us | 1.99 us | slow_cold | drawn blocks extracted, pd |

signoff/pending lists only the blocks still to be drawn (bias_mirror, cmfb_ota and the whole
macro), whose locked rows on their extractions come with their layouts. Every row that runs today
is met. Two mismatch rows are met with little margin since the blocks were drawn: gm_mc by 1.5 %
(9.04 mS on seed 2), and release_cm_mc by 50 mV (210 mV on seed 2), both on revision 0950f59. The
Layout note and the design failure notes give their causes. The stretch row power_mc is missed and
printed, since a stretch row gates nothing. Its 30 samples spread with a sigma of about 3 % (3.1 %
on revision c130943), so the worst lands about 170 uW above the 2.48 mW of the typical die, and the
design failure notes give the analysis. The flow's violations leave out the kit's chip-level
density rules (15 markers on the bare block), which the chip's fill must meet (Logic flow note).

The bias mirror sets every unit's current from thirteen separate finger pairs at the unit's density
and long Iref and pMOS mirrors, so the code-8 supply current spreads with a sigma of 3.1 % at typ
on the project seeds and 2.7 % on seed 2 (ac, 30 samples, revision c130943).
Each cascode bias drop is a PTAT share plus a resistor ratio of vdd, so the stack keeps 50 mV at the
four corners and at the crossings of passives against transistors (`make crossings`, Crossings
note).

The steps bench runs the whole circuit with its logic through reset release with gain 8 and the
changes 8 to 1, 1 to 8, 8 to 4 and 4 to 8. Its rows hold the time until the output common mode is
back within 75 mV of VDD/2 after each change (timed at the macro's en pins), the farthest excursion,
and the supply peak after reset release against the settled code-8 current. It has no mismatch
samples in CI.

The release bench takes a settled code 8 to code 0 for 8 us and back, with the en pins driven
through kit buffer cells and no co-simulation. While no branch is enabled, cmfb_ota holds the trim
of its OTA on the lag capacitor, so the return starts from the code-8 vbp. Its rows hold the
settling and the farthest excursion of the output common mode at every corner and on 30 samples at
typ. Reset release after power-up, or from the operating point, has no trim to hold yet. Under
mismatch it still swings the common mode beyond 300 mV in 13 of 30 samples, by up to 424 mV and for
at most 1.32 us, while every later change stays within 279 mV (steps, 30 samples at typ, revision
a7e2f89, outside CI). The CMFB note lists it as open.

The ac bench takes every gain code from 1 to 8. Each code's Gm stays within 1.2 dB of n/8 of code
8 at every corner and on 30 samples at typ, and each step up is at least 0.5 dB, so the gain table
is monotonic (the least step is 7 to 8, whose ideal is 1.16 dB).

With pd high (from seiga_ctrl's macro_pd) every bias leg, the common-mode loop and its dividers are
off and the iref pin is held at vss, so the macro draws leakage alone. After pd falls, a timer in
cmfb_ota keeps the input gates tied to their bias lines for 1 to 2 us and adds replica current to
vbp, so the supply and the output common mode are back at code 8 within 2 us at every corner. The pd
bench drives pd and the en pins through kit buffer cells, with Iref following pd, and its rows hold
the power-down current at typ and the wake-up at every corner (Power-down note). A reset alone
keeps the macro powered with every branch off.

The planted faults are caught. The branch 2 and 3 selector outputs swapped in gain_switches fail
gm2_step, the leg-P coupling capacitors entered ten times small in lnta_couple fail gm and move the
model's input divider and Gm with the circuit's (signoff/seiga.toml gives the figures), and the
branch 0 selector's vcp input wired to vdd fails test_supply. Each of these patches its block's
schematic and layout script alike and rebuilds the extraction, so LVS still matches and the slip
reaches the simulated netlist. The nCS of unit XP1 drawn without its gate contacts fails lvs of
lnta_core, and the test slot counter one cycle short fails logic_bench.

## Blocks and files

| Block | File |
|---|---|
| lnta_unit | cells/lnta_unit.spice |
| lnta_core | cells/lnta_core.spice |
| lnta_couple | cells/lnta_couple.spice |
| bias_mirror | cells/bias_mirror.spice |
| cmfb_ota | cells/cmfb_ota.spice |
| gain_switches | cells/gain_switches.spice |
| test_mux | cells/test_mux.spice |
| seiga_lnta (macro) | cells/seiga_lnta.spice |
| seiga_ctrl (logic) | rtl/seiga_ctrl.sv |
| lnta_core layout | layout/lnta_core.tcl |
| lnta_couple layout | layout/lnta_couple.tcl, layout/rhigh_layers.py |
| gain_switches layout | layout/gain_switches.tcl |
| test_mux layout | layout/test_mux.tcl |
| shared layout procedures and extraction | layout/place.tcl, layout/extract.tcl |
| seiga_ctrl flow | flow/seiga_ctrl.tcl, flow/config.mk, flow/seiga_ctrl.sdc |

The benches are plain ngspice decks in benches/. Each writes its raw vectors in its run folder, and
a Tcl script in benches/post/ turns them into the figures, with the shared measurements in
benches/measure.tcl. The bench balun and match model is benches/rf_front.inc, and the logic runs
in ngspice through d_cosim and Icarus (benches/ctrl.inc).

## Macro ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | RF input from the match network, DC-blocked inside |
| outp, outn | output | RF current to the mixer switches, DC-blocked inside |
| iref | input | 10 uA at 27 C pushed into the pin, proportional to absolute temperature |
| atest | analog | replica current of the selected branch, into a tester holding VDD/2 |
| en[3:0] | input | branch enables from seiga_ctrl |
| sel[3:0] | input | test mux selects from seiga_ctrl, one-hot or zero |
| pd | input | power-down from seiga_ctrl's macro_pd, high for off (leakage only, iref held at vss) |
| vdd, vss | supply | 1.08 V to 1.32 V |

## Tools

The project needs these tools, all found on the machine image of this team: `signoff` (the
project's sign-off), ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP SG13G2 kit
under `$PDK_ROOT`, Tcl with tcllib and GNU make, for the layout Magic and the klayout module
of `$PYTHON_EXE`, and for the logic flow OpenROAD, Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`. `make plots` also needs gnuplot (the Debian package gnuplot-nox), which CI does not
use. `.ci/run` installs the Debian packages among them (make, tcl, tcllib) and fails
when one of the others is missing.

Only a `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending, which CI prints.

## Set-up and runs

On a fresh machine these two commands do all set-up and work:

```
make rx      # main job: the receive run of the whole circuit with its logic at typical
make test    # tests: measurement tests, then signoff run whole on every configuration, then signoff/pending
```

`.ci/run` runs `make test` and prints its run time. One bench at one corner runs as
`signoff sim signoff/seiga.toml BENCH --corner typ`. These make targets run outside CI and their
results are recorded in doc/:

| Target | Runs | Record |
|---|---|---|
| `make cmfb-poles` | the pole read-outs of the CMFB loop, schematic, fast_cold and slow_hot | doc/cmfb.md |
| `make crossings` | each short bench at the crossings of passives against transistors | doc/crossings.md |
| `make core-compare` | pin capacitance and Gm of the core alone at typ, schematic against two extractions | doc/layout.md |
| `make iip3` | two tones at 2.440 and 2.445 GHz, schematic at typ, IIP3 from line fits over four levels | doc/datasheet.md |
| `make plots` | the datasheet's curves at typ with the drawn blocks extracted, drawn by gnuplot into doc/datasheet/ | doc/datasheet.md |
| `make model-params` | the model bench at typ, its parameter file kept as model/seiga_lnta_typ.params for the logic bench | doc/model.md |
| `make logic-bench` | the logic bench and reset test outside signoff | doc/logic.md |

Four blocks are drawn by Magic scripts on the kit's device generators: the core (lnta_core), the
coupling network (lnta_couple), the gain switches (gain_switches) and the test mux (test_mux).
Every row of the macro runs on their extractions, while bias_mirror and cmfb_ota stay schematic.
`make layout` writes their GDS into build/layout, and `make extracted` writes the netlists that
they are signed off on. Each netlist is Magic's wiring capacitance from the flattened layout, with
each device's fingers merged back into one device and the kit's pre_layout=1. signoff's own
extraction of the core (one device a finger, pre_layout=0) showed less gate capacitance than the
schematic, 512.7 fF against 594.6 fF on each pCS gate pin, where the merged netlist shows 631.9 fF,
and Gm of the core alone 13.45 mS against 13.31 mS on the merged netlist (`make core-compare` at
typ, revision 50d81e1). Each drawn block has its own configuration in signoff/ (drc, lvs and its
own row at every corner on its extraction), and `make layout-png` redraws the pictures in doc/.
The Layout note gives each block's floorplan, matching and wiring.

The coupling network's bottom plates add about 0.16 pF to each input pin, so the bench's match
(benches/rf_front.inc) now has a shunt L of 15 nH in place of 22 nH, which brings s11 at fast_cold
back within its limit. The DC blocks' plate capacitance on the outputs costs 0.7 to 2.9 % of
Gm, the most at slow_cold (Layout note, Gm and the output plates).

`make flow` places and routes seiga_ctrl with the kit's stock OpenROAD flow and prints its
violations and its slack at the slow and fast corners, and `make test` runs it as the bench flow.

The datasheet is doc/datasheet.md. The design notes are in doc/: the drawn core (layout.md), the
CMFB loop (cmfb.md), power-down and wake-up (power_down.md), the crossings (crossings.md), the
real-number model (model.md), the logic bench (logic.md), the logic flow (flow.md), the design
failures met on the way with their causes and fixes (design_failures.md), and the design reviews
with each failing case and the run that covers it (design_review.rst).

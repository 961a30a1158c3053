# Seiga LNTA datasheet

Seiga is a fully differential, variable-gain low-noise transconductance amplifier for the 2.4 GHz
receiver of an industrial wireless sensor chip, on IHP SG13G2 with 1.2 V sg13_lv MOS. It turns the
antenna voltage, taken from a balun and a shunt-L, series-C match, into a differential current for
a current-driven passive mixer. Each leg holds eight complementary cascode units in branches of 1,
1, 2 and 4 units. A branch is switched by its cascode gates while every common-source gate stays on
the input, so the supply current falls with gain and the input match barely moves with code. A
common-mode loop holds the outputs at VDD/2, and in production test a sequencer enables one branch
at a time and routes a replica of its current to the atest pin.

The macro (cells/seiga_lnta.spice) holds the analog blocks, and seiga_ctrl (rtl/seiga_ctrl.sv)
decodes the gain code and runs the test sequence. Four blocks are drawn (the unit array lnta_core,
the coupling network lnta_couple, gain_switches and test_mux), and every figure of the macro below
is simulated on their extractions, with bias_mirror and cmfb_ota on their schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | RF input from the match network, DC-blocked inside |
| outp, outn | output | RF current into the mixer switches, DC-blocked inside |
| iref | input | bias current pushed into the pin, 10 uA at 27 C, proportional to absolute temperature |
| atest | analog | replica current of the selected branch, drawn from a tester that holds the pin at VDD/2 |
| en[3:0] | input | branch enables from seiga_ctrl, CMOS levels, all low holds the common-mode trim |
| sel[3:0] | input | test mux selects from seiga_ctrl, one-hot or zero |
| pd | input | power-down from seiga_ctrl (macro_pd), high for off, the iref pin then held at vss |
| vdd, vss | supply | 1.08 V to 1.32 V |

| seiga_ctrl port | Direction | Description |
|---|---|---|
| clk | input | system or tester clock, 32 MHz at most |
| rst_n | input | asynchronous reset, active low, released synchronously |
| pd | input | asynchronous power-down request, high for off |
| test_en | input | asynchronous test request, synchronised by two flip-flops |
| gain[3:0] | input | enabled units a leg, 0 to 8 (9 to 15 give 8) |
| en[3:0], sel[3:0] | output | to the macro |
| test_busy, test_done | output | sequence running, sequence finished |
| macro_pd | output | to the macro's pd pin |

In receive, gain is decoded into b3 for 4 units, b2 for 2 and b1 for 1, with b0 added only at 8.
In test, each branch in turn gets a slot of 64 clock cycles: en alone in the first cycle, sel with
it in cycles 1 to 62, and en alone again in the last. test_done is held until test_en falls. A
test_en that falls inside a slot keeps that branch enabled for one more cycle with sel off, then
returns to receive.

pd clears en, sel, test_busy and test_done at once and raises macro_pd, which gives up a running
sequence. After pd falls, macro_pd falls on the second rising clock edge and en returns to the gain
code on the third, so the macro's bias starts one cycle before its branches. A sequence given up by
pd starts again only on a new rising edge of test_en. A reset alone keeps the macro powered with
every branch off.

## Operating conditions

| Item | Range |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | -40 C to 105 C |
| Iref | 10 uA at 27 C, proportional to absolute temperature, within 5 % |
| Clock | 32 MHz at most |
| Source | 50 ohm through the balun (k = 0.85) and the match, every element with Q = 10 |
| Load | one sg13_lv_nmos mixer switch a side (W = 40 um in 8 fingers, L = 0.13 um, gate at vdd) into 0.3 V |
| Test pin | held at VDD/2 by the tester |

The corners of the rows are typ (tt, 1.20 V, 27 C, Iref nominal), slow_hot (ss, 1.08 V, 105 C,
0.95 Iref), slow_cold (ss, 1.08 V, -40 C, 0.95 Iref) and fast_cold (ff, 1.32 V, -40 C, 1.05 Iref),
with the kit's worst or best resistors, capacitors and bipolars to match. Mismatch rows take 30
fixed-seed samples at typ.

## Performance

Every row of the specification and of the project, with its value at each corner and the source
of its figure. The macro rows run the whole macro with the four drawn blocks extracted and the
other two on their schematics. The stack rows read Vds - Vdsat from schematic units held at the
extracted macro's bias, and the model, logic and flow rows come from their own benches (notes below the table). Other
runs are the 30 mismatch samples at typ, or a row's own condition (stack_fast_hot at ff, 105 C and
1.08 V). The table is written by `tclsh benches/datasheet.tcl` from the report and values of
`signoff run signoff/seiga.toml` in the CI run of the revision named in its first line, on a fresh
clone with an empty HOME, where every row was met and the run ended in SIGNOFF PASS.

The bench match has a shunt L of 15 nH (benches/rf_front.inc). The drawn coupling network's
bottom plates add about 0.16 pF to each input pin, and with the 22 nH of the earlier sign-off runs
s11 at fast_cold read -6.55 dB (sparam, lnta_core and lnta_couple extracted, revision 1cae33d).
Against the run with the coupling network on its schematic and 22 nH (revision c130943), the drawn
blocks and the retuned match cost 0.25 to 0.35 dB of NF and 0.7 to 2.9 % of Gm (the most at
slow_cold). The Gm is lost in the output split to the DC blocks' plate capacitance (Layout note).

<!-- rows: written by benches/datasheet.tcl from the sign-off run of revision 6fc8d9c -->
| Row | Limit | typ | slow_hot | slow_cold | fast_cold | Other runs | Source | Status |
|---|---|---|---|---|---|---|---|---|
| nf | at most 6 dB | 3.734 dB | 4.474 dB | 3.47 dB | 3.14 dB | - | macro, drawn blocks extracted | pass |
| gm | at least 9 mS | 11.72 mS | 10.75 mS | 9.722 mS | 11.93 mS | - | macro, drawn blocks extracted | pass |
| s11 | at most -7 dB | -9.893 dB | -10.73 dB | -10.44 dB | -9.27 dB | - | macro, drawn blocks extracted | pass |
| gm1_step | at least -1.2, at most 1.2 dB | 0.2811 dB | 0.4259 dB | 0.4029 dB | 0.2459 dB | - | macro, drawn blocks extracted | pass |
| gm2_step | at least -1.2, at most 1.2 dB | 0.2082 dB | 0.3343 dB | 0.3078 dB | 0.1757 dB | - | macro, drawn blocks extracted | pass |
| gm4_step | at least -1.2, at most 1.2 dB | 0.1281 dB | 0.2125 dB | 0.1928 dB | 0.1056 dB | - | macro, drawn blocks extracted | pass |
| gm1_step_mc | at least -1.2, at most 1.2 dB | - | - | - | - | -0.1816 dB to 0.7885 dB (30 runs) | macro, drawn blocks extracted | pass |
| gm2_step_mc | at least -1.2, at most 1.2 dB | - | - | - | - | -0.01631 dB to 0.4729 dB (30 runs) | macro, drawn blocks extracted | pass |
| gm4_step_mc | at least -1.2, at most 1.2 dB | - | - | - | - | -0.03117 dB to 0.3308 dB (30 runs) | macro, drawn blocks extracted | pass |
| cmfb_pm | at least 50 deg | 70.32 deg | 75.17 deg | 73.05 deg | 62.81 deg | - | macro, drawn blocks extracted | pass |
| vocm | at least -75, at most 75 mV | 3.784 mV | 2.541 mV | -4.376 mV | 3.271 mV | - | macro, drawn blocks extracted | pass |
| startup | at least -75, at most 75 mV | 3.784 mV | 2.498 mV | -4.408 mV | 3.271 mV | - | macro, drawn blocks extracted | pass |
| test_b0 | at least -10, at most 10 % | 0.1365 % | 0.3494 % | 0.6672 % | 0.0611 % | - | macro, drawn blocks extracted | pass |
| test_b1 | at least -10, at most 10 % | 0.1385 % | 0.3532 % | 0.6745 % | 0.06088 % | - | macro, drawn blocks extracted | pass |
| test_b2 | at least -10, at most 10 % | 0.05642 % | 0.138 % | 0.2631 % | 0.0261 % | - | macro, drawn blocks extracted | pass |
| test_b3 | at least -10, at most 10 % | -0.09695 % | -0.2446 % | -0.467 % | -0.04355 % | - | macro, drawn blocks extracted | pass |
| test_b0_mc | at least -10, at most 10 % | - | - | - | - | -2.063 % to 2.382 % (30 runs) | macro, drawn blocks extracted | pass |
| test_b1_mc | at least -10, at most 10 % | - | - | - | - | -2.39 % to 2.221 % (30 runs) | macro, drawn blocks extracted | pass |
| test_b2_mc | at least -10, at most 10 % | - | - | - | - | -0.9615 % to 1.199 % (30 runs) | macro, drawn blocks extracted | pass |
| test_b3_mc | at least -10, at most 10 % | - | - | - | - | -0.6442 % to 0.616 % (30 runs) | macro, drawn blocks extracted | pass |
| rx_typ | at least 9 mS | 11.71 mS | - | - | - | - | macro, drawn blocks extracted | pass |
| rx_corners | at least 9 mS | 11.71 mS | 10.74 mS | 9.714 mS | 11.93 mS | - | macro, drawn blocks extracted | pass |
| power | at most 2.6 mW | 2.481 mW | - | - | - | - | macro, drawn blocks extracted | pass |
| model_gm | at least -0.5, at most 0.5 dB | 0.0007924 dB | 0.001675 dB | 0.002349 dB | 0.001693 dB | - | model against the macro, drawn blocks extracted | pass |
| logic_bench | at most 0 count | 0 count | - | - | - | - | RTL and model in Icarus | pass |
| logic_reset | at most 0 count | 0 count | - | - | - | - | RTL and model in Icarus | pass |
| flow_violations | at most 0 count | 0 count | - | - | - | - | routed logic | pass |
| flow_setup_slow | at least 0 ns | 16.89 ns | - | - | - | - | routed logic | pass |
| flow_hold_slow | at least 0 ns | 0.3286 ns | - | - | - | - | routed logic | pass |
| flow_setup_fast | at least 0 ns | 17.86 ns | - | - | - | - | routed logic | pass |
| flow_hold_fast | at least 0 ns | 0.1094 ns | - | - | - | - | routed logic | pass |
| test_supply | at least -10, at most 10 % | -0.5268 % | -0.1518 % | 0.1261 % | -0.8638 % | - | macro, drawn blocks extracted | pass |
| stack | at least 50 mV | 101 mV | 67.17 mV | 92.83 mV | 129.5 mV | - | schematic units at the extracted macro's bias | pass |
| stack_fast_hot | at least 50 mV | - | - | - | - | 62.34 mV to 62.34 mV (1 runs) | schematic units at the extracted macro's bias | pass |
| vocm_mc | at least -75, at most 75 mV | - | - | - | - | -39.24 mV to 27.3 mV (30 runs) | macro, drawn blocks extracted | pass |
| gm_mc | at least 9 mS | - | - | - | - | 9.139 mS to 10.49 mS (30 runs) | macro, drawn blocks extracted | pass |
| gain_table | at least -1.2, at most 1.2 dB | 0.2811 dB | 0.4259 dB | 0.4029 dB | 0.2459 dB | - | macro, drawn blocks extracted | pass |
| gain_table_mc | at least -1.2, at most 1.2 dB | - | - | - | - | 0.1823 dB to 0.7885 dB (30 runs) | macro, drawn blocks extracted | pass |
| gain_step | at least 0.5 dB | 1.129 dB | 1.108 dB | 1.113 dB | 1.135 dB | - | macro, drawn blocks extracted | pass |
| steps_settle | at most 2 us | 0.08814 us | 0.0137 us | 0.7245 us | 0.01243 us | - | macro, drawn blocks extracted | pass |
| steps_cm | at least -300, at most 300 mV | -122.9 mV | -77.34 mV | -197.8 mV | -129.1 mV | - | macro, drawn blocks extracted | pass |
| steps_supply | at most 1.25 | 1.035  | 1.023  | 1.028  | 1.113  | - | macro, drawn blocks extracted | pass |
| release_settle | at most 2 us | 0.078 us | 0.09617 us | 0.02605 us | 0.0115 us | - | macro, drawn blocks extracted | pass |
| release_cm | at least -300, at most 300 mV | -123.7 mV | 82.41 mV | -109.3 mV | -128.8 mV | - | macro, drawn blocks extracted | pass |
| release_settle_mc | at most 2 us | - | - | - | - | 0.01285 us to 1.137 us (30 runs) | macro, drawn blocks extracted | pass |
| release_cm_mc | at least -300, at most 300 mV | - | - | - | - | -138.7 mV to 250.1 mV (30 runs) | macro, drawn blocks extracted | pass |
| pd_supply | at most 1 uA | 0.128 uA | - | - | - | - | macro, drawn blocks extracted | pass |
| wake | at most 5 us | 1.532 us | 1.456 us | 1.991 us | 1.203 us | - | macro, drawn blocks extracted | pass |
<!-- end of rows -->

- model_gm compares the real-number model, with its parameters from block runs at the corner, with
  the macro at code 8 with the drawn blocks extracted (Real-number model note).
- logic_bench and logic_reset run the RTL of seiga_ctrl with the model in Icarus (Logic bench note).
- The flow rows are the routed seiga_ctrl timed at the slow and fast Liberty corners with a 5 %
  derate (Logic flow note). The violations count leaves out the chip-level density rules, which
  the chip's fill must meet.
- The stretch rows are printed and gate nothing, so the table leaves them out. nf_typ_stretch (at
  most 4.5 dB at typ) is met at 3.73 dB in the same run. power_mc (at most 2.6 mW, the ac bench's
  code-8 supply power on the 30 samples at typ) is missed, with 2.357 to 2.656 mW and 2 samples of
  30 above. iip3_stretch (at least -15 dBm) is met at -4.25 dBm by `make iip3`, which CI does not run
  (see Linearity), so CI prints it as not measured.
- gm_mc holds Gm at slow_cold, the corner of least Gm, on 30 samples. The release rows take every
  branch off for 8 us and back on at code 8, with the trim of the common-mode loop held at code 0
  (see Gain changes). The gain-table rows take every code from 1 to 8, and gain_table_mc its 30
  samples at typ.
- pd_supply holds the typical corner. The same pd runs give 0.222 uA at slow_hot, 0.099 uA at
  slow_cold and 0.105 uA at fast_cold.
- gm_mc keeps 9.14 mS in the worst sample against 9 mS, and 9.04 mS on seed 2 (ac, slow_cold, 30
  samples, revision 0950f59, outside CI), so its margin under mismatch is under 2 %.

## Gain changes

Every code from 1 to 8 sets n enabled units a leg, and Gm follows n/8 of code 8 within 1.2 dB at
every corner and over the mismatch samples (rows gain_table and gain_table_mc), with code 1 the
farthest. Each step up is at least 0.5 dB (row gain_step), so the table is monotonic. The least
step is 7 to 8, whose ideal is 1.16 dB.

A gain change moves only the cascode gates of the branches that change, and the common-mode loop
trims vbp for the new load. The output common mode comes back within 75 mV of VDD/2 within 0.72 us
of a change at every corner (steps, slow_cold) and never leaves it by more than 198 mV. While every
branch is off (code 0) the loop has no gain, so cmfb_ota holds the trim of its OTA on its lag
capacitor for about 80 us. A return from code 0 to code 8 after operation settles within 1.14 us and
stays within 250 mV over 30 mismatch samples at typ (release), and within 210 mV on seed 2
(revision 0950f59, outside CI). The positive peak comes from vcn sagging as the four decaps connect,
and it grows with the mismatch of vcp against vdd - vcn, which sets the charge that the decap plates
keep while a branch is off (design failure notes, Release excursion under mismatch with the drawn blocks). Reset release after power-up has no
trim to hold, and it is listed under Limits of the data.

## Power-down

With pd high every bias leg, the common-mode loop and its dividers are off, vbn and vbp sit at the
rails that turn the common sources off, the branch lines are parked and the iref pin is held at
vss. The chip's reference is expected to power down with the macro. What is left is leakage (row
pd_supply, at typ, printed at every corner).

After pd falls, switches across the gate-bias resistors tie the input gates to their bias lines for
about 1 to 2 us, timed by an RC inside the macro, while eight extra replica fingers speed up vbp.
The supply is then within 5 % of its code-8 value and the output common mode within 75 mV of VDD/2
(row wake, at most 5 us at every corner). On the way, the outputs leave vdd and pass close to vss
for about 0.2 us before the loop brings them to VDD/2 (wake-up curve below). Over 30 mismatch
samples at typ the wake takes 1.26 to 2.86 us (pd bench, revision ee3089d, outside CI).


Every curve is at typ, maximum code unless stated, with the drawn blocks extracted, from `make
plots` at the revision in its title.

![Gm and NF against frequency](datasheet/gm_nf.png)

![Gm against code](datasheet/gm_code.png)

![S11 at the 50 ohm port](datasheet/s11.png)

![CMFB loop gain](datasheet/cmfb_loop.png)

![atest and supply current through the test sequence](datasheet/atest.png)

![Supply and output common mode through a power-down](datasheet/wake.png)

![The drawn lnta_core](lnta_core_layout.png)

![The drawn lnta_couple](lnta_couple_layout.png)

![The drawn gain_switches](gain_switches_layout.png)

![The drawn test_mux](test_mux_layout.png)

The CMFB loop is drawn at codes 1 and 8, the two ends of its output pole, and the phase margin row
takes the worst of codes 1, 2, 4 and 8, with each input pin terminated in 50 ohm to ground. Driven
through the balun and match, the margin is smaller and code 4 is the worst code.

## Production test

The four slots take 256 clock cycles, 8 us at 32 MHz and 32 us at the 8 MHz of the testmode bench. The tester reads two currents in each slot. It must average over the
second half of a slot (the benches take cycles 32 to 62). When sel rises, the transmission gate
connects the replica's drain node to the pin, and the pin sees a spike of under 1 ns that grows with
the branch (199, 199, 285 and 414 uA at typ). When sel falls, the pin sees -60 uA for about 0.1 ns.
Both are in the curve above.

| Slot | Branch | atest share | atest at typ | Supply at typ |
|---|---|---|---|---|
| 0 | b0, 1 unit | 1/8 | 25.60 uA | 500.3 uA |
| 1 | b1, 1 unit | 1/8 | 25.60 uA | 500.4 uA |
| 2 | b2, 2 units | 2/8 | 51.15 uA | 727.1 uA |
| 3 | b3, 4 units | 4/8 | 102.14 uA | 1180.7 uA |
| after test_done | none | 0 | 0 | 275.8 uA |

The figures are from the testmode run of `make plots` at revision a7e2f89 (whole circuit with its
logic, extracted core, typ), averaged over cycles 32 to 62 of each slot. The same run at revision
41cc071, with the power-down circuit in, gives the same supply currents within 0.1 uA.

- The atest current of branch k comes from an nMOS replica stack biased from vbn whose cascode gate
  taps the branch line vcn_k at the far end of its run through the core. It therefore screens the
  logic, the gain selectors, the bias mirror and every cascode line, and a branch whose selector is
  stuck or whose line is open shows as a missing or wrong share.
- The replica does not pass through the core's own devices, so a dead core unit is not seen at
  atest. The supply current of each slot screens those devices: in a slot only the enabled
  branch's units conduct, so each slot's step above the idle current must follow 1:1:2:4 too
  (the project row test_supply holds it within 10 %).
- Neither current screens the RF path: the coupling capacitors, the output DC blocks, the gate
  bias resistors and the noise of the units are not tested by this mode.

## Real-number model

The model (model/seiga_lnta.sv) gives Gm(n) = n gu Hin Hout(n) for every code, the input-referred
noise at code 8 and the atest current of each slot. Its parameters come from block runs at the same
corner, each block on its extraction where it is drawn: the core driven at its gates, the coupling
network with the bench source and match, the output network with the load, and one replica stack. The model bench compares its Gm at
code 8 with the macro's at every corner, and the row model_gm in the table above holds the
difference within 0.5 dB. A coupling capacitor entered ten times small moves the model's input
divider and its Gm with the circuit's (the coupling_cap_small entry of signoff/seiga.toml gives
the figures). The Real-number model note has the equations, the parameters and the noise and test
currents beside the circuit's.

## Linearity

IIP3 is taken by `make iip3`: two tones at 2.440 and 2.445 GHz from the 50 ohm port through the
bench front, maximum code, the schematic of every block at typ, four input levels from -40 to
-25 dBm a tone. Lines of free slope are fitted to the tones and to each third-order product over
the four levels, and the intercept is where they meet. The fit is accepted only with slopes within
0.1 of 1 and 0.3 of 3.

`make iip3` on revision 5b9611b gave an IIP3 of -4.25 dBm from the lower product (2.435 GHz) and
-3.96 dBm from the upper one (2.450 GHz), so the row iip3_stretch (at least -15 dBm) is met with
about 11 dB to spare. The fitted slopes were 1.007 for the tones and 2.975 and 2.981 for the
products, and at -40 dBm a tone the products stood 70.4 and 71.2 dB below the tones. The run took
13.5 minutes on one thread (four transients of 62,500 fixed 4 ps steps).

## Limits of the data

- Only capacitance is extracted from the drawn blocks. Rail drop, gate-line resistance and the
  series resistance of the line decaps in gain_switches are not in the signed-off netlists.
- bias_mirror and cmfb_ota are simulated from their schematics, and the wiring between blocks is
  an estimate in the macro's netlist until the macro is drawn.
- The stack rows read Vds - Vdsat from schematic reference units held at the extracted macro's
  bias, because extracted devices can't be read.
- ngspice has no periodic noise analysis. The noise figure is from .noise of the macro with its
  switches held on.
- IIP3 is run at typ on the schematic only, on revision 5b9611b, before the bias of this revision.
- Reset release after power-up, or from the operating point, starts from an untrimmed vbp. Under
  mismatch the output common mode then leaves VDD/2 by more than 300 mV in 13 of 30 samples, by up
  to 424 mV, and is back within 75 mV after at most 1.32 us (steps, 30 samples at typ, revision
  a7e2f89, outside CI). No row holds it, and the common-mode loop note lists it as open.
- The gain-step rows under mismatch hold the typical corner. At slow_cold, outside CI, 30 samples
  give a code-1 error of up to 0.99 dB on the project seeds (revision d80900d) and 1.08 dB on seed 2
  (revision c130943), against 1.2 dB, since the 0.40 dB of nominal error there adds to one unit's
  mismatch.
- A power-down much longer than the 80 us hold time constant of the common-mode trim wakes with an
  untrimmed loop, as reset release does. The pd bench holds pd for 7 us, and no longer power-down
  is simulated.
- The routed seiga_ctrl has no layout-against-netlist comparison, and its timing uses one
  extraction for both corners (Logic flow note).

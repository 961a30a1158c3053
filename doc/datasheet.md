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
decodes the gain code and runs the test sequence. The unit array, lnta_core, is drawn and every
figure of the macro below is simulated on its extraction, with the other blocks on their schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | RF input from the match network, DC-blocked inside |
| outp, outn | output | RF current into the mixer switches, DC-blocked inside |
| iref | input | bias current pushed into the pin, 10 uA at 27 C, proportional to absolute temperature |
| atest | analog | replica current of the selected branch, drawn from a tester that holds the pin at VDD/2 |
| en[3:0] | input | branch enables from seiga_ctrl, CMOS levels |
| sel[3:0] | input | test mux selects from seiga_ctrl, one-hot or zero |
| vdd, vss | supply | 1.08 V to 1.32 V |

| seiga_ctrl port | Direction | Description |
|---|---|---|
| clk | input | system or tester clock, 32 MHz at most |
| rst_n | input | asynchronous reset, active low, released synchronously |
| test_en | input | asynchronous test request, synchronised by two flip-flops |
| gain[3:0] | input | enabled units a leg, 0 to 8 (9 to 15 give 8) |
| en[3:0], sel[3:0] | output | to the macro |
| test_busy, test_done | output | sequence running, sequence finished |

In receive, gain is decoded into b3 for 4 units, b2 for 2 and b1 for 1, with b0 added only at 8.
In test, each branch in turn gets a slot of 64 clock cycles: en alone in the first cycle, sel with
it in cycles 1 to 62, and en alone again in the last. test_done is held until test_en falls. A
test_en that falls inside a slot keeps that branch enabled for one more cycle with sel off, then
returns to receive.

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

Every row of the specification and of the project, with its value at each corner. The netlist
column says where a figure comes from: layout is the macro with its extracted core, schematic a
block simulated from its schematic, and the model, logic and flow rows are marked by their benches
below the table. Other runs are the mismatch samples, or a row's own condition (stack_fast_hot at
105 C and 1.08 V). The table is written by `tclsh benches/datasheet.tcl` from the report and
values of `signoff run signoff/seiga.toml` in the CI run named in its first line.

<!-- rows: -->
<!-- end of rows -->

- model_gm compares the real-number model, with its parameters from block runs at the corner, with
  the macro at code 8 on the extracted core (Real-number model note).
- logic_bench and logic_reset run the RTL of seiga_ctrl with the model in Icarus (Logic bench note).
- The flow rows are the routed seiga_ctrl timed at the slow and fast Liberty corners with a 5 %
  derate (Logic flow note). The violations count leaves out the chip-level density rules, which
  the chip's fill must meet.
- nf_typ_stretch and iip3_stretch are stretch rows, printed and gating nothing. iip3 is not run by
  CI (see Linearity).

## Curves

Every curve is at typ, maximum code unless stated, on the extracted core, from `make plots` at the
revision in its title.

![Gm and NF against frequency](datasheet/gm_nf.png)

![Gm against code](datasheet/gm_code.png)

![S11 at the 50 ohm port](datasheet/s11.png)

![CMFB loop gain](datasheet/cmfb_loop.png)

![atest and supply current through the test sequence](datasheet/atest.png)

![The drawn lnta_core](lnta_core_layout.png)

The CMFB loop is drawn at codes 1 and 8, the two ends of its output pole, and the phase margin row
takes the worst of codes 1, 2, 4 and 8.

## Production test

The four slots take 256 clock cycles, 8 us at 32 MHz and 32 us at the 8 MHz of the testmode bench. The tester reads two currents in each slot. It must average over the
second half of a slot (the benches take cycles 32 to 62). When sel rises, the transmission gate
connects the replica's drain node to the pin, and the pin sees a spike of under 1 ns that grows with
the branch (196, 196, 279 and 407 uA at typ). When sel falls, the pin sees -60 uA for about 0.1 ns.
Both are in the curve above.

| Slot | Branch | atest share | atest at typ | Supply at typ |
|---|---|---|---|---|
| 0 | b0, 1 unit | 1/8 | 25.75 uA | 464.2 uA |
| 1 | b1, 1 unit | 1/8 | 25.75 uA | 464.3 uA |
| 2 | b2, 2 units | 2/8 | 51.45 uA | 691.6 uA |
| 3 | b3, 4 units | 4/8 | 102.71 uA | 1146.5 uA |
| after test_done | none | 0 | 0 | 238.0 uA |

The figures are from the testmode run of `make plots` at revision c729177 (whole circuit with its
logic, extracted core, typ).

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
corner: the extracted core driven at its gates, the coupling network with the bench source and
match, the output network with the load, and one replica stack. The model bench compares its Gm at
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

- Only capacitance is extracted from the drawn core. Rail drop and gate-line resistance are not in
  the signed-off netlist.
- The stack rows read Vds - Vdsat from schematic reference units held at the extracted core's
  bias, because extracted devices can't be read.
- ngspice has no periodic noise analysis. The noise figure is from .noise of the macro with its
  switches held on.
- IIP3 is run at typ on the schematic only.
- The routed seiga_ctrl has no layout-against-netlist comparison, and its timing uses one
  extraction for both corners (Logic flow note).

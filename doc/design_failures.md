# Design failures

Each entry is a failure met while building the transistor circuit or drawing the core, with its
cause and fix. Circuit figures are schematic, from `signoff sim signoff/seiga.toml BENCH --corner
CORNER` on the cells of the time, with `--samples 0` unless a mismatch run is named. Layout entries
come from `signoff run signoff/lnta_core.toml --only drc,lvs,pex` on the layout of `make layout`.

## Gm short of its budget

The first cut gave 9.8 mS at typ and 8.9 mS at slow_cold (ac). One unit into an ideal ground
delivered only 0.86 of its summed gm at 2.44 GHz, because the nCS and pCS output resistance at
L = 0.13 um is only about 7 kohm against the 0.8 kohm of the cascode source. We widened both
cascodes to gm/Id near 12, which gave 9 % more unit current at the output, and raised the unit to
110 uA in eleven fingers (ac: 11.2 mS typ, 9.2 mS slow_cold). A wider nCS at gm/Id near 18 and
coupling capacitors of 6.1 and 12.2 pF then gave 11.9 mS typ and 9.8 mS slow_cold (signoff run),
and the bench match was retuned for the larger input capacitance. Slow_cold stays the tight corner,
because the PTAT Iref gives the units 77 uA there.

## Stack margins at the cascode-bias resistors

With 21 kohm for both cascode voltages, the pCS had 45 mV of Vds - Vdsat at typ and the nCS 39 mV
at slow_cold (ac). The pCS has the larger Vdsat at the same current, so vcp now drops 25 kohm and
vcn 24 kohm. The least margin over the four corners is now 55 mV, at slow_cold (signoff run).

## Bias set by one small finger

The first Iref diode was one nCS finger (0.31 um2) at 10 uA. Over 30 mismatch samples at typ (ac)
Gm ranged from 8.6 to 13.5 mS, since that one finger sets all sixteen unit currents. The Iref pin
now enters a long 8 um2 diode, and a long pMOS mirror feeds 37.5 uA into a four-finger
low-voltage-cascode diode at the unit's density. The four-finger diode first gave 119 uA a unit
instead of 110 uA, so the mirror ratio was trimmed in simulation to 15 to 4.

## CMFB in triode at slow_hot and unstable at fast_cold

The first OTA compared its inputs at 3/4 VDD. At slow_hot its pair was in triode and the output
common mode sat 115 mV high, and at fast_cold the loop had 7 to 9 degrees of margin (cmfb). The
redesign and its poles are in the CMFB note.

## Test replicas near triode

The first replicas ran 87 uA a unit through a 1 um cascode, which left the long replica near
triode and dropped a few tenths of a volt in the mux gate. Testdc showed +2.8 % on branches 0 and 1
at typ and a sigma of 3 % over 30 samples. The replicas now run about 30 uA through a 4 um
cascode, and the sigma is 0.8 % (testdc, 30 samples, typ).

## Logic clock doubled in co-simulation

With separate low and high thresholds, the XSPICE input bridge gave an unknown level between them,
and Icarus took each 0-x-1 as two rising edges, so the test sequence ran twice as fast. Both
thresholds now sit at VDD/2.

## Test benches without an operating point

The DC-blocked pins had no DC path in the first test benches, so the operating point was singular
and ngspice went on from a transient start. Each pin now has 1 Mohm to ground in those benches.

## pCG margin at fast, hot and 1.08 V

One run of each short bench at the crossing of ff devices, 105 C and 1.08 V (`signoff sim ...
--corner fast_cold --at temp=105 --at vdd=1.08`) met every row, but the pCG kept only 47 mV of
Vds - Vdsat (ac). There the PTAT current is highest, so vcp sits lowest, at the lowest supply. We
widened the pCG from 26.4 to 35.2 um, which lowers its Vdsat, and gave its replica fingers in the
bias and the CMFB the same width. The crossing now gives 53 mV (ac), at 1.3 % of Gm at slow_cold,
and it is kept as the project row stack_fast_hot beside the row stack at the four corners.

## Cascode bias collapse at every branch enable

A parked branch line sat at its rail with a 2 pF decap, and enabling it joined that charge to the
shared vcn and vcp through the selector. At reset release at typ vcn fell from 0.78 to 0.07 V and
vcp rose to 1.14 V within a nanosecond. The vbn diode's own cascode hung on vcn, so vbn climbed to
1.03 V and the supply current reached five times its settled value. The output common mode swung
-598/+412 mV and settled after 2.9 us (steps bench, typ, schematic). The rows sampled 20 us later
and passed, so only a bench that reads the code changes at their edges showed it.

We tried three fixes before the one that stands, each on the steps bench at typ,
schematic.

- The mirror's cascode on a line of its own (vcm) alone. The supply peak fell to 1.13 times
  settled, but the four lines still drew 6 pC from 10 uA sources, and the common mode reached
  +531 mV and settled after 3.4 us.
- 8 pF reservoirs on the shared lines and no decap on the branch lines. Every change settled at
  once (+63 mV), but the cascode gates lost their RF ground. A common-mode input of 0.33 V at
  2.44 GHz moved vcn3 and vcp3 by 0.30 and 0.37 V, against 0.022 and 0.038 V with local decaps.
- Local decaps with their far plates switched, so that a decap keeps its charge while parked. With
  fast edges the bootstrap drew its line charge from vdd in 0.1 ns and the supply peaked at 2.5
  times settled. Slowed switch-on edges that differed between the vcn and vcp lines turned the nMOS
  halves on 3 ns early and pulled the outputs 234 mV low. At fast_cold the first inverter's
  shoot-through and the gate area of long weak devices still gave a peak of 1.28.

The fix keeps the local decaps and switches their far plates. A vcn line's decap goes to vdd
through a 120 um pMOS while the branch is on, and to the shared vcp through a weak keeper while it
is off. Because vcp sits about 20 mV from vdd - vcn, the decap holds nearly the same charge in both
states, and an enable lifts the line to its bias with charge from vdd. The vcp lines are the mirror
image, with the far plate on vss or vcn. The mirror's cascode keeps its own line (vcm).

The design review of this fix found three more faults, each mended before it landed.

- The disabling edge closed the clamps before the selectors and plate switches opened, so each
  disable drew up to 5.4 mA for 0.4 ns at typ. The selectors and plate switches now open at once
  and the clamps close a few ns later and slowly, both lines of a branch together.
- Under mismatch vcn + vcp - vdd spread with a sigma of 39 mV, and the lines' own gate load left
  them 38 to 75 mV short after the lift. The vcn and vcp generators now run four fingers at 40 uA
  each instead of one at 10 uA, which settles the lines faster and matches them better, for 86 uW
  at typ (rx).
- The first inverter of each branch and the switch drivers drew a 2.3 mA spike on the en edge at
  fast_cold, a ratio of 1.27 against 1.25. They were made smaller.

On the steps bench every change now settles within 0.64 us, the common mode stays within 171 mV of
VDD/2, and the supply peak after reset release is at most 1.13 times the settled code-8 current, at
all four corners (`signoff sim signoff/seiga.toml steps --corner CORNER --samples 0`, schematic).
For a common-mode input of 0.35 V at 2.44 GHz the lines vcn3 and vcp3 move by 0.025 and 0.040 V,
against 0.022 and 0.038 V before the change (an ac run of the macro at code 8, outside the benches).

The larger vcp generator also moved vcp by a few mV, which took the pCG at fast devices, 105 C and
1.08 V to 49.0 mV of Vds - Vdsat against the 50 mV of stack_fast_hot (ac). XRCP was shortened from
48 to 47.2 um, which gives 53.1 mV there and 54.9 mV for the pCS at slow_cold (ac).

## Stronger CMFB OTA slowed reset release

To halve the spread of the output common mode under mismatch, we tried doubling the CMFB OTA (34 uA
tail, larger pair and mirror) and cutting its lag to a sixteenth of the DC gain, so the crossover
stayed where it was. The spread over 30 samples fell from a sigma of 17.7 to 9.4 mV at typ (cmfb,
schematic). On the steps bench at slow_cold (schematic), though, reset release then left the output
common mode at -295 mV for about 1 us, against -134 mV with the first OTA, because the loop gain
between the lag pole and zero fell, and that is where the loop trims the difference between vbp at
code 0 and at code 8. The first OTA meets vocm_mc, so we kept it. The CMFB note has the mismatch
sources.

## Gate contact pads of the drawn core under the Metal1 space

The first layout of lnta_core failed drc with 640 M1.b violations (Metal1 space 0.18 um), one
between each pair of neighbouring gate contacts in all 64 devices. With conn_gates 0 the kit's
generator gives every poly contact its own Metal1 pad, 0.43 um wide at the 0.51 um finger pitch,
so neighbouring pads are 0.08 um apart. The layout script joined the gates only through their Via1
and a Metal2 strap, which left those gaps open. A Metal1 strap of the pad height now runs along
each gate row, and drc is clean. It joins contacts only, so a finger without its poly contact
still floats and LVS still finds it.

## Output coupling to the cascode sources in the drawn core

On the extracted core the gain step at code 1 grew from 0.20 dB (schematic) to 0.54 dB at typ and
0.64 dB at slow_cold (ac), and over 30 mismatch samples at typ its worst was 1.02 dB against the
1.2 dB limit. In a disabled unit the cascode is off and the CS sits in triode at Vds = 0, so its
gate signal reaches the CG source (xp or xn) through the gate-drain capacitance against the small
channel resistance. The coupling from that node to the output then adds it in phase with the
signal, which gave the seven disabled units at code 1 about 4 % of extra Gm. Each unit coupled
5.45 fF from xp and 3.16 fF from xn to its output, mostly between the Metal1 of neighbouring source
and drain strips, which the kit's generator draws over the whole finger height in the CG devices.

The kit's diffcov shortens a contact about the strip centre, so it cannot keep the vias at the
strip ends. The layout script now trims the shared CG cells instead. Every source and drain strip
keeps its contacts and Metal1 over half of its length, from the end under its own strap, and the
source and drain strips meet end to end. The pCG keeps 5 of 9 contacts a strip and the nCG 2 of 4.
drc and lvs pass.

| Figure (typ unless named) | Before | After |
|---|---|---|
| xp to output, per unit | 5.45 fF | 0.65 fF |
| xn to output, per unit | 3.16 fF | 0.83 fF |
| outp_i, all wiring capacitance | 111.6 fF | 52.9 fF |
| outp_i to outn_i | 6.27 fF | 7.22 fF |
| gm_ms | 11.817 mS | 11.877 mS |
| gm1_err_db | 0.54 dB | 0.28 dB |
| gm1_err_db at slow_cold | 0.64 dB | 0.38 dB |
| gm1_err_db, worst of 30 mismatch samples | 1.02 dB | 0.78 dB |
| core Gm at code 1 | 1.739 mS | 1.679 mS |
| core Gm at code 8 | 13.18 mS | 13.31 mS |

All figures come from extracted runs on the tree of revision 2cdb6f2 and of its parent for the
figures before: `make layout extracted`, the capacitors in the extracted
netlist, `signoff sim signoff/seiga.toml ac --corner CORNER --samples 0 -j 1` (`--samples 30` for
mismatch) and `signoff sim signoff/lnta_core.toml core --corner typ --samples 0 -j 1`. The code 1
figure of the core bench comes from a copy of that testbench with `alterparam code=1`, run from a
configuration that adds it. The schematic gives 1.701 and 13.61 mS for the core. The coupling
between the two outputs rose by 0.95 fF, while the wiring capacitance of each output fell by more
than half.

Contact resistance is not extracted, so its cost is estimated. At the kit's 17 ohm a contact (22 ohm
at the high corner) the fewer contacts add about 0.25 ohm to each pCG node and 0.7 ohm to each nCG
node. Current from the bare half of a strip flows along the silicided diffusion to the contacts,
which adds about 0.5 ohm to each pCG node and 0.25 ohm to each nCG node for an assumed 8 ohm/sq.
About 1 ohm in series with a CG source or drain is small against the 1/gm of the cascode (about
700 ohm) and drops about 0.1 mV at the code-8 unit current of 113 uA.

## signoff's extraction short of gate capacitance

On signoff's own extraction of the drawn core (one device a finger, pre_layout=0) each pCS gate pin
of the first drawing showed 509 fF against 595 fF on the schematic, at typ and code 8 (core bench), although
the drawing only adds wiring. The kit lowers overlap and CV length under pre_layout=0 for an
extractor that adds the gate-to-contact capacitance, and Magic adds none. Our first own netlist kept
Magic's one device a finger with pre_layout=1 and overshot instead (716 fF on gpp, 592 fF on gnp
against 423 fF), because the kit divides a device's fringe capacitance by its ng, so eleven
one-finger devices count eleven times the fringe of the drawn device. layout/extract.tcl now merges
the fingers that share all four nets back into one device of ng fingers with their summed
junctions, with pre_layout=1. That netlist carries the schematic's pin capacitance plus about the
wiring (461 and 632 fF), and both configurations sign off on it. The first figures come from the
core bench on revision b2b86ec's tree, the last from `make core-compare` on revision 50d81e1 (drawn
core note, section Signed-off netlist). All are extracted but for the schematic's.

## Select open while an aborted branch switches

The first run of the logic bench (`signoff sim signoff/seiga.toml logic --corner typ`, revision
16209cc) found that a test pin dropped in the middle of a slot returned seiga_ctrl to receive in a
single clock edge, so sel fell in the same edge in which en went from the branch to the receive
code. A test_en pulse caught by two synchroniser samples did the same after one selected cycle. The
bench counted 8 failures of its break-before-make rule, two from the dropped pin and six from short
pulses. A dropped pin now passes through one ABORT cycle, which keeps the branch enabled with its
select off, as the last cycle of a slot does. The normal sequence is unchanged cycle for cycle, and
the return to receive takes one cycle more.

## Bias references moving every unit together

Over 30 mismatch samples on the project seeds (ac, extracted core, other blocks schematic) the
code-8 supply current had a sigma of 5.3 % at typ, and Gm at slow_cold fell to 8.67 mS. A few small
reference devices set the current of all sixteen units, so their mismatch never averages.

We found the sources from one-sigma steps of delvto, factuo, dl and dw on one device at a time, in
operating points of the ac deck at codes 8 and 0 (typ, extracted core, a deck outside the benches).
A device repeated in the circuit counts once for each copy. The table gives the code-8 supply
current's sigma in percent.

| Devices | Before | After |
|---|---|---|
| vbn diode, nCS fingers | 5.65 (delvto 4.51, dl 3.39) | 2.47 |
| vbn diode, nCG fingers | 0.55 | 0.27 |
| Iref mirror, XMI and XMB | 1.27 and 1.30 | 0.36 and 0.36 |
| pMOS mirror, XMP0 and XMP1 | 0.83 and 0.44 | 0.43 and 0.15 |
| vcm generator XMC2 and its leg XMP4 | 0.86 and 0.31 | 0.84 and 0.15 |
| vcn generator XMC1 and its leg XMP2 | 0.47 and 0.18 | 0.45 and 0.09 |
| vbp replica sink XME0 | 0.20 | 0.20 |
| core nCS, sixteen units | 1.06 | 1.01 |
| all of the above, root sum of squares | 6.2 | 2.95 |
| 30 samples, project seeds | 5.3 | 3.1 |

The dl of the vbn diode (2 nm, 1.5 % of its length) moved the supply by 3.4 %, and one instance
with four fingers drew it once. The diode is now thirteen separate finger pairs at the unit's
density, each with its own mid node. The Iref mirror is 8 um long and the pMOS mirror 2 um, which
costs no current. Each pair carries 10.0 uA at typ, as each finger of the old diode did (40.2 uA
in four, more than the 37.5 uA of its comment), so the code-8 supply rose by 85 uA. Fourteen pairs
would have added about 96 uA, more than the power row leaves to the references.

Three steps of the rework failed first, each on the ac or an operating-point run at the named
corner, extracted core.

- The 2 um XMB gave 6 % more than XMI at typ and 15 % at fast_cold, from its larger Vds (0.61 against
  0.40 V at typ). The 8 um pair mirrors almost exactly, so the first cut gave 103 uA a unit at typ
  and the vcn and vcm legs lost 4 %. XMB is now 3 % wider than XMI, which brings XMP2 back to 42.0 uA
  at typ (41.9 uA before). At the other corners XMP2 now carries 30.0 uA at slow_cold (28.9 before),
  36.4 uA at fast_cold (37.8) and 45.2 uA at slow_hot (44.0).
- XMP1 in 1.5 um fingers against the 1 um fingers of XMP0 gave 3.5 % more current per width than in
  1 um fingers. Every leg of the pMOS mirror now uses one 1 um by 2 um finger.
- A 1 um wide vbt diode at 5 uA raised the OTA tail, whose fingers are 1.6 um wide, from 16.9 to
  17.6 uA at typ and from 10.6 to 12.3 uA at slow_cold. The vbt diode is now one tail finger at 8 uA,
  and the tail carries 16.1 uA at typ and 10.7 uA at slow_cold.

With thirteen pairs the 30 samples give the following (ac, extracted core, other blocks schematic).

| Corner, seeds | Gm mean, sigma, least | Code-8 supply mean, sigma, most | Unit current sigma |
|---|---|---|---|
| typ, project | 11.76 mS, 0.35 mS, 11.18 mS | 2.108 mA, 3.1 %, 2.251 mA | 3.6 % |
| typ, seed 2 | 11.93 mS, 0.32 mS, 10.99 mS | 2.138 mA, 2.7 %, 2.243 mA | 3.1 % |
| slow_cold, project | 9.84 mS, 0.36 mS, 9.21 mS | 1.490 mA, 3.8 %, 1.617 mA | 4.5 % |
| slow_cold, seed 2 | 10.01 mS, 0.33 mS, 9.00 mS | 1.518 mA, 3.3 %, 1.612 mA | 3.8 % |

Gm at slow_cold is 9.96 mS without mismatch, against 9.72 mS before, because the 8 um Iref mirror
keeps more of its typical ratio at the cold corner (XMB 4 % over XMI at slow_cold against 1.7 %
before, 6 % at typ in both). The least Gm of the seed-2 samples, 9.0012 mS,
meets gm_mc by 1 uS. Another 10 % off the Gm deviation would need about eighteen diode pairs, 51 uA
more at typ. The vcm generator's single finger (XMC2) was then the second source.

The cascode bias of the next note removed that generator, since vcm now follows vcn through an RC,
so the diode's cascode gate moves with the units' own and XMC2 and XMP4 are gone. On the merged
circuit with the trim hold (ac, extracted core, other blocks schematic; the project seeds from the
CI run of revision f5cea93, seed 2 from `signoff sim` on the same revision) the 30 samples give:

| Corner, seeds | Gm mean, sigma, least | Code-8 supply mean, sigma, most |
|---|---|---|
| typ, project | 11.84 mS, 0.24 mS, 11.42 mS | 2.065 mA, 2.2 %, 2.169 mA |
| typ, seed 2 | 11.88 mS, 0.26 mS, 11.26 mS | 2.073 mA, 2.4 %, 2.138 mA |
| slow_cold, project | 9.98 mS, 0.24 mS, 9.56 mS | 1.464 mA, 2.7 %, 1.552 mA |
| slow_cold, seed 2 | 10.03 mS, 0.28 mS, 9.39 mS | 1.473 mA, 3.0 %, 1.531 mA |

With the references alone the stretch row power_mc was missed by far. The worst of 30 samples at
typ drew 2.70 mW on the project seeds (5 of 30 above 2.6 mW) and 2.69 mW on seed 2 (9 of 30),
against 2.55 mW without mismatch. The cascode generators (66 against 90 uA) and the common-mode load
and reference of cmfb_ota (24 uA less) then gave current back. On the merged circuit the code-8
power is 2.48 mW at typ without mismatch, and the worst of 30 samples is 2.603 mW on the project
seeds (1 of 30 above 2.6 mW) and 2.565 mW on seed 2 (ac, revision f5cea93). With a sigma of 2.2 to
2.4 % (55 to 60 uW) the worst of 30 lands about 120 uW above nominal, so the stretch row is a coin
toss at 2.48 mW and would need about 2.45 mW to hold on any draw. That is 25 uA less at typ, which
the units can't give without Gm at slow_cold (least of 30 samples 9.39 mS on seed 2) and the
references can't give without a larger sigma. power_mc stays missed, and it gates nothing.

The power-down circuit added devices, and so new draws, to every sample. On revision c130943 the 30
samples at typ draw 2.341 to 2.629 mW with a code-8 supply sigma of 3.1 % on the project seeds (CI
run, 2 of 30 above 2.6 mW) and 2.329 to 2.591 mW with 2.7 % on seed 2 (`signoff sim`). Neither the
switches nor the precharge devices carry current at code 8 except the divider switch XMCS (1.7 mV),
and no cause of the wider spread on the project seeds was isolated beyond the new draws.

## Cascode drops at the crossings of passives against transistors

vcn and vcp were I R drops of the PTAT Iref across rppd, so the Vds of each common source followed
the resistor corner and Iref while its Vdsat followed the devices. With ss devices and bcs passives
at -40 C and 1.08 V the pCS kept 24.0 mV of Vds - Vdsat, and with ff devices and wcs passives at
105 C and 1.08 V the pCG kept 7.7 mV (ac at xslow_bcs_cold and at xfast_wcs with the stack_fast_hot
conditions, extracted core). The drop grows by a factor of 2.25 between the two, while the pMOS half
has only about 140 mV over its two Vdsat at the hot one, so no single drop serves both.

Each drop now has two shares. The leg current of two replica fingers at the unit's density (20 uA
at typ) gives a PTAT share, and XRCD between pc and nc adds a divider current of vdd over rppd to
XRCP and XRCN, which gives a share that is a resistor ratio of vdd. The PTAT share is 4.0 kohm of
Thevenin resistance, sized so that it rises by about 66 mV from the cold crossing to the hot one,
as the pCS Vdsat does (69 mV). The vdd share is 0.152 of vdd, and it follows the room of the stack,
since the CMFB holds each half at VDD/2. The mirror's cascode (vcm) follows vcn through an RC in
place of a leg of its own, and the cascode generators draw 66 uA at typ instead of 90 uA.

| Case (ac, extracted core) | pCS Vds / Vdsat | pCG Vds / Vdsat | Least margin before | Least margin after |
|---|---|---|---|---|
| ss, bcs, -40 C, 1.08 V | 0.198 / 0.114 V | 0.347 / 0.120 V | 24.0 mV (pCS) | 83.2 mV (pCS) |
| ff, wcs, 105 C, 1.08 V | 0.266 / 0.185 V | 0.260 / 0.198 V | 7.7 mV (pCG) | 62.3 mV (pCG) |
| ss, bcs, 105 C, 1.08 V | 0.225 / 0.173 V | 0.312 / 0.183 V | 52.0 mV (pCS) | 52.8 mV (pCS) |
| ff, bcs, 105 C, 1.08 V (stack_fast_hot) | 0.248 / 0.185 V | 0.279 / 0.197 V | 53.1 mV (pCG) | 62.3 mV (pCS) |

The first sizing from the hand estimate (4.0 kohm and 0.143 of vdd) left the pCS 45.0 mV at ss
devices, bcs passives, 105 C and 1.08 V (operating point of the ac deck at xslow_bcs_hot, extracted
core), 9.5 mV short of the estimate. There the offset between the Vsg of the replica pCG and the
unit's grows from 10 to 15 mV, and the vcn leg runs 6 % above the vcp leg, which lifts pc through
XRCD. The vdd share was raised to 0.152. The rppd corner acting on the PTAT share still sets the
least margins at 105 C, the pCS with bcs and ss devices and the pCG with wcs and ff devices.

At fast_cold vcn now sits higher and vcp lower (vcn 0.77 V against 0.71 V), so an enable lifts each
branch line further. The supply peak after reset release rose from 1.13 to 1.16 times the settled
code-8 current, against 1.25 (steps, fast_cold, extracted core).

## Trim hold on the OTA gate alone

The first trim hold put the transmission gate between vinp and the OTA gate, with half-size dummies
and a 0.2 pF MIM to vref as the hold capacitor. Over 30 samples at typ (release, extracted core,
other blocks schematic) vbp stayed within 0.13 mV over the 8 us at code 0, but the common mode took
up to 1.84 us to settle after the return to code 8, against 1.0 us without any hold. The level
shift and the lag capacitor stayed on the outputs, which sit on the load at VDD/2 at code 0, so the
capacitor drifted over its 7.6 us time constant, and after release the loop moved vbp while it
recharged the capacitor. The 0.2 pF also took the fast_cold margin from 67.7 to 63.9 degrees
(cmfb). The switch now lets go of the level shift instead, so the lag capacitor is the hold
capacitor. The worst settling of the same 30 samples fell to 0.48 us, and the switch adds no pole.

## Floating OTA input on the operating point

With the lag capacitor as the hold and no other DC path, vinp on the operating point at code 0 was
set by gate leakage of the input pair and the switch dummies, at 0.594 V against 0.802 V for the
level shift (typ, schematic core), and vbp sat at 0.648 V against 0.724 V. The steps bench starts
from that point in reset, and its reset release drove the common mode to +544 mV for 4.9 us at typ
and -514 to +613 mV for 3.2 to 4.9 us at the other corners (steps, extracted core). A pMOS with its
gate on its source was tried first as the DC path. Its off current (0.1 pA at typ, 7 aA at
slow_cold) did not beat the gate leakage, and vinp still sat 210 mV low at slow_cold. The dummies
are gone, since the 8.1 pF lag capacitor makes their charge negligible, and 9.2 Mohm of rhigh runs
from the level shift to the capacitor, which gives the hold a time constant near 80 us. vinp on the
operating point is now within 0.06 mV of the level shift at all four corners (schematic core), and
the steps rows hold at every corner (0.68 us and -198 mV at slow_cold). The leak path first ended
at vinp, where its own capacitance took the fast_cold margin to 59.8 degrees against 62.8 degrees
on the capacitor side of XRZ (cmfb), where it now ends.

## Wake-up slewed by the vbp replica

The first power-down circuit closed switches across the gate-bias resistors through power-down and
for a timed interval after it, so the gates followed vbn and vbp directly. The pCS gates and their
coupling capacitors then put about 36 pF on vbp, which sat at vdd in power-down. Only the replica
sink (one finger's share) and the OTA pulled it down, and the OTA, tracking the level shift, wound
the lag capacitor up while the output common mode sat near ground. On the pd bench (extracted core,
other blocks schematic) the wake took 2.78 us at typ, 4.47 us at slow_hot and 8.00 us at slow_cold,
where vbp needed about 2 us to reach its bias and the common mode then overshot by 341 mV. Holding
the trim through the precharge kept the lag capacitor out of it (7.24 us at slow_cold), and eight
more replica diodes and sinks at the same density, switched in with the precharge, now pull vbp
down in about 0.4 us at typ.

## vbn overshoot at wake-up

With vcn pulled to vss in power-down, vcm followed it through XRCM, so the cascode of the vbn
diode was still off when the mirror came back. vbnd rose until vcm arrived, and vbn reached
0.79 V against its 0.474 V at typ (pd bench, typ, extracted core). It drove the nCS gates through
the precharge switches, and the vcp leg pulled vcp down to 0.18 V. vcm is now cut from XRCM and
held at vdd in power-down, so the cascodes conduct at once, and vbn rises without overshoot.

## Precharge ending on a slow edge

pre first came from one inverter on the timer's slowly rising RC node, and fell over about 150 ns.
The precharge replicas let go before the sinks, so vbp and the still-connected gates dipped, and the
common mode rose to +480 mV as the switches opened. The wake took 3.49 us at typ (pd bench,
extracted core). Three inverters in a row now give pre a sharp edge, and the wake fell to 1.20 us
at typ. The same bench then stopped at fast_cold with a time step too small at the pre edge under
a 10 ns step limit, and it now runs with a 5 ns limit.

## Weak precharge switches at slow_cold

Switches of 2 um around the gate-bias resistors and one nMOS around XRVBN pass 0.51 to 0.55 V with
1.08 V on their gates at slow_cold, which leaves them barely above threshold (about 66 kohm for the
nCS gate switch). When pre fell, gnp was still 16 mV short of vbn and closed the rest through
50 kohm, so the supply was 5.2 % low 2.8 us after pd fell (pd bench, slow_cold, extracted core,
wake 2.85 us). With 16 um switches, transmission gates on the pCS side and a transmission gate
around XRVBN, the wake at slow_cold fell to 1.85 us. The last entry below tries the gate switches
at 8 um and smaller.

## Operating point lost at code 0

The ac bench at slow_cold found no operating point once the power-down circuit was in (gmin and
source stepping and the transient operating point all failed, extracted core). The original
circuit converged there through dynamic gmin stepping, and ours did or did not as small changes
were made: eight separate precharge pairs failed and one wide pair passed, halved gate switches
failed, and wider cuts under XRLN and XRR1 failed again (operating-point decks of the macro at
codes 0, 8 and 1). The precharge timer node was charged from vdd through 1.4 Mohm, so while gmin
was larger than about 1 uS it sat low, pre was high, the gates were tied to the bias lines and the
precharge replicas were on. The circuit then had to jump to the other state in the last gmin
steps. The timer now drains to a local copy of pd and is filled as pd rises, so out of power-down
its node sits at vss on a driven path, and the same decks converge at slow_cold and fast_cold
without a failed step. The precharge pairs stay one wide pair on each side, and they share one
mismatch draw each, which only matters while pre is high.

## Gate precharge switches and s11

With 16 um switches on the pCS and nCS gates, s11 at fast_cold rose from -10.41 to -9.87 dB
(sparam, extracted core), since each input pin sees the switches' junctions through the coupling
capacitors. Halved, they gave -10.09 dB and a wake of 1.95 us at slow_cold (pd bench), against
1.85 us, but the ac bench at slow_cold then found no operating point at code 0 (see the entry
above, whose timer repair came later and was not tried with the halved switches). Halved once more
they gave -10.24 dB, but the gates were still short of their bias when pre fell and the wake at
slow_cold took 5.44 us. The switches stay at 16 um, and
s11 keeps 2.9 dB of margin at fast_cold.

## vbn strap and dummy gate pads in the drawn test mux

The first layout of test_mux failed drc with 14 M2.b violations (Metal2 space 0.21 um) and 2 M1.b
violations (`signoff run signoff/test_mux.toml --only drc,lvs,pex`, lvs clean). The vbn strap was
drawn at the height of the generator's gate pads, whose top lies only 0.105 um below the Metal2 of
the source strips. Inside one pad the strips are clear of it, but the strap runs on between the pads
and passed straight under every outer strip. It now spans from 0.58 to 0.18 um below the diffusion,
which still overlaps the pads and keeps 0.21 um to the strips. The dummy cascodes had no Metal1
strap over their two gate pads, which sit 0.08 um apart as in the core, and now get the same strap
as the active stacks. drc is clean since.
## Input capacitance of the drawn coupling network

With lnta_couple drawn and extracted, each input pin gained 158 fF of bottom-plate capacitance to
the substrate and about 60 fF of plate fringe to its own gates. On the bench match of the core's
sign-off (22 nH shunt L) s11 at fast_cold rose from -9.87 to -6.55 dB, past the -7 dB limit, and NF
at typ rose from 3.45 to 3.82 dB (sparam and noise, lnta_core and lnta_couple extracted, other
blocks schematic). A smaller shunt L cancels the added capacitance. 16 nH gave -8.61 dB at
fast_cold and 4.46 dB at slow_hot, and 13 nH gave -11.58 dB and 4.56 dB, since the shunt's loss
grows as its inductance falls. The bench now uses 15 nH, which gives -9.32 dB at fast_cold and
4.47 dB at slow_hot, against -9.87 dB and 4.13 dB with the schematic coupling network.

## Floating resistor bodies in the extracted coupling network

Magic's extraction of lnta_couple gave each rhigh body a node of its own, reached only by
capacitors (1.6 to 2.3 fF to vss each). The noise and sparam benches ran, but the pd bench found no
operating point at typ, since gmin and source stepping stopped on a singular matrix at those
nodes (lnta_core and lnta_couple extracted, other blocks schematic). layout/extract.tcl now drops
capacitors on nodes that no device or port touches, 13.7 fF in all for lnta_couple and none for
lnta_core.
## Plate switch strips shorted in the drawn gain switches

The first extraction of gain_switches joined every plate switch's drain to its source, so each
decap ran from its line to vdd or vss and XMNT showed vdd on its drain. The script had asked the
generator for source vias over 40 % of the strips from the bottom (viasrc 40) and drain vias over
40 % from the top (viadrn -40), as the core's script describes its coverage. The kit's generator
centres a positive coverage on the strip and anchors only a negative one at the top, so on the
4 um fingers the two Metal2 straps overlapped the other node's pads by about 0.5 um. The netlist
was read before LVS ran, and LVS then failed the same way. The script now draws the source Via1
itself over the bottom 40 % and leaves the drains at -40.

## Metal spacing and area at small devices in the drawn gain switches

The first layout of gain_switches that passed LVS failed drc (`signoff run
signoff/gain_switches.toml --only drc,lvs,pex`) on four rules:

- M2.b, 100 times: the plate switches' gate strap lay 0.205 um above the drain pads, which the
  generator anchors 0.13 um under the top of the diffusion. The strap now starts 0.015 um higher.
- M2.b at XMIN: on a 0.5 um finger at l = 0.13 um the generator's strip pads come within 0.12 um
  of its own gate pad. XMIN is drawn without strip vias and leaves on Metal1 jogs with Via1 at
  their ends. The first such jogs overlapped and joined enb to vss, which LVS found.
- M2.d, 60 times: the gate pad of a single-finger device at l = 0.13 um is 0.058 um2. Each gets a
  wider Metal2 top above the strips.
- M1.d, 24 times: the strip pads of the 0.3 um fingers are 0.063 um2. Each is widened away from
  the gate.

Later the four-cut stacks on 0.3 um tracks failed V2.c1 (Metal2 end enclosure of Via2), since a
contact of Magic carries no enclosure of its own. The channel pitch went from 0.7 to 0.8 um to hold
a Metal2 pad around each. A bottom-plate stack 0.8 um from a drain column of XMPT then left a notch
that failed M2.b, M3.b and V2.b, and the stack now stands on the drain column.

## Enable edges slowed by the channel of the drawn gain switches

On revision 18afd65 of the drawn gain_switches (its extraction and the extracted core), the output
common mode reached -160.6 mV at reset release (steps bench, typ) and -161.2 mV (release bench, typ),
against -119.2 and -118.7 mV with the same tree and the switches' schematic. The rows hold at
300 mV, but the branch lines and vcn and vcp showed where it came from. At reset release vcn fell
to 0.740 V against 0.758 V and vcp rose to 0.462 V against 0.449 V. The inputs were not the cause.
Revision 8c4054a had en0 51 fF from vcp and vcn0 54 fF from vcn in the band and gave -156.1 mV.
Revision 18afd65 has supply buses on both sides of the inputs, which brought those couplings under
5 fF, and gave -160.6 mV.

We ran the steps bench at typ on copies of the 18afd65 netlist with some capacitors removed:

| Capacitors removed | cm_peak_mv |
|---|---|
| none | -160.6 |
| those on the eight lines | -167.2 |
| all but those on the lines, vcn and vcp | -112.9 |
| those on ens and ensb | -102.3 |
| those on park, parkb, park2, pq and enb | -103.2 |

The branch's own timed nets were the cause. The channel had complementary nets side by side (enb
beside ens, ens beside ensb, park, parkb and park2 in a row), so each slow edge ran beside an edge
of the other sign and both were slowed and skewed. The tracks are now grouped by the direction
they move at an enable (en, ens and parkb, then enb, ensb, park, park2 and pq), with a free track
between groups. On revision d3704d4 the peak is -124.1 mV on the steps bench and -124.8 mV on the
release bench at typ (extracted core and switches), with about the same wiring on each net.

## Gate coupling to the outputs in the drawn coupling network

With lnta_couple drawn and extracted, gm1_err_db at slow_cold rose from 0.394 dB (its schematic) to
0.546 dB, and gm1_step_mc to 1.10 dB in the worst of 30 samples against the 1.2 dB limit (ac,
slow_cold, lnta_core and lnta_couple extracted, revision e4b62b0). The output DC-block rows lay
5 um beyond the pCS rows, and their TopMetal1 top plates (outp_i) faced those of gpp over the
whole row, 3.8 fF in all. The gate voltage drives a current through it into the output that no
code switches off, so it weighs most at code 1. Removing those two capacitors from a copy of the
netlist gave 0.453 dB. The output rows now lie 15 um out, which costs 5600 um2 and leaves no
coupling above 0.1 fF between a gate or input net and an output. gm1_err_db is 0.403 dB and
gm1_step_mc 0.99 dB (revision 9709295, the same runs).

The same runs show Gm at code 8 about 3 % lower than with the coupling network's schematic (9.72
against 10.02 mS at slow_cold) at the same bias, and gm_mc at 9.14 mS against 9 mS. Removing the
capacitors to vss on outp and outp_i from a copy of the netlist restored 10.00 mS. This is the
DC blocks' plate capacitance to the substrate, which the schematic did not carry. It is kept, and
the margin is written down in the layout note (Gm and the output plates).

## Release excursion under mismatch with the drawn blocks

The release rows on 30 samples at typ gave a positive peak of +173 mV with only the core extracted
(CI run of revision c130943). With the drawn blocks the same samples give +250 mV (sample 18,
revision 9709295 and the CI run of revision 6fc8d9c), and +232 and +285 mV with the switches or the
coupling network left on their schematics (revision a10c20a). Each netlist draws its own mismatch,
since the instances differ, so the four runs are four sets of draws of one spread. Seed 2 gives
+210 mV (revision 0950f59). Every run meets the 300 mV limit, with little to spare.

The bias nodes of sample 18 show the cause. At the return to code 8 vcn falls from 0.814 to
0.721 V as the four branches connect their decaps, and the output common mode first dips to
-119 mV and then rises to +246 mV at 0.08 us, as vcn recovers over 0.2 us. Without mismatch vcn
falls to 0.740 V and the peak is +76 mV. In sample 18 vcp sits at 0.450 V, 64 mV above vdd - vcn,
against about 25 mV without mismatch, and the off branch keeps its vcn decap's far plate at vcp.
So each decap connects with a larger charge error and pulls vcn further. This is open. A far plate
kept at vdd - vcn itself, or a larger reserve of charge on vcn at the mirror, would take the
mismatch of the vcn and vcp generators out of the step, and either belongs with the drawing of
bias_mirror.

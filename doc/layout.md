# Layout

Four blocks of the macro are drawn, each by one Magic script in layout/ on the kit's device
generators, with the placement and paint procedures that they share in layout/place.tcl. `make
layout` writes each block's GDS into build/layout, and `make extracted` writes the netlist that
every bench runs on (layout/extract.tcl: Magic's wiring capacitance from the flattened layout, each
MOS device's fingers merged back, the kit's pre_layout=1). Each block also has its own
configuration, which checks drc, lvs and its own row on its extraction with the other blocks on
their schematics. bias_mirror and cmfb_ota are not drawn yet.

| Block | Script | Size (um) | Area (um2) | Own configuration and row |
|---|---|---|---|---|
| lnta_core | layout/lnta_core.tcl | 108.31 by 35.34 | 3827.7 | signoff/lnta_core.toml, gm |
| lnta_couple | layout/lnta_couple.tcl | 282.0 by 287.2 | 80990 | signoff/lnta_couple.toml, nf |
| gain_switches | layout/gain_switches.tcl | 466.4 by 70.0 | 32648 | signoff/gain_switches.toml, gm1_step |
| test_mux | layout/test_mux.tcl | 87.21 by 26.80 | 2337.2 | signoff/test_mux.toml, test_b0 |

The sizes are the bounding boxes of the GDS of revision 0950f59, and the areas the area figures of
signoff's lvs check. Wire resistance is not extracted for any block, and antenna and density rules
are not run.

## Drawn core

lnta_core is drawn by one Magic script, layout/lnta_core.tcl, from the kit's sg13_lv_nmos and
sg13_lv_pmos generators. `make layout` writes build/layout/lnta_core.gds. The block is 108.31 um by
35.34 um (3827.7 um2, the area figure of `signoff run signoff/lnta_core.toml`), and its picture is doc/lnta_core_layout.png.

![lnta_core](lnta_core_layout.png)

### Floorplan

Four device rows hold, from the top, the pCS, pCG, nCG and nCS devices, so each common source sits
next to its own cascode. Every device is drawn as eleven fingers of w/11 (4.8, 3.2, 1.6 and 3.2 um)
at l = 0.13 um, and every row has a one-finger dummy at each end with its gate, source and drain on
its own rail.

The sixteen unit columns are, from the left:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | N3A | P3A | N2A | P2A | N3B | P3B | P0 | N1 | P1 | N0 | P3C | N3C | P2B | N2B | P3D | N3D |

Branches 0 and 1 of leg P mirror those of leg N about the array centre, and the branches of two and
four units are split evenly about it in each leg, so a linear gradient moves both legs alike and
leaves Gm(n)/Gm(8) alone.

- Gates are contacted on one side only: pCS at the top, pCG and nCG towards the channel between
  them, nCS at the bottom. A finger without its contact floats, so LVS sees it.
- The channel carries vcp0 to vcp3, outp_i, outn_i and vcn3 to vcn0 on Metal2. The outputs sit
  between the two branch-3 lines, so both legs see the same neighbours. The vcn lines run on to the
  right-hand edge, where the test mux taps them.
- Inside each device the source and drain fingers are joined by short Metal2 straps over the end
  where the node leaves. The CS source straps run the whole row as the vdd and vss rails, and the CS
  to CG links are a short Metal2 bar at the column centre, away from the pCS gate.
- Metal3 links join each gate strap to its bus and each pCG drain to its nCG drain across the
  channel. n-well taps run along the top and both sides of the pMOS rows, and substrate taps along
  the bottom and sides of the nMOS rows.

### Extraction

Magic extracts capacitance only. The wiring of the main nets, summed from the capacitors of the
netlist that `make extracted` wrote on revision 50d81e1, is:

| Net | Wiring (fF) |
|---|---|
| outp_i, outn_i | 52.9, 54.8 |
| gnp, gnn | 38.6, 44.1 |
| gpp, gpn | 42.4, 47.9 |
| vcn3, vcp3 | 45.4, 43.4 |
| xp, xn of unit XP1 | 10.9, 7.9 |

The source and drain strips of the cascode devices keep their contacts and Metal1 over half of their
length only, from the end under their own strap, so the output does not run beside xp or xn. The
design failure notes give the reason (section Output coupling to the cascode sources in the drawn core). The outer gate bus of each
pair (gpn, gnn) carries about 5 fF more than the inner one because it runs beside the supply strip.

### Signed-off netlist

signoff simulates its own extraction with one device per finger and pre_layout=0. The kit lowers
its overlap and CV length under pre_layout=0 for an extractor that adds the gate-to-contact
capacitance, and Magic adds none of it. The kit also divides each device's fringe capacitance by its
ng, so a finger simulated as a device of its own counts eleven times the fringe of the drawn
eleven-finger device. We compared three netlists of the core with the core bench (benches/core.sp,
the core alone at the macro's bias, one gate pin driven at a time with the outputs held), at typ
and code 8, through `make core-compare` on revision 50d81e1:

| Netlist | gnp (fF) | gpp (fF) | output (fF) | core Gm (mS) |
|---|---|---|---|---|
| schematic | 423.0 | 594.6 | 289.5 | 13.61 |
| signoff's extraction, per finger, pre_layout=0 | 477.0 | 512.7 | 330.3 | 13.45 |
| Magic's wiring, fingers merged, pre_layout=1 | 461.3 | 631.9 | 337.6 | 13.31 |

signoff's own extraction shows 82 fF less on each pCS gate pin than the schematic although the
drawing only adds wiring, so the core is signed off on the third netlist. `make extracted` writes it
(layout/extract.tcl): Magic's flat extraction of the GDS, with the fingers of each device that share
all four nets merged back into one device of ng fingers with their summed junctions, and
pre_layout=1. Both configurations name it as the core's extracted netlist. Its pin capacitances
exceed the schematic's by about the wiring (38 fF on gnp, 37 fF on gpp). On the layout before the
cascode contacts were trimmed, a run of the same bench on a per-finger netlist with pre_layout=1
gave 591.8 and 716.2 fF and 13.00 mS, which is the per-finger fringe counted eleven times. That
netlist was not kept.

### Gain steps

The output coupling to the cascode sources first raised gm1_err_db at typ from 0.20 dB on the
schematic to 0.54 dB, and to 1.02 dB in the worst of 30 mismatch samples, because disabled units
leaked their gate signal to the output through it. With the trimmed cascode contacts it is 0.28 dB,
and 0.78 dB under mismatch. The design failure notes give the runs.

### Layout fault

tests/faults/ncs_gate_contact.patch draws the nCS of unit XP1 without its gate contacts. lnta_core's
configuration rebuilds the layout with it and expects lvs to fail, which it did in the CI run of
revision a63fd4e. On a patched copy of revision b2b86ec (`make layout`, then
`signoff run signoff/lnta_core.toml --only drc,lvs`) lvs failed with 42 nMOS in the layout against
32 in the schematic and drc passed.

### Not covered

- Wire resistance is not extracted (the configurations keep parasitics "c"), so neither the rails'
  drop nor the gate lines' series resistance is in the signed-off netlist.
- Antenna and density rules are not run by the sign-off.

## Drawn coupling network

lnta_couple is drawn by layout/lnta_couple.tcl from the kit's cap_cmim, rhigh, sg13_lv_nmos and
sg13_lv_pmos generators. The block is 282.0 um by 287.2 um (80990 um2, the area figure of
`signoff run signoff/lnta_couple.toml --only drc,lvs,pex` on revision 9709295), and its picture is
doc/lnta_couple_layout.png.

![lnta_couple](lnta_couple_layout.png)

### Floorplan

The 54 capacitor units sit in eight rows of seven 30 um units on a 31.8 um pitch. Leg P lies above
the block's horizontal centre line and leg N below it, each the mirror image of the other, so both
legs see the same parasitics. From the centre line outwards each leg holds its nCS coupling row
(7 units), two pCS coupling rows (7 and 6 units, the gap at the pin edge) and, 15 um further out,
its output DC block (7 units), which keeps the outputs off the gate rows (Gate coupling to the
outputs, below).

- The bottom plates (Metal5) are joined by a Metal5 bridge below each row centre and leave at the
  left edge, which is the pin side: inp and inn on a Metal5 strap that joins the three input rows
  of a leg, outp and outn on their own rows.
- The top plates are joined by a TopMetal1 bridge above each row centre, so the two bridges never
  overlap between units. It runs on to the right edge, which faces the core, and drops there to a
  Metal2 pin for gnp, gpp, gnn, gpn, outp_i and outn_i.
- Between the array and the right edge each gate row also drops to a Metal3 riser that runs to the
  bias resistors and precharge switches at the centre line.
- The four rhigh resistors lie in one group of six across the centre line, from the top a dummy,
  gpp, gnp, gnn, gpn and a dummy, inside one substrate guard ring. Their gate ends face the array
  and their bias ends face the core. The dummies are tied to the ring at both ends.
- The precharge switches are stacked above the resistors for leg P and mirrored below them for leg
  N, each in its own guard ring. Shared Metal3 lines for vbn, vbp, pre, preb, vss and vdd run
  through both stacks, and vbn, vbp, pre, vdd and vss leave on Metal2 at the right edge beside the
  centre line. The inverter for preb is drawn without rings (its 0.15 um devices leave no room for
  Via1 inside one) and has a 1 um tap beside each device.

Magic writes rhigh without its nSD and EXTBlock layers, so layout/rhigh_layers.py adds both over
the resistor bodies in the GDS after `gds write`, grown by 0.18 um as the kit's own output rules
draw them. Without them neither KLayout's DRC nor Magic's extraction of the GDS sees a resistor.

### Extraction

The pin and gate capacitances, summed from the capacitors of the netlist that `make extracted`
wrote on revision 9709295, are (the floating resistor-body nodes described below aside):

| Net | Wiring (fF) | To vss (fF) | Largest couplings (fF) |
|---|---|---|---|
| inp, inn | 225.4 | 161.4 | 39.9 to gpp, 20.9 to gnp |
| gnp, gnn | 58.8 | 13.0 | 20.9 to inp, 14.4 to gpp, 6.1 between gnp and gnn |
| gpp, gpn | 87.3 | 27.8 | 39.9 to inp, 14.4 to gnp, 4.1 to vbp |
| outp, outn | 82.9 | 63.6 | 19.3 to outp_i |
| outp_i, outn_i | 42.8 | 23.5 | 19.3 to outp, none above 0.1 to a gate or input |
| vbn, vbp, pre | 27.1, 47.6, 39.7 | 8.1, 10.4, 13.6 | |

The two legs extract to the same values. The input pins carry the bottom plates' substrate
capacitance that the kit's cap_cmim model leaves to the extraction, and the couplings from each
input to its own gates are plate fringe in parallel with the coupling capacitors. Every capacitor line is a 30 um cap_cmim as in the schematic, the resistors are rhigh of
w = 0.5 um and l = 18.4 um (the kit's b defaults to 0), and the MOS sizes are those of the
schematic. Magic also gives each resistor body a node of its own that only capacitors reach (about
2 fF to vss each, 13.7 fF in all), which left the pd bench without an operating point, so
layout/extract.tcl drops capacitors on nodes that no device or port touches. The core's netlist
keeps the same capacitors.

### Gate coupling to the outputs

With the output rows 5 um beyond the pCS rows, the TopMetal1 of the gpp and outp_i plates faced
each other over the whole row and coupled 3.8 fF. The gate voltage then drives a current into the
output that no code switches off, so it weighs most at code 1: gm1_err_db at slow_cold rose from
0.394 dB with the schematic coupling network to 0.546 dB, and gm1_step_mc reached 1.10 dB in the
worst of 30 samples against 1.2 dB (ac, slow_cold, lnta_core and lnta_couple extracted, revision
e4b62b0). The output rows now lie 15 um out, which leaves no coupling above 0.1 fF between a gate
or input net and an output, and gives 0.403 dB and 0.99 dB (revision 9709295, the same runs).

### Gm and the output plates

Gm at code 8 falls by about 3 % with the drawn coupling network, from 10.02 mS with its schematic
to 9.72 mS at slow_cold (ac, lnta_core extracted, revision 9709295). The gate dividers hardly move
(the model bench at slow_cold read hin_pp 0.966 on revision 77b2223, against 0.968 with the
schematic coupling network on revision afab446). The loss is the DC blocks' plate capacitance to
the substrate: with the 63.6 fF on outp and the 23.5 fF on outp_i removed from a copy of the
netlist, Gm returns to 10.00 mS, and each on its own is worth about 1.9 % and 0.8 %. The bottom
plates sit on the pin side as planned, and placing them on outp_i instead would move the same
capacitance to a node of about the same weight. The model bench at slow_cold puts the loss in the
output split, Hout(8) 0.855 against 0.880 with the network's schematic, while Hin moves by 0.2 %
(revision 0950f59). gm_mc keeps 9.14 mS in the worst of 30 samples at slow_cold against 9 mS
(revision 9709295), and 9.04 mS on seed 2 (revision 0950f59), so the row now has under 2 % of
margin under mismatch. The macro's own wiring to outp and outn will take more of it, so the output
capacitance is an input to the macro's floorplan.

### Match network

The bottom plates add about 0.16 pF to each input pin, so with the bench match of the core's
sign-off (22 nH shunt L) s11 at fast_cold rose to -6.55 dB against the limit of -7 dB (sparam,
fast_cold, lnta_core and lnta_couple extracted). The shunt L of benches/rf_front.inc is now 15 nH,
which cancels the added pin capacitance (design failure notes, section Input capacitance of the
drawn coupling network).

### Own row

`signoff run signoff/lnta_couple.toml -j 2` on revision 77b2223 (lnta_couple extracted, the core
and the other blocks schematic) passed drc, lvs, pex and the nf row, with 3.55 dB at typ, 4.26 dB
at slow_hot, 3.23 dB at slow_cold and 2.96 dB at fast_cold.

### Coupling fault

tests/faults/coupling_cap_small.patch enters the leg-P coupling units at 9.5 um in the schematic
and sets the layout script's coupling_unit to 9.5 um, and its entry in signoff/seiga.toml rebuilds
the extraction. On a patched copy of revision a53bdbb, `make extracted` wrote 20 units of 9.5 um on
gnp and gpp, lvs of lnta_couple passed, and Gm at slow_cold fell to 8.32 mS against 9.72 mS clean
(ac, slow_cold, every drawn block extracted). The model bench on the same copy read hin_np 0.674
and hin_pp 0.739 (0.954 and 0.966 clean) and a model Gm of 8.44 mS.

## Drawn gain switches

gain_switches is drawn by one Magic script, layout/gain_switches.tcl, from the kit's sg13_lv_nmos,
sg13_lv_pmos and cap_cmim generators. `make layout` writes build/layout/gain_switches.gds. The block
is 466.40 um by 70.00 um (32648 um2, the area figure of `signoff run signoff/gain_switches.toml`
on revision d3704d4), and its picture is doc/gain_switches_layout.png.

![gain_switches](gain_switches_layout.png)

### Floorplan

One Magic cell, gain_branch, holds a whole branch and is placed four times side by side, branch 0
on the left. From the bottom, a branch cell holds the vss and vdd rails, a tap strip, one row of
devices, a channel of Metal2 tracks (one for each inner net and port) and the four decap units.
The row is, from the left:

| Group | Devices |
|---|---|
| pMOS | XMNT, XMNP |
| nMOS | XMNN, XMNO, XMNK, XMIN, XMSN, XMTN, XMQN1, XMQN2, XMRN, XMUN, XMPN, XMPT |
| pMOS | XMIP, XMSP, XMTP, XMQP1, XMQP2, XMRP, XMUP, XMPK, XMPO, XMPP |

- The two vcnk units lie over the left half of the cell and the two vcpk units over the right
  half. Each line's plate switch (XMNT, XMPT) sits under its own units, and both plates of the
  units reach their tracks straight above it, so the decap current does not run along a track.
- Every device terminal is one Metal3 column. vdd and vss terminals drop to the rails, and every
  other terminal rises to its track. Single-finger devices take their source and drain out
  sideways on short jogs at the bottom of the diffusion, so the three columns of a device never
  meet. The plate switches are strapped as the core's devices are, with the drains over the top
  40 % of the fingers and the sources over the bottom 40 % (Via1 drawn by the script, since the
  generator's coverage is centred or anchored at the top). They have five source and four drain
  columns of 0.72 um with four-cut vias, and the bottom plate's stack stands on a drain column.
- The two units of a line abut, so their Metal5 bottom plates (tn, tp) join, and one TopMetal1
  plate spans both top plates. The top plate is the line (the first node of the schematic's
  cap_cmim), so the switched bottom plate lies between the line and the substrate. The bottom plate
  drops to its track on a Metal5 tab. The top plate comes down through TopVia1 on a Metal5 island
  below the bottom plate's edge, clear of the MIM's Via4 keep-out, and Via2 to Via4 have four cuts.
- The n-well of each pMOS group reaches down over an n tap, and each nMOS group has a substrate
  tap. Both taps reach their rail on Metal1 under the other rail.

The channel holds, from the bottom, en, ens and parkb, then enb, ensb, park, park2 and pq, then
vcn and vcp, then tp and vcpk, then tn and vcnk, with a free track between groups. Each group moves
one way at an enable, so no timed edge runs beside an edge of the other sign (Gain steps below).

### Connection band

A band of Metal2 buses runs the whole width under the four cells. From the top it holds vss,
vcp0 to vcp3, vcn3 to vcn0, vdd, vcn, vcp, vss and en0 to en3. The eight lines are 1 um wide and
the other buses 0.3 um, all 0.4 um apart. The five ports of a branch (vcn, vcp, en, vcnk, vcpk)
leave its cell at the left on Metal3 columns, which cross the whole band and land on the bus
that the connection table at the top of the script names for them. Any port can land on any bus,
the supplies included, so a wiring slip between the blocks is one entry of the table. The line
ports are 0.72 um wide with four-cut vias at both ends.

The lines leave on the right edge in the order of the core's channel (vcp0 at the top, vcn0 at the
bottom), and vcn, vcp and en0 to en3 enter on the left. vdd and vss are labelled on the rails,
which join the supply buses in the left margin.

### Matching and wiring

The four branches are one cell, so every line sees the same selector, decap and channel. Every line
runs the whole band between two neighbours at the same spacing (vss lies above vcp0 and vdd below
vcn0), and the vcn and vcp inputs lie between supply buses, away from the lines and the enables.
The wiring of the main nets, summed from the capacitors of the netlist that `make extracted` wrote
on revision d3704d4, is:

| Net | Wiring (fF) |
|---|---|
| vcn0 to vcn3 | 144.2 to 144.5 |
| vcp0 to vcp3 | 152.8 to 153.1 |
| vcn, vcp | 219.3, 222.6 |
| en0 to en2, en3 | 133.5 to 133.7, 96.6 |
| tn, tp of each branch | 55.1 to 55.2, 43.7 to 43.9 |
| ens, ensb of each branch | 25.4, 32.6 |
| park, parkb, park2 of each branch | 16.8, 14.0, 15.9 |

About 104 fF of the input wiring lies between vcn and vcp, and most of the rest goes to the supply
buses beside them. Each line couples about 52 fF to each neighbour in the band. en3 is the lowest
bus and has one neighbour.

### Extraction

layout/extract.tcl is used as it stands. The cap_cmim units pass as Magic writes them, top plate
first, with w = l = 25.5 um as in the schematic, and the 268 MOS fingers merge back into the
schematic's 96 devices with the same w, l and ng.

### Gain steps and code changes

The row of the block's own configuration, gm1_step, holds at every corner on the extraction
(ac bench, no mismatch, revision d3704d4, the other blocks from their schematics):

| Corner | gm1_err_db |
|---|---|
| typ | 0.201 |
| slow_hot | 0.341 |
| slow_cold | 0.306 |
| fast_cold | 0.165 |

On the whole macro at typ (signoff/seiga.toml, no mismatch, revision d3704d4, extracted core) we
ran each bench that the block touches once with the extracted switches and once with their
schematic:

| Figure | Extracted | Schematic |
|---|---|---|
| ac gm (mS), gm1_err_db, gm2_err_db | 11.857, 0.277, 0.205 | 11.857, 0.277, 0.205 |
| steps settle_us, cm_peak_mv, idd_peak_ratio | 0.014, -124.1, 1.035 | 0.013, -119.2, 1.067 |
| release settle_us, cm_peak_mv | 0.013, -124.8 | 0.012, -118.7 |
| pd idd_pd_ua, wake_us | 0.128, 1.502 | 0.127, 1.502 |
| testmode idd_err_pct (test_supply) | -0.53 | (not run) |
| testdc b0_err_pct to b3_err_pct | 0.138 to -0.097 | (not run) |

The steps and release waveforms were read at every en edge with vcn, vcp and the saved branch
lines. The extracted switches pull vcn and vcp a little further at each enable. At reset release
vcn falls to 0.741 V against 0.758 V and vcp rises to 0.458 V against 0.449 V, and both are back
within 1 mV of their settled 0.806 and 0.419 V long before the next change. The lines of the
switches now undershoot less when they park or lift (vcn0 dips to -54 mV against -125 mV at
enable, and vcp0 to 0.349 V against 0.264 V when branch 0 is turned off at 8 to 1). The design
failure notes give the channel order that brought the common-mode peak within about 6 mV of the
schematic's.

### Circuit faults

Both circuit faults of the block change one entry of the connection table and the matching line
of the schematic, so lvs still passes and the slip reaches the extraction. The configuration
rebuilds the block with `make extracted` (and `make logic` for the testmode bench). On patched
copies of revision d3704d4, `make extracted` rebuilt gain_switches alone, `signoff run
signoff/gain_switches.toml --only lvs -j 1` passed, and at typ:

- branch_selectors_swapped (branch 2 and 3 lines exchanged) gave gm2_step +6.15 dB and gm4_step
  -5.82 dB on the ac bench.
- vcp0_parked (branch 0's vcp input on vdd) gave test_supply -92.5 % on the testmode bench.

### Not covered

- Wire and via resistance is not extracted. From the kit's typical figures in Magic's extraction
  rules (88 mohm a square on Metal2 to Metal5, 9 ohm a Via1 to Via4 cut and 2.2 ohm a TopVia1
  cut), a decap sees about 19 ohm from its top plate to the band and about 8 ohm from its bottom
  plate to the plate switch, besides the switch's own 15 ohm. The band line adds about 10 ohm for
  branch 3 and 41 ohm for branch 0, which has the longest run to the right edge. At 2.44 GHz the
  decap is 33 ohm, so the RF ground of the cascode gates is weaker than the signed-off netlist
  shows, most of all on branch 0.
- The block is long (466 um) because the four branches sit side by side under their decaps. The
  macro's floorplan decides where the lines meet the core's channel.

## Drawn test mux

test_mux is drawn by layout/test_mux.tcl from the kit's sg13_lv_nmos and sg13_lv_pmos generators,
and `make layout` writes build/layout/test_mux.gds. The block is 87.21 um by 26.80 um (2337.2 um2,
the area figure of `signoff run signoff/test_mux.toml --only drc,lvs,pex`), and its picture is
doc/test_mux_layout.png.

![test_mux](test_mux_layout.png)

### Floorplan

The replica array takes the left 59.4 um and the logic the rest. Each replica stack is one column,
with its current source XMS (two 2.6 um fingers at l = 2 um, gates contacted at the bottom) under
its cascode XMC (two 2 um fingers at l = 0.13 um, gates contacted at the top). The middle strips of
the two devices are the stack's inner node and are joined by a short Metal1 bar. The ten columns
sit at a 5.6 um pitch, from the left:

| Column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Stack | dummy | XR3A | XR2A | XR3B | XR0 | XR1 | XR3C | XR2B | XR3D | dummy |

The four branch-3 stacks sit at 8.4 and 19.6 um on either side of the array centre and the two
branch-2 stacks at 14 um, so their centroids fall on the centre. The branch-0 and branch-1 stacks
are the two columns next to it, 2.8 um to the left and right. A linear gradient therefore leaves
branches 2 and 3 at the centre's current and moves branches 0 and 1 by equal and opposite amounts,
which is the least that a single stack allows. The dummy stacks at both ends have the same devices
with gate, source and drain under one Metal2 plate on vss, so every active column has a neighbour
on both sides.

- vbn is one Metal2 strap under the XMS gate contacts of the eight stacks. It stays 0.21 um below
  the source strips' Metal2, since it passes under them between the gate pads.
- A Metal2 strap over the lower part of each XMS joins its two outer strips and runs the whole row
  as the vss rail, into substrate-tap frames on both sides of the array and the vss strip along the
  bottom. The XMS and XMC middle strips carry no Via1, so the vss and rep straps cross them.
- vcn0 to vcn3 run on Metal2 above the array, from the left edge to their last stack, in the same
  order from the bottom as the core's channel. The core's vcn lines end on its right-hand edge on
  Metal2, so the mux is placed to its right. Both keep a 0.8 um pitch, and with the mux's bottom
  edge 2.6 um above the core's the four lines meet straight.
- rep0 to rep3 run on Metal2 above the vcn lines and continue into the logic channel. Each stack
  reaches its vcn and rep line with a Metal3 link.

The logic is thirteen columns at a 2 um pitch, an nMOS row under a pMOS row with a channel of ten
Metal2 tracks between them. Each select has three columns (the selb inverter, the transmission
gate, and its input of the NOR, whose pMOS are in series), and the tmode inverter is last. Every
device is one finger at the schematic width. Supply strips reach the vss strip or the vdd strip on
Metal1, and every other strip and gate reaches its track on Metal3. The series nodes s0 to s2
alternate between two tracks, because one column carries two of them. An n-well tap strip under the
vdd rail runs along the top of the logic.

### Ports

| Port | Layer | Place |
|---|---|---|
| vbn | Metal2 | the strap under the XMS gates, y 2.62 um |
| vcn0 to vcn3 | Metal2 | left edge, y 9.27, 10.07, 10.87 and 11.67 um |
| sel0 to sel3 | Metal2 | channel tracks of the logic, each also on the Metal3 gate link of its inverter column |
| atest, tmode, tmode_b | Metal2 | channel tracks at the right end of the logic |
| vdd | Metal2 | strip along the top of the logic |
| vss | Metal2 | strip along the bottom of the whole block, and the array frames |

The rep, selb and s nodes are labelled on their tracks, so the extracted netlist keeps their
names.

### Extraction

`make extracted` writes build/layout/test_mux.pex.spice with layout/extract.tcl, as for the core.
The 66 fingers merge back into the schematic's 42 devices and two dummy devices with all four nodes
on vss. Every size agrees with cells/test_mux.spice, and lvs passes. The wiring of the main nets,
summed from the capacitors of the netlist on revision 2aa46bd, is:

| Net | Wiring (fF) |
|---|---|
| vcn0, vcn1, vcn2, vcn3 | 6.1, 8.2, 11.5, 11.7 |
| vbn | 27.6 |
| rep0, rep1, rep2, rep3 | 15.1, 18.1, 24.2, 27.0 |
| atest | 31.9 |
| tmode, tmode_b | 2.1, 11.0 |

The vcn figures add to the core's own vcn wiring on each line.

### Test currents

The branch test currents are DC figures, so the extraction changes none of them: testdc gives
b0_err_pct = 0.138 % at typ on the schematic and on the extracted mux alike. From
`signoff sim signoff/test_mux.toml testdc` on revision 2aa46bd (extracted mux, every other block
schematic, no mismatch), the locked row test_b0 holds at every corner:

| Corner | b0_err_pct (%) | itest0 (uA) |
|---|---|---|
| typ | 0.138 | 25.60 |
| slow_hot | 0.353 | 20.89 |
| slow_cold | 0.675 | 33.52 |
| fast_cold | 0.060 | 30.95 |

On the whole macro with the extracted core and mux (`signoff sim signoff/seiga.toml testdc
--corner typ --samples 30 -j 2`, project seeds, revision 2aa46bd), the worst samples were
2.01 % (b0, sample 22), 1.52 % (b1), -1.16 % (b2) and -0.69 % (b3), with a sigma of 0.85 % on b0.

`signoff run signoff/test_mux.toml -j 2` ended in SIGNOFF PASS on revision 2aa46bd (drc, lvs, pex
and test_b0 at the four corners).

tmode and tmode_b switch the CMFB output, so the cmfb bench was run at typ on the macro with the
extracted core and mux (revision 2aa46bd). It gave cmfb_pm = 70.38 deg and vocm = 3.78 mV, the same
as with the schematic mux to the printed digits, and the model bench at typ gave model_gm =
+0.0009 dB with itest0 = 25.597 uA on both sides.

The testmode bench (the whole circuit with its logic through the four test slots, typ, extracted
core and mux, revision 2aa46bd) gave test_b0 to test_b3 = 0.137, 0.138, 0.056 and -0.097 % and
test_supply = -0.52 %. At each slot change the atest current swings by up to 420 uA for a few
hundred nanoseconds, while the branch lines and the gates switch, and it is within 1 % of its slot
value 0.36 to 0.52 us after the change, long before the slot's sample.

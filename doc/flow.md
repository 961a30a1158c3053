# Logic flow

seiga_ctrl, the gain decoder and production test sequencer, is placed and routed by the kit's stock
OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`) on the sg13g2_stdcell library. We run
rtl/seiga_ctrl.sv as it stands, read by Yosys through slang. `make flow` (or `tclsh
flow/seiga_ctrl.tcl`) empties build/flow, runs the flow and its DRC target there, times the routed
block at each corner and prints five figures. signoff/seiga.toml runs the same script as the
command bench flow, whose rows flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast and
flow_hold_fast are the specification's.

## Flow settings

flow/config.mk holds the design's settings. Everything else is the platform's default.

| Setting | Value |
|---|---|
| CORNERS | slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C), so the flow repairs both |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 |
| MAKE_TRACKS | flow/tracks.tcl, pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| NUM_CORES | 2 |

The platform's own tracks miss the cells' grid, and ours follow the 0.48 um site and the 0.42 um
subdivision of the 3.78 um row. The Liberty fanout limit of 8 applies to the clock tree as well, so
a leaf cluster holds at most 8 sinks.

## Constraints

flow/seiga_ctrl.sdc is read by the flow at every stage and again by our own timing runs. It names
ports only, since the layout is read flat.

| Item | Constraint |
|---|---|
| clk | 31.25 ns (32 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Derate | 0.95 early and 1.05 late, on cells and nets |
| gain[3:0] | input delay 12.5 ns (40 % of the period) at most and 0 ns at least, driven by sg13g2_buf_4 |
| en[3:0], sel[3:0], test_busy, test_done, macro_pd | output delay 12.5 ns at most and 0 ns at least, 0.1 pF load (about 50 fF of route and the macro's selector inputs) |
| test_en, rst_n, pd | at most one period from the pin, clock latency ignored, no hold check |

test_en is sampled by the two test_sync flip-flops before any logic reads it. rst_n asserts
asynchronously and clears the two reset_sync flip-flops, and rst_n and pd together set the two
sleep_sync flip-flops. Their outputs then release every other register on a clock edge, and
sleep_sync drives macro_pd. No such pin has a clock of its own, so they get a bound in place of a
setup and hold check, which also covers the paths through the asynchronous set to the outputs. The recovery and removal checks from reset_sync to the other registers are timed
like any other path.

## Figures and how they are read

- violations is the sum of the detailed router's markers (5_route_drc.rpt, which must agree with the
  router's own count in its metrics), the markers of the flow's KLayout DRC on 6_final.gds
  (6_drc.lyrdb) and the nets that check_antennas finds after routing.
- Each corner is timed alone. openroad reads 6_final.odb, that corner's Liberty, the flow's
  extraction (6_final.spef) and the SDC, and gives the worst slack of setup, recovery and the
  bounds above (setup_slack) and of hold and removal (hold_slack).
- The script stops with a message and a non-zero exit when a make target fails, or when a report,
  a metric or a slack is missing or is not a number. A slack of 1e6 ns or more means that nothing
  was constrained, and fails too.

Run of revision afa25e0, `signoff sim signoff/seiga.toml flow --corner typ --samples 0 -j 1`, with
pd and macro_pd, in 87 s on two threads:

| Figure | Value | Limit |
|---|---|---|
| violations | 0 | at most 0 |
| setup_slack_slow_ns | 17.262 | at least 0 |
| hold_slack_slow_ns | 0.3369 | at least 0 |
| setup_slack_fast_ns | 18.012 | at least 0 |
| hold_slack_fast_ns | 0.1099 | at least 0 |

The worst setup path at both corners now runs from sleep_sync[1] to the macro_pd port, inside the
12.5 ns output budget. Revision 2a05662, before pd, with the ABORT state and the 0.1 pF output load,
gave 0 violations and 16.802, 0.3928, 17.827 and 0.1340 ns in the same order.

The paths and cell counts below are from the first run, on revision 9b70df0 (before the ABORT state,
with 10 fF on each output), in 71 s on two threads from a fresh clone. The worst setup path at both corners runs from gain[3] to the en[2] register, inside its 12.5 ns
budget. The worst hold paths are test_last to mode[0] at slow and test_sync[1] to test_last at
fast. The block has 177 cells, among them 26 flip-flops, 5 clock buffers and 37 buffers that the
resizer added (port buffers, design repair and 9 hold buffers), on a die of 124 um by 124 um at
35.6 % utilisation. `signoff sim signoff/seiga.toml flow --corner typ` on the same revision gave the
same five figures and met all five rows.

## Left out

- The flow's lvs target is not run. As installed, the platform names no LVS deck and the target
  writes a placeholder and exits. Pointed at the platform's own deck (lvs/sg13g2.lvs), KLayout stops
  at once, because the deck reads its layout and report under other names than the target passes.
  The routed block therefore has no layout-against-netlist comparison here.
- The kit's density rules are not counted in violations. They hold the global density of each layer
  and its coverage in 800 um windows for a whole chip after fill, and the kit's filler only fills
  inside a seal ring. On the bare block they give 15 markers (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k
  to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d) and nothing else, and the script prints
  their number on every run. The chip's fill and its own DRC must cover them.
- Both corners use the one extraction that the flow makes with the platform's OpenRCX rules, which
  hold a single corner. Wires are therefore nominal at slow and at fast, and the 5 % net derate is
  the only margin on them.
- The routed netlist is not simulated and not proved equal to the RTL here. The benches that
  co-simulate the logic run the RTL.

# Design failures

Each entry is a failure met while building the first transistor cut, with its cause and fix. All
figures are schematic, from `signoff sim signoff/seiga.toml BENCH --corner CORNER` on the cells of
the time, with `--samples 0` unless a mismatch run is named.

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

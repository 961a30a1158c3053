Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases from the kit's model parameters and ran no
circuit simulation. Every finding below was accepted and fixed in the plan
before the first cell was drawn. The last column names the bench or run that
now covers each case. A second reading of the plan added the test-mode case
T1.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_cold the mixer switch sees 0.54 V of gate drive against a
       threshold near 0.6 V, so its on-resistance and the current split
       collapse and Gm falls to 1 to 7 mS.
     - high
     - The TIA virtual ground is held at 0.3 V, which the internal DC blocks
       allow. This is also the interface level for the later TIA.
     - ac (gm_ms) and rx at slow_cold and slow_hot
   * - R2
     - A CMFB loop with a dominant pole at vbp needs 0.6 to 2.4 nF, and with
       an on-chip capacitor the margin at code 1, fast_cold, is 26 to 47
       degrees.
     - high
     - A pMOS replica diode sets vbp and the OTA only trims it. The loop is
       designed at codes 1 and 8, at fast_cold and slow_hot, with its poles
       recorded in the CMFB note.
     - cmfb (pm_deg and the margin per code)
   * - R3
     - Separate test replicas could not see a core unit moved onto another
       branch's cascode lines, and the planted faults named rows that would
       not fail.
     - high
     - The core fault expects gm2_step. The fault that moves the model is a
       pCS width slip in lnta_unit. Each replica's cascode gate taps its
       vcn line at the far end of the core. Both faults later moved to
       blocks that stay schematic (E2).
     - the faults check of signoff run (branch_selectors_swapped fails
       gm2_step, coupling_cap_small fails gm), and the supply current per slot
       of testmode
   * - R4
     - Starting from code 0, the OTA slews a large vbp capacitor for 9 to
       38 us at slow_cold, so the start-up row fails.
     - high
     - The replica diode holds vbp near its final value whenever the mirror
       runs, so no large capacitor is needed.
     - startup (vocm_err_mv at 20 us, and the error 5 us after a code step
       8 to 0 to 8)
   * - R5
     - OTA inputs at VDD/2 leave its nMOS tail in triode at 1.08 V and
       -40 C.
     - medium
     - The OTA input is level-shifted towards VDD. The design compares
       (2 vsense + VDD)/3 with 2/3 VDD, each from a divider of like
       resistors, which leaves the tail 170 mV above its Vdsat at
       slow_cold.
     - cmfb and startup at slow_cold, with the tail's Vds printed
   * - R6
     - The cascode pole and sixteen columns of output wiring took the Gm
       chain to 10.2 mS typical and 9.3 mS slow_hot.
     - medium
     - The cascodes run near gm/Id 10 to 12, the DC blocks are at least
       8 pF and the output node is budgeted at 0.42 pF.
     - ac at slow_hot, on the extracted core once it is drawn
   * - R7
     - Nothing set the differential DC level of the DC-blocked outputs, so
       a 4 % unit mismatch moves one output by 0.5 V.
     - medium
     - Two 2 to 5 kohm rppd sense resistors give the differential DC path.
     - ac with 30 mismatch samples, printing the output offset at codes 1
       and 8
   * - R8
     - The cascode voltages are I R drops from a PTAT current, so a split
       that suits one corner puts the nCG in triode at slow_hot.
     - medium
     - Every stack device keeps Vds - Vdsat of at least 50 mV at all four
       corners.
     - the project rows stack (ac at every corner) and stack_fast_hot (ac at
       fast devices, 105 C and 1.08 V)
   * - R9
     - Thirty co-simulated test samples at four corners would take about
       126 CPU-minutes.
     - high for CI
     - Mismatch of the test currents runs on the static testdc bench, and
       the co-simulated testmode bench runs at the four corners only.
     - the run time that CI prints at its end
   * - T1
     - In a test slot, an open pMOS stack in one leg of a branch leaves both
       nMOS stacks sinking their current. The CMFB raises the other leg's
       pMOS current, the sense resistors carry the difference, and the
       supply current stays near its healthy value. The atest current comes
       from an nMOS replica, so the dead stack passes the test.
     - high
     - While any sel is high, the OTA output is disconnected from vbp, so
       the replica diode alone sets every pCS current and the supply
       current of the slot falls with the dead stack.
     - the project row test_supply (testmode, supply current per slot) and
       the planted fault vcp0_parked

Review of the first circuit
---------------------------

The landed circuit was reviewed against the specification, with its start-up
bench run again at typ and the bias nodes saved. A review of the plan for the
drawn core followed. E3 to E5 concern the drawing, and their tests came with the
drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At reset release at typ the parked branch lines (0 V and 1.2 V, 2 pF
       each) shared their charge with vcn and vcp, which fell to 0.07 V and
       rose to 1.14 V. The mirror's own cascode hung on vcn, so vbn climbed
       to 1.03 V and the supply current reached five times its settled
       value. After a step back to code 8 the output common mode swung
       -598/+412 mV at typ and still sat 49 mV off 6 us later at slow_cold.
     - high
     - Each line decap keeps its top plate on the line and has its far
       plate switched (vdd or vss while on, the opposite shared line while
       off), so it holds nearly the same charge in both states. Switch-on
       edges are slowed and matched, and the mirror's cascode has its own
       line. The attempts before it are in the design failure notes.
     - the project rows steps_settle, steps_cm and steps_supply (steps
       bench at the four corners)
   * - F2
     - A 21 mV shift of one OTA input device moved the output common mode
       by -35 to +51 mV, and no row sampled the loop under mismatch. Over 30
       fixed-seed samples the worst code reached +38.6 mV at typ (sigma
       17.7 mV) and -48.1 mV at slow_hot, mostly from the small replica sink
       in bias_mirror.
     - medium
     - None to the circuit, and the row is added. The worst of 30 samples
       met 75 mV at every corner (cmfb, 30 samples a corner, before the enable
       repair), and +51.2 mV at typ on the landed circuit (CI run of
       be4ea8a). A doubled OTA
       halved the spread, but it slowed the recovery from reset release at
       slow_cold to -295 mV on the steps bench, so it was not kept. The
       CMFB note gives the sources and the trial.
     - the project row vocm_mc (cmfb, 30 fixed-seed samples)
   * - F3
     - Gm at slow_cold was 9.63 mS on the schematic against 9 mS required
       after extraction.
     - medium
     - The input coupling capacitors grew from 6.1 and 12.2 pF to 8.8 and
       17.4 pF, which takes the divider from 0.93 to 0.95. Gm at slow_cold
       is 9.81 mS on the schematic (ac), with no change of supply current,
       S11 at most -9.3 dB at the four corners (sparam) and no loss of CMFB
       phase margin at typ and fast_cold (cmfb).
     - gm on the extracted core at every corner, once it is drawn
   * - F4
     - In .noise at typ each rppd sense resistor adds 2.0e-24 to 3.5e-24
       V2/Hz at the input, against 8.0e-24 for one nCS.
     - low
     - None. The two resistors carry 0.6 % of the output noise at typ
       (noise, typ, schematic), about 0.03 dB of NF. Doubling them would save
       half of that and double the output offset that they set.
     - noise (nf_db, and the stretch row at typ)
   * - E1
     - ac.sp and cmfb.sp read core device parameters through
       @n.xdut.xcore, which an extracted, renumbered core does not have.
     - high
     - Stack margins come from schematic reference units biased from the
       macro's own nets, the unit current from the supply step between codes
       0 and 8, and the CMFB pole read-outs from the schematic-only make
       target cmfb-poles. The gain-code decode is written once, in
       benches/gain_code.inc.
     - ac and cmfb at every corner, and make cmfb-poles
   * - E2
     - All three circuit faults patched lnta_core or lnta_unit, which stop
       being simulated once the core is drawn.
     - high
     - The faults sit in blocks that stay schematic: the branch 2 and 3
       selector outputs swapped in gain_switches, the leg-P coupling
       capacitor to the pCS gates a factor of ten small in lnta_couple, and
       the vcp input of the branch 0 selector wired to vdd.
     - the faults check of signoff run (gm2_step, gm and test_supply)
   * - E3
     - Extracted MOS run with pre_layout=0, which drops gate-to-contact
       capacitance that Magic's extraction does not add back, so the pCS
       gate load of a leg falls from about 0.67 to 0.53 pF, Gm reads 2 to
       3 % high and a match retuned on it would miss S11 at fast_cold.
     - medium
     - The core bench compares the schematic, signoff's extraction and a
       netlist of Magic's wiring with merged fingers and pre_layout=1 at
       typ. signoff's extraction showed 82 fF less on each pCS gate pin, so
       the core is signed off on the second netlist (Drawn core, section Signed-off netlist).
     - `make core-compare`, and every row of both configurations, which
       simulate the core from that netlist
   * - E4
     - The kit's MOS generator contacts each gate at both ends, so a
       planted missing contact would still pass LVS, and its w is per
       finger.
     - medium
     - Gates are contacted on one side only, fingers drawn as nf 11 of
       w/11, and the layout fault draws one nCS without its contacts.
     - the faults check of signoff/lnta_core.toml (ncs_gate_contact fails
       lvs), and drc passing on a patched copy (Drawn core, section Layout fault)
   * - E5
     - Separate CS and CG rows can't share diffusion, and the strap between
       them adds 5 to 10 fF on the pCG source node, about -1 % Gm.
     - low
     - Each CS row sits next to its CG row, with a short Metal2 link at the
       column centre, away from the pCS gate contacts. The xp node of a unit
       carries 10.9 fF of wiring in the extraction.
     - drc, lvs and the gm row on the extracted core at every corner

Review of the enable repair
---------------------------

The repair of F1 changes how bias reaches the core, so it was reviewed before
it landed by a reviewer who had no part in it and got the requirements, the
proposal and its cells. The reviewer ran the steps bench at the four corners,
at supply and temperature crossings and with 30 fixed-seed mismatch samples at
typ and slow_cold, and reported the cases below. The last column names the
run on the landed circuit (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Under mismatch vcn + vcp - vdd spread with a sigma of 39 mV at typ,
       and each line's own gate load left it 38 to 75 mV short after the
       lift. In 30 samples of the steps bench at typ the common mode reached
       -400 to +482 mV, 10 samples beyond 300 mV, and the supply peak 1.35
       times settled.
     - high
     - The vcn and vcp generators run four fingers at 40 uA instead of one
       at 10 uA, for better matching and faster settling of the lines, at
       86 uW at typ (rx). In 30 samples at typ (`signoff sim signoff/seiga.toml steps
       --corner typ --samples 30`, schematic, run before XRCP's last trim of
       1.7 %) the changes from a nonzero
       code now stay within 300 mV except one (340 mV), every change
       settles within 1.26 us, and the supply peak exceeds 1.25 times
       settled in two samples (1.32), both at reset release (B2).
     - steps at the four corners. No row holds the steps under
       mismatch, and the 30-sample run is not part of CI.
   * - B2
     - At code 0 the common-mode loop has no gain, so the OTA offset moves
       vbp by 11 to 18 mV under mismatch, and reset release then swings the
       output common mode by up to -453 mV (steps, typ, one sample). With no
       mismatch slow_cold came within 5 mV of the limit with the doubled OTA.
     - medium
     - The first OTA sizing is kept, which gives -170 mV at slow_cold with
       no mismatch. Under mismatch this remains open. In the 30 samples of
       B1, reset release leaves 10 samples beyond 300 mV (-387 to +468 mV)
       for up to 1.3 us. It comes from the loop, open at code 0, correcting
       the trim with its lag time constant, as it did before the repair, and
       is listed in the CMFB note. A code 0 after operation is now held by
       the trim hold (G3, H1). Reset release from the operating point, where
       no trim exists yet, is still open under mismatch (CMFB note, Open
       points).
     - steps_cm at the four corners. No row holds the steps under
       mismatch.
   * - B3
     - A disabling edge closed the clamps before the selectors and plate
       switches opened, which drew 5.4 mA for 0.4 ns at typ (0.7 to 1.0 pC
       above 1.25 times settled), and the supply row only looked after reset
       release.
     - medium
     - The selectors and plate switches open first, and the clamps close a
       few ns later and slowly, both lines of a branch together. The excess
       above 1.25 times settled is now at most 0.1 pC a disable. The row
       keeps its window after reset release, and the bench prints the peak
       over the whole run beside it (idd_peak_all_ratio).
     - steps_supply, and idd_peak_all_ratio printed by steps
   * - B4
     - A plate switch that never closes passes the production test, because
       atest and the supply current per slot are static.
     - low
     - None. A dead plate switch leaves the branch's DC bias intact and only
       slows its enable, which test mode can't see. The steps bench shows it
       in design.
     - steps (design only)
   * - B5
     - The proposal's slow_hot figures came from an earlier sizing.
     - low
     - The landed sizing was run at all four corners.
     - steps at the four corners

Review of the model, logic and flow
-----------------------------------

The model bench, the logic bench with the controller's new ABORT state, and
the flow's constraints were reviewed before they landed by a reviewer who had
no part in them and got the requirements, the plan and the changed files. The
reviewer ran the logic bench, five randomised runs of 400,000 cycles each
against the controller (test_en toggled at 0.1 to 10 % a cycle, short pulses,
818 asynchronous resets a run), a state monitor on the reset test and the
model bench at typ, and read the SDC and the block decks.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every block run of the model was held at the operating point of the
       whole macro, with vbp and the output common mode from the closed
       CMFB loop through the core, so the model and the macro shared one
       bias and gm_err_db was numerical noise (+0.002 dB at typ). A slip in
       the mirror, the switches or the loop would move both alike.
     - medium
     - The block runs take their bias from block runs: bias_mirror for vbn,
       vcn, vcp and vbt, gain_switches for the branch lines of each code,
       and vbp where the core's net output current is zero with its outputs
       held at VDD/2 (a loop of infinite gain and no offset). The macro's
       operating point serves only its own side. gm_err_db is +0.001 to
       +0.004 dB at the four corners, and the block vbp lies within 62 uV
       of the macro's (revision 52c1962, Real-number model note).
     - model_gm at the four corners
   * - M2
     - The model took gu at code 8 only and left out the disabled units'
       leak to the outputs, so its code-1 step was +0.15 dB at typ where
       the ac bench gives +0.28 dB.
     - low
     - A disabled unit pair's leak, g_leak with its phase, is taken from a
       core drive at code 0, and Gm(n) = |n gu + (8 - n) g_leak| Hin Hout(n).
       The model's code-1 step is now +0.22 dB at typ against +0.28 dB for
       the circuit. The rest comes from Hin, still taken with the gate load
       of code 8, and is left as it is, since the locked comparison is at
       code 8.
     - model bench (printed steps beside the circuit's)
   * - M3
     - The reset test never entered the ABORT state (a monitor on the
       controller's mode saw RECEIVE, TEST and DONE only), so the new state
       never ran where unknown outputs are counted.
     - low
     - The reset test drops test_en in the second slot at cycle 150 and
       raises it again at 153 before the full sequence. A monitor then saw
       all four states, and unknown_outputs stayed 0 of 5090 bits.
     - logic_reset
   * - M4
     - The SDC loaded each output with 10 fF, while the routed block drives
       the macro over about 50 fF of route into its selector inputs.
     - low
     - Each output is loaded with 0.1 pF. The slack barely moved (setup
       16.80 ns slow, hold 0.134 ns fast, Logic flow note).
     - flow rows

The reviewer found these points holding. The normal sequence and the receive
decode match the plan cycle for cycle, and a dropped test pin passes one ABORT
cycle with sel off before receive, within the bench's bound. In the randomised
runs (about 32,000 ABORT cycles, 31,000 restarts and 82,000 DONE cycles) sel was
always zero or one-hot and equal to en, en changed only between two cycles with
sel off, test_done came only with every output off and no slot ran over 64
cycles. No transistor bench drops test_en, so none depends on the old return to
receive. The SDC's derate, its port budgets and the bounds on test_en and rst_n
hold, and the reset release is timed for recovery and removal. The model's
arithmetic at code 8 and its atest equation hold.

Review of the drawn core and of the second-phase plan
-----------------------------------------------------

The landed macro was run again on a fresh clone, with mismatch runs on other
seeds and crossing runs on the extracted core (G1 to G3). Those findings
changed the bias and the common-mode loop, so they joined the second-phase
plan, which one reviewer then read by hand without simulation (H1 to H5).
The last column names the run on the repaired circuit, with the core
extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - 30 samples at slow_cold on other seeds than the project's gave Gm
       from 8.75 to 11.34 mS, 4 of them below 9 mS, and the unit current
       at code 8 a sigma of 8.2 %. At typ 60 samples drew 1.79 to 2.51 mA
       at code 8, about 3.0 mW for the worst. The four nCS fingers of the
       vbn diode (1.7 um2) and the mirror legs in front of it set every
       unit's current, so their mismatch never averages.
     - high
     - The vbn diode is thirteen separate finger pairs at the unit's
       density (5.4 um2 of nCS, 130 uA at typ), each with its own draw of
       dl, and the Iref and pMOS mirrors are 8 um and 2 um long. Steps of
       each device's mismatch parameters put the code-8 supply sigma at
       2.95 % against 6.2 % before, and 30 samples give 2.2 % (typ,
       extracted core). The cascode generators and the common-mode load
       give back 48 uA, so the power row reads 2.48 mW at typ (rx, CI run
       of revision f5cea93). The stretch row power_mc misses by 3 uW in 1
       of 30 samples (2.603 mW).
     - the project row gm_mc (ac at slow_cold, 30 samples) and the stretch
       row power_mc (ac's code-8 supply power at typ, 30 samples)
   * - G2
     - At ss MOS with bcs passives, -40 C and 1.08 V the pCS kept 24 mV of
       Vds - Vdsat, and at ff MOS with wcs passives, 105 C and 1.08 V the
       pCG kept 7.7 mV, on the extracted core.
     - medium
     - See H3.
     - `make crossings` on the extracted core (Crossings note)
   * - G3
     - With mismatch at typ, reset release from code 0 left VDD/2 by -387
       to +468 mV in 10 of 30 samples, while the nominal steps rows passed.
       A wake from power-down would start the same way.
     - medium
     - See H1.
     - the project rows release_settle_mc and release_cm_mc (release
       bench, 30 samples at typ), with release_settle and release_cm at
       every corner
   * - G4
     - Driven through the balun and match instead of 50 ohm to ground, the
       inputs leave the CMFB margin below what cmfb gives, with code 4
       worst.
     - low
     - Documents state the bench's terminations.
     - no bench runs through the match
   * - H1
     - Holding vbp on the replica diode alone leaves vbp on the untrimmed
       replica, whose error (sigma 5.6 to 8.5 mV at vbp, 12 to 18 mV in the
       worst of 30) is no smaller than the OTA offset it replaces.
     - high
     - While every enable is low, a NOR of en0 to en3 opens a
       transmission gate between the level shift and the OTA input, so the
       input floats on the 8.1 pF lag capacitor and keeps the trim of the
       last code. A 9.2 Mohm rhigh path returns the capacitor to the level
       shift over about 80 us, so the operating point and a long code 0
       end where the open loop did. Over the 8 us at code 0 of the release
       bench vbp moves by at most 1.4 mV (typ, 30 samples, two seeds).
     - the release rows, and cmfb, startup and steps at every corner
   * - H2
     - cmfb.sp reads the OTA tail's vds and vdss and breaks the loop at
       xdut.xcmfb.vinp. Once cmfb_ota is drawn, its devices are renumbered
       and an unlabelled vinp makes the break ground a floating node.
     - high
     - No deck that runs on a drawn block reads its device parameters, and
       every node that a deck probes or breaks is labelled on metal. This
       is applied to each block before it is drawn.
     - the drawn blocks so far: lnta_core, lnta_couple, gain_switches
       and test_mux. Before each was drawn the decks were searched for
       its inner nodes and device parameters. None probes an inner node
       of the last three, and only cmfb_poles.sp reads their device
       parameters, which runs on the schematic alone (`make
       cmfb-poles`). Every macro bench runs on their extractions. The
       tail read and the labelled vinp of cmfb.sp come with the drawn
       cmfb_ota, which is not drawn yet.
   * - H3
     - One rppd drop of the PTAT current grows by 2.25 from the cold
       crossing to the hot one, while the pCS margin must stay between 50
       and 93 mV, so either the pCG keeps 31 mV or the pCS 41 mV.
     - high
     - Each common source's Vds is a PTAT share from the replica
       leg current (4.0 kohm of Thevenin resistance) and a share of 0.152
       vdd from a divider current of vdd over rppd (XRCD between the two
       drop resistors). The hand check gives the pCS 90.8 and 87.5 mV at
       the cold and hot crossings, and `make crossings` on revision 848febc
       gives a least margin of 53.6 mV (pCS, ss, bcs, 105 C) with every
       row met (Crossings note). The generators draw 66 uA at typ against
       90 uA.
     - the rows stack and stack_fast_hot at every corner, and `make
       crossings` (Crossings note)
   * - H4
     - A power-down that left the common-mode load (30 uA) and the bench's
       Iref on would draw 30 to 40 uA.
     - medium
     - The load and the reference string of cmfb_ota are cut at vss, so
       both ends of the lag capacitor rise to vdd together, the vcn and
       vcp divider is cut by a series switch, every mirror leg and the
       vbp replica are pulled off, the benches' Iref follows pd and the
       iref pin is held at vss in power-down. At wake-up a timed
       precharge ties the input gates to their bias lines (Power-down
       note).
     - the project rows pd_supply (pd bench at typ, printed at every
       corner) and wake (every corner). CI run of revision c130943:
       0.126 uA at typ (0.220 uA at slow_hot), wake at most 1.99 us
       (slow_cold). `make crossings` on revision fb1b872: at most
       0.18 uA and 2.32 us (Crossings note).
   * - H5
     - power_mc on 30 receive runs would add about 4,590 CPU-seconds to CI.
     - medium
     - power_mc is the ac bench's code-8 supply power on its 30 samples at
       typ, and the release bench drives the en pins through kit buffers
       without co-simulation.
     - the CI run time printed by `.ci/run`

Checked and held
----------------

Each reading of the plan also lists points that were checked and found
sound. The table gives what now covers each, or says plainly that nothing
does yet.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Point
     - Covered by
   * - Power at typical
     - the power row (rx with logic, extracted core)
   * - NF at slow_hot
     - the nf row (noise at every corner, extracted core)
   * - S11 over the band with the noise-match termination
     - the s11 row (sparam at every corner, extracted core)
   * - Gain-step matching from the kit's mismatch coefficients
     - the rows gm1_step_mc, gm2_step_mc and gm4_step_mc (ac, 30 samples,
       extracted core)
   * - Gain decode with codes 9 to 15, reset, the test_en synchroniser,
       the slot sequence, its timing and its break-before-make
     - the rows logic_bench and logic_reset (logic bench, every code,
       the sequence, mid-slot test_en and reset, short test_en pulses and
       the reset test, Logic bench note), besides the steps and testmode
       benches on transistors
   * - A missing Iref leaves no harmful DC path
     - not simulated by any bench yet
   * - Output and gate bus wiring against the estimates
     - the extraction of the drawn core: 52.9 and 54.8 fF on the outputs,
       38.6 to 47.9 fF on the gate pins (Drawn core note, section
       Extraction)
   * - Common centroid across legs for Gm(n)/Gm(8) under linear gradients
     - the column order of the layout script. No gradient is simulated,
       since the kit's mismatch model has none.
   * - The kit's MIM area rule (5625 um2) and the 30 um limit of Magic's
       cap_cmim generator, netgen merging parallel cap_cmim, and about
       0.2 pF of bottom plate on each input pin
     - the drawn lnta_couple and gain_switches. Every capacitor is
       repeated 30 um units (lnta_couple) or 25.5 um units (gain_switches)
       from the generator, and lvs of both blocks passes with the units
       merged. The extracted bottom plates put 161 fF to vss on each
       input pin and 225 fF in all, and the bench match moved from 22 to
       15 nH of shunt L for it (Layout note, Drawn coupling network).
       s11 at fast_cold is -9.27 dB in the CI run of revision 6fc8d9c.
   * - A monotonic gain table with a 3-sigma low unit (1.03 dB against
       0.5 dB)
     - the project rows gain_table, gain_table_mc and gain_step (ac, every
       code from 1 to 8). CI run of revision c130943: the least step is
       1.11 dB (7 to 8, slow_hot) and the worst error 0.78 dB on the 30
       samples at typ. Outside CI, 30 samples at slow_cold on revision
       d80900d give a least step of 1.03 dB and a worst error of 0.99 dB,
       and on seed 2 (revision c130943) 1.03 dB and 1.08 dB.
   * - gm_mc at about 3 % current sigma, worst of 30 near 9.1 mS
     - the project row gm_mc. At slow_cold the least of 30 samples is
       9.56 mS on the project seeds and 9.39 mS on seed 2, and the code-8
       supply sigma at typ is 2.2 and 2.4 % (ac, revision f5cea93,
       extracted core). With the power-down circuit (revision c130943)
       they are 9.36 and 9.31 mS, and 3.1 and 2.7 %. With lnta_couple,
       gain_switches and test_mux drawn they are 9.14 mS (CI run of
       revision 6fc8d9c) and 9.04 mS (seed 2, revision 0950f59), since
       the DC blocks' plate capacitance takes about 3 % of Gm at
       slow_cold (Layout note). The margin is now under 2 %.
   * - Leakage of nA in power-down, and a wake-up precharge of 1 to 2 us
       inside 5 us
     - the rows pd_supply and wake (see H4). The precharge lasts 1.01 to
       1.99 us over the four corners (pd bench, revision ee3089d), and
       30 samples at typ wake within 1.26 to 2.86 us (same revision,
       outside CI).
   * - CI time with the extracted core
     - the CI run time printed by `.ci/run`, 433 s on 8 cores for revision
       a63fd4e (the signed-off netlist has 68 devices, not one a finger),
       1045 s for revision c130943 with the power-down bench and every
       gain code in the ac bench, and 1047 s for revision 6fc8d9c with
       four blocks drawn and five configurations

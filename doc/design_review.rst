Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases by hand from the kit's model parameters and ran no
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
       vcn line at the far end of the core.
     - the faults check of signoff run (core_unit_on_branch2 fails
       gm2_step, unit_pcs_narrow fails gm), and the supply current per slot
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
       the planted fault open_pmos_stack

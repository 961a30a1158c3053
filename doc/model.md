# Real-number model

The real-number model of the macro is model/seiga_lnta.sv, module seiga_lnta_model. It gives the
differential Gm at 2.44 GHz for each gain code, the input-referred noise density and the atest
current of the selected branch, and zero for all of them in power-down. It holds no circuit values
of its own. Every parameter comes from a parameter file written by the model bench (`model` in
signoff/seiga.toml), which simulates the blocks one at a time at the corner it is given and then
compares the model's Gm at code 8 with the macro's. The locked row model_gm holds that comparison
within 0.5 dB at every corner.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| en[3:0] | input | logic | branch enables, as the macro pins |
| sel[3:0] | input | logic | test mux selects, as the macro pins |
| pd | input | logic | power-down, as the macro pin, high active |
| vin | input | real | differential input voltage at the pins (V) |
| iout | output | real | differential output current, i_dm = gm vin (A) |
| gm | output | real | Gm of the enabled units (S) |
| vnoise | output | real | input-referred noise density at the pins (V/sqrt(Hz)) |
| iatest | output | real | atest current (A) |

The parameter file is named by the plusarg `+parameters=FILE`. A line holds a name and a number,
and a line starting with "# " is a comment. The model stops with $fatal when a parameter is
missing, unknown, given twice or not a plain number. model/seiga_lnta_typ.params is the file of the
typical corner, written by `make model-params` and read by the logic bench.

## Equations

With n = en0 + en1 + 2 en2 + 4 en3 units enabled in each leg:

- Gm(n) = |n gu + (8 - n) g_leak e^(j phase_leak)| Hin Hout(n)
- gu = |gu_n + gu_p e^(j phase_pn)|, the two paths of a unit pair added as phasors
- Hin = |gu_n Hin_n + gu_p Hin_p e^(j phase_pn)| / gu, with Hin_n = (hin_np + hin_nn)/2 and
  Hin_p = (hin_pp + hin_pn)/2
- vnoise^2 = (in_core^2 (n/8) Hout(n)^2 + in_load^2) / Gm(n)^2 + (vn_gate / Hin)^2
- iatest = i_replica (w0 s0 + w1 s1 + w2 s2 + w3 s3), where sk is 1 when branch k is both enabled
  and selected, and w = 1, 1, 2, 4

Gm and vnoise are zero at code 0. While pd is high, or x or z, gm, iout, vnoise and iatest are all
zero whatever en and sel are. The phase term matters because the pCS path lags the nCS path by
11 to 16 degrees at 2.44 GHz, which would put a sum of magnitudes 0.04 to 0.09 dB high.

A disabled unit keeps its common-source gates on the input and loses only its cascodes, so its gate
signal still reaches the output through the capacitances of the stack. This leak is about 2 uS a
unit pair, 0.13 to 0.16 % of gu, and it runs 5.9 to 9.1 degrees ahead of gu, so it nearly adds in
phase. Seven disabled pairs raise Gm at code 1 by 0.075 dB at typ. The core's own transconductance
at codes 1, 2 and 4 lies within 0.0006 dB of n gu + (8 - n) g_leak at every corner (core_fit1_db to
core_fit4_db), so the leak scales with the number of disabled pairs and needs no further term.

## Parameters

| Name | Unit | Meaning | Block run |
|---|---|---|---|
| gu_n, gu_p | S | differential transconductance of one unit pair (one unit a leg), i_dm out of the outputs over v_dm across the gates of a path, outputs held, code 8 | core |
| phase_pn_deg | deg | phase of gu_p against gu_n | core |
| g_leak | S | the same for one disabled unit pair at code 0, both paths added as phasors | core |
| phase_leak_deg | deg | phase of g_leak against gu | core |
| hin_np, hin_pp, hin_nn, hin_pn | | gate voltage over pin voltage of each gate line | couple |
| hout_1 to hout_8 | | i_dm in the load over i_dm driven out of the core, at n units | output |
| in_core | A/sqrt(Hz) | i_dm noise of the core at code 8, outputs held, gates on the admittance of the coupling network and front | core_noise |
| in_load | A/sqrt(Hz) | i_dm noise at the load from the output network and the load, code 8 | output |
| vn_gate | V/sqrt(Hz) | gate bias noise as a differential gate voltage, the two paths weighted by gu_n and gu_p | couple |
| i_replica | A | atest current of one replica stack | replica |

## Bias of the block runs

Every block run is biased from other block runs. The macro's own operating point is used only on
the circuit side of the comparison, so a bias error in a block shows in gm_err_db.

- mirror.sp runs bias_mirror from the benches' Iref (10 uA iref_scale T/300.15 K) and gives vbn,
  vcn, vcp and vbt. Its vbp pin only takes the replica current, whose sink sets no other line, so
  the pin is held at VDD/2.
- switches.sp runs gain_switches at codes 0 to 8 with en driven as the ac bench drives it and vcn
  and vcp held at the mirror's values. It gives vcn0 to vcn3 and vcp0 to vcp3 of each code.
- The gates of the core sit at vbn and vbp, since the gate bias resistors carry no DC current. The
  core's outputs are held at VDD/2, the target of the common-mode loop.
- balance.sp holds the core in that way at the branch lines of the code and sweeps vbp from 0.2 to
  1.2 V in 1 mV steps. vbp is taken where the net current out of the two held outputs crosses zero,
  interpolated between the two points around it. A sweep that crosses zero never or twice stops
  the bench. The balance stands for a common-mode loop of infinite gain and no offset.

The CMFB trims vbp at every code in the circuit, so balance.sp finds it at codes 1, 2, 4 and 8.
Enabled units are identical and disabled ones draw almost nothing, so the balance hardly depends on
the code. The four points lie within 9 uV of each other at every corner (vbp_spread_uv), which is
far below anything that moves Gm. At code 0 no unit conducts and there is no balance, while the
leak drive needs a vbp there. We therefore take the vbp of code 8 for every code.

The balance lies within 62 uV of the macro's own vbp at every corner. In the macro the outputs sit
-5.3 to +3.4 mV off VDD/2, from the finite gain of the loop, its divider and the level shift's
current into the sense node. gm_err_db now includes what that common-mode error and the blocks'
interaction cost, which is under 0.004 dB.

## Block runs

benches/model.tcl runs the decks of benches/model/ in the run folder that signoff gives it. It
writes a .spiceinit with the kit's OSDI models there, puts the corner's header, the netlist of the
listed blocks and the macro's own subcircuit in front of each deck, and runs ngspice on one thread.
lnta_core is the extracted netlist that the macro is signed off on, and the other blocks are
schematic. After mirror.sp, switches.sp and balance.sp it writes bias.inc, which holds every pin of
every later block at the bias above, code by code.

- core.sp puts 1 V of AC on one pin of the core at a time, all other pins held, and records the
  current into every pin. The gates are driven at codes 0, 1, 2, 4 and 8 and the outputs at codes 1
  to 8. This gives gu_n, gu_p and the phase at code 8, g_leak and its phase at code 0, the 4 by 4
  admittance matrix of the gates at code 8 and the 2 by 2 admittance matrix of the outputs at each
  code. The drives at codes 1, 2 and 4 serve only to check the form of Gm(n).
- couple.sp drives lnta_couple from a 50 ohm source through the bench front (benches/rf_front.inc),
  with the macro's pin wiring, vbn and vbp held, and the gates loaded by the core's gate admittance.
  It records the four dividers, the noise of the weighted gate voltage less the front's own, and
  the impedance seen from the gates with the core's load taken off.
- core_noise.sp takes the core's output noise at code 8 with its outputs held and its gates on
  that source admittance.
- output.sp drives 0.5 A of i_dm into the core outputs beside the core's output admittance of the
  code, through the DC blocks of lnta_couple, the sense and common-mode network of cmfb_ota (its OTA
  output held, so the loop is open), the pin wiring and the mixer switches into 0.3 V.
- replica.sp biases test_mux from vbn and the code-8 vcn0 with branch 0 selected, the other lines
  parked at vss and atest held at VDD/2.

The measured admittances enter the other runs as R and C in parallel, from each pin to a node held
at its bias and between each pair of pins. A value may be negative, since it stands for the
admittance at 2.44 GHz only, and these elements are noiseless. The core's noise is taken with its
gates on the source admittance rather than held, because part of the drain noise returns to the
gates through their capacitance and partly cancels. With the gates held, the model read 0.43 to
0.82 dB high at the four corners (a trial run of this bench before revision 2322ebe).

The bench then writes seiga_lnta.params, compiles the model with benches/model/model_tb.sv in
Icarus, and reads back Gm, vnoise, gu and Hin at code 8, Gm at codes 4, 2 and 1 and iatest in each
test slot. With pd set, every branch enabled and branch 3 selected, Gm, vnoise and iatest must read
zero, or the bench stops. Last, it runs the macro itself. macro.sp uses the ac bench's source, load
and definition of Gm at codes 8, 4, 2 and 1 and records the macro's vbp and output common mode at
each. Then macro_noise.sp runs behind the bench front, and macro_test.sp with en and sel held static
as the testdc bench holds them. A failed run, a missing or non-positive figure or a model that stops
ends the bench with exit status 1.

## Noise definition

Both noise figures are the i_dm noise density at the load ammeters at code 8, referred to the pins
through Gm at code 8. The source resistor is noiseless and the bench front's own resistors are
subtracted, so what is left is the macro's and its load's. The circuit's figure is
sqrt(S_idm) / Gm, with S_idm from .noise of the macro behind the front and Gm from the ac source.
The model's is vnoise at code 8 from its own parameters.

## Comparison with the circuit

All figures come from `signoff sim signoff/seiga.toml model --corner CORNER --samples 0 -j 1` on
revision 52c1962, with the extracted core and the other blocks schematic. Each corner took 25 to
32 s on one thread. The three bias runs took 6.2 to 7.4 s, the core drives 4.6 to 5.0 s, the macro
at four codes 4.8 to 7.8 s and the macro's test currents 4.5 to 7.0 s. The bias mirror and the common-mode loop
changed after that revision (Crossings note, CMFB note), and the CI run of revision f5cea93 gives a
gm_err_db of +0.0013 to +0.0031 dB at the four corners on the same bench. With pd added to the
model, the same bench at typ on revision afa25e0 gives a gm_err_db of +0.0012503 dB (model
11.854 mS, circuit 11.853 mS), exactly as on revision 1223d0f before it. With the macro's
power-down circuit in, `make model-params` on revision fb1b872 gives +0.0013 dB at typ (model
11.842 mS, circuit 11.840 mS) and wrote the parameter file that the logic bench now reads.

| Corner | Model Gm (mS) | Circuit Gm (mS) | gm_err_db | Model noise (nV/sqrt(Hz)) | Circuit noise (nV/sqrt(Hz)) |
|---|---|---|---|---|---|
| typ | 11.878 | 11.877 | +0.0013 | 1.174 | 1.153 |
| slow_hot | 10.863 | 10.860 | +0.0024 | 1.424 | 1.376 |
| slow_cold | 9.699 | 9.695 | +0.0036 | 1.138 | 1.111 |
| fast_cold | 12.295 | 12.292 | +0.0022 | 0.980 | 0.968 |

The circuit Gm at slow_cold equals the ac bench's gm_ms there (9.695 mS). The model's noise reads
0.10 to 0.30 dB high.

| Corner | Block vbp (mV) | Macro vbp (mV) | Macro output common mode less VDD/2 (mV) | vbp_spread_uv |
|---|---|---|---|---|
| typ | 724.361 | 724.310 | +3.39 | 1.8 |
| slow_hot | 582.011 | 581.970 | +2.49 | 9.1 |
| slow_cold | 506.399 | 506.461 | -5.31 | 0.005 |
| fast_cold | 870.660 | 870.617 | +2.85 | 0.7 |

| Corner | gu (mS) | g_leak (uS) | phase_leak_deg | Hin | Hout(8) | Model atest, 1 unit (uA) | Circuit atest, b0, b1, b2, b3 (uA) |
|---|---|---|---|---|---|---|---|
| typ | 1.663 | 2.08 | +6.8 | 0.957 | 0.933 | 25.75 | 25.75, 25.75, 51.45, 102.71 |
| slow_hot | 1.602 | 2.02 | +5.9 | 0.962 | 0.881 | 20.61 | 20.61, 20.61, 41.15, 82.04 |
| slow_cold | 1.432 | 2.29 | +9.1 | 0.961 | 0.882 | 31.37 | 31.37, 31.37, 62.31, 123.31 |
| fast_cold | 1.711 | 2.14 | +8.1 | 0.949 | 0.946 | 31.73 | 31.73, 31.73, 63.41, 126.59 |

The model's atest current is 1, 1, 2 and 4 times i_replica. The circuit's branches 2 and 3 carry up
to 0.7 and 1.7 % less, worst at slow_cold. The model leaves out the drop across the mux gate, which
is the same size for every branch while branch 3 carries four times the current.

## Gain steps

The bench prints the step error of the model (model_gm1_err_db, model_gm2_err_db,
model_gm4_err_db) beside the macro's (circuit_gm1_err_db and so on), each as the ac bench defines
it. These are printed figures and no row holds them. The runs are those of the table above.

| Corner | Code 1, model (dB) | Code 1, circuit (dB) | Code 2, model (dB) | Code 2, circuit (dB) | Code 4, model (dB) | Code 4, circuit (dB) |
|---|---|---|---|---|---|---|
| typ | +0.222 | +0.276 | +0.158 | +0.203 | +0.095 | +0.125 |
| slow_hot | +0.389 | +0.435 | +0.301 | +0.340 | +0.190 | +0.216 |
| slow_cold | +0.342 | +0.380 | +0.253 | +0.289 | +0.155 | +0.180 |
| fast_cold | +0.172 | +0.233 | +0.115 | +0.167 | +0.066 | +0.101 |

Hout alone gives +0.146 dB at code 1 at typ, and the leak adds 0.075 dB. The model's steps still
read 0.025 to 0.061 dB under the circuit's, because Hin is taken with the gate load of code 8. A
disabled unit's gate capacitance is lower (at typ each nCS gate line has 392 fF at code 1 against
461 fF at code 8, and each pCS line 558 fF against 632 fF), so the divider rises at low codes. couple.sp
was rerun once outside the bench in the typ and slow_cold run folders with the core's gate load of
codes 1, 2 and 4. The gu-weighted Hin rose by 0.051, 0.044 and 0.029 dB at typ and by 0.045, 0.038
and 0.026 dB at slow_cold, which accounts for the gap within 0.008 dB.

## Coupling fault

The circuit fault coupling_cap_small enters both leg-P coupling capacitors of lnta_couple ten times
small. The model reads it through hin_np and hin_pp. We ran the model bench once at slow_cold on a
patched copy of revision afab446, which differs from 52c1962 only in the typical parameter file,
and the clean figures are those of 52c1962.

| Figure | Clean | Fault |
|---|---|---|
| hin_np | 0.954 | 0.673 |
| hin_pp | 0.968 | 0.755 |
| Model Gm | 9.699 mS | 8.442 mS |
| Circuit Gm | 9.695 mS | 8.351 mS |
| gm_err_db | +0.004 | +0.095 |
| Model step at code 1 | +0.342 dB | +0.342 dB |
| Circuit step at code 1 | +0.380 dB | +0.539 dB |

About half of the 0.09 dB is the common mode that the ac bench's two sources put on the pins once
the legs load them unequally, while the coupling run is driven through the balun, which keeps the
pins differential. Driven through the front, the faulted macro gives 8.398 mS (macro.sp with the
front in place of the two sources, one run at slow_cold on a patched copy of revision 2322ebe, whose
circuit is the same). The fault's own row is gm, and it adds no fault on model_gm, since the model
follows the circuit. With the small capacitors the divider moves more with the gate load, so the
circuit's steps grow while the model's, which take Hin at code 8, stay as they were.

## What the model leaves out

- Gm is a magnitude at 2.44 GHz. The output phase, other frequencies, nonlinearity and IIP3 are not
  modelled, and iout follows vin at once.
- gu and Hin are taken at code 8 and held for every code, so the model sees no difference between
  branches in the drawn core and no change of the gate load with the code. Hout is taken at each
  code and the leak of the disabled units is scaled with their number.
- At code 0 the model gives zero, while the macro passes 8 g_leak, about 40 dB under code 1.
- Only Gm at code 8 is held to a limit. The model's gain steps are printed beside the circuit's and
  judged by the ac bench on the circuit alone.
- in_core is scaled by n/8 for other codes, and in_load and vn_gate are the code-8 values.
- The noise of vbn, vbp and the branch lines is left out, since the block runs hold them with ideal
  sources, and the gate noise weights are magnitudes. The output swing's feedback to the gates is
  left out of both Gm and noise.
- The block runs hold the outputs at exactly VDD/2 and take one vbp for all codes, so the common
  mode error of the loop appears only in the comparison.
- The test currents follow 1:1:2:4 exactly, with no mismatch and no drop in the mux gate. The
  supply current of a test slot is not modelled.
- Code changes and test slots take effect at once, with no settling of the bias lines or the
  common-mode loop. Power-down and wake-up take effect at once too, and the supply current in
  power-down is not modelled.

## Running

- `signoff sim signoff/seiga.toml model --corner typ` runs the bench at one corner and prints the
  figures above, with the run time of each deck in the command log. The run folder keeps every
  deck, log, include, balance table and the parameter file.
- `make model-params` runs it at typ and copies the parameter file to
  model/seiga_lnta_typ.params. Its first lines name the corner and the revision.
- `tclsh tests/run.tcl` runs the known-answer tests of the bench's parsing and arithmetic and of
  the model in Icarus (tests/model.tcl), with their cases in tests/cases/model_*.

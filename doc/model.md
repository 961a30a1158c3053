# Real-number model

The real-number model of the macro is model/seiga_lnta.sv, module seiga_lnta_model. It gives the
differential Gm at 2.44 GHz for each gain code, the input-referred noise density and the atest
current of the selected branch. It holds no circuit values of its own. Every parameter comes from a
parameter file written by the model bench (`model` in signoff/seiga.toml), which simulates the
blocks one at a time at the corner it is given and then compares the model's Gm at code 8 with the
macro's. The locked row model_gm holds that comparison within 0.5 dB at every corner.

## Ports

| Port | Direction | Type | Description |
|---|---|---|---|
| en[3:0] | input | logic | branch enables, as the macro pins |
| sel[3:0] | input | logic | test mux selects, as the macro pins |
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

- Gm(n) = n gu Hin Hout(n)
- gu = |gu_n + gu_p e^(j phase_pn)|, the two paths of a unit pair added as phasors
- Hin = |gu_n Hin_n + gu_p Hin_p e^(j phase_pn)| / gu, with Hin_n = (hin_np + hin_nn)/2 and
  Hin_p = (hin_pp + hin_pn)/2
- vnoise^2 = (in_core^2 (n/8) Hout(n)^2 + in_load^2) / Gm(n)^2 + (vn_gate / Hin)^2
- iatest = i_replica (w0 s0 + w1 s1 + w2 s2 + w3 s3), where sk is 1 when branch k is both enabled
  and selected, and w = 1, 1, 2, 4

Gm and vnoise are zero at code 0. The phase term matters because the pCS path lags the nCS path by
11 to 16 degrees at 2.44 GHz, which would put a sum of magnitudes 0.04 to 0.09 dB high.

## Parameters

| Name | Unit | Meaning | Block run |
|---|---|---|---|
| gu_n, gu_p | S | differential transconductance of one unit pair (one unit a leg), i_dm out of the outputs over v_dm across the gates of a path, outputs held | core |
| phase_pn_deg | deg | phase of gu_p against gu_n | core |
| hin_np, hin_pp, hin_nn, hin_pn | | gate voltage over pin voltage of each gate line | couple |
| hout_1 to hout_8 | | i_dm in the load over i_dm driven out of the core, at n units | output |
| in_core | A/sqrt(Hz) | i_dm noise of the core at code 8, outputs held, gates on the admittance of the coupling network and front | core_noise |
| in_load | A/sqrt(Hz) | i_dm noise at the load from the output network and the load, code 8 | output |
| vn_gate | V/sqrt(Hz) | gate bias noise as a differential gate voltage, the two paths weighted by gu_n and gu_p | couple |
| i_replica | A | atest current of one replica stack | replica |

## Block runs

benches/model.tcl runs the decks of benches/model/ in the run folder that signoff gives it. It
writes a .spiceinit with the kit's OSDI models there, puts the corner's header, the netlist of the
listed blocks and the macro's own subcircuit in front of each deck, and runs ngspice on one thread.
lnta_core is the extracted netlist that the macro is signed off on, and the other blocks are
schematic.

- bias.sp runs the macro at codes 1 to 8 for its operating points only. Every block run holds the
  pins of its block at these voltages with ideal sources, code by code.
- core.sp puts 1 V of AC on one pin of the core at a time, all other pins held, and records the
  current into every pin. This gives gu_n, gu_p and the phase at code 8, the 4 by 4 admittance
  matrix of the gates at code 8 and the 2 by 2 admittance matrix of the outputs at each code.
- couple.sp drives lnta_couple from a 50 ohm source through the bench front (benches/rf_front.inc),
  with the macro's pin wiring, vbn and vbp held, and the gates loaded by the core's gate admittance.
  It records the four dividers, the noise of the weighted gate voltage less the front's own, and
  the impedance seen from the gates with the core's load taken off.
- core_noise.sp takes the core's output noise at code 8 with its outputs held and its gates on
  that source admittance.
- output.sp drives 0.5 A of i_dm into the core outputs beside the core's output admittance of the
  code, through the DC blocks of lnta_couple, the sense and common-mode network of cmfb_ota (its OTA
  output held, so the loop is open), the pin wiring and the mixer switches into 0.3 V.
- replica.sp biases test_mux from the code-8 vbn and vcn0 with branch 0 selected, the other lines
  parked at vss and atest held at VDD/2.

The measured admittances enter the other runs as R and C in parallel, from each pin to a node held
at its bias and between each pair of pins. A value may be negative, since it stands for the
admittance at 2.44 GHz only, and these elements are noiseless. The core's noise is taken with its
gates on the source admittance rather than held, because part of the drain noise returns to the
gates through their capacitance and partly cancels. With the gates held, the model read 0.43 to
0.82 dB high at the four corners (a trial run of this bench before revision 2322ebe).

The bench then writes seiga_lnta.params, compiles the model with benches/model/model_tb.sv in
Icarus, and reads back Gm, vnoise, gu and Hin at code 8 and iatest in each test slot. Last, it runs
the macro itself: macro.sp with the ac bench's source, load and definition of Gm at code 8,
macro_noise.sp behind the bench front, and macro_test.sp with en and sel held static as the testdc
bench holds them. A failed run, a missing or non-positive figure or a model that stops ends the
bench with exit status 1.

## Noise definition

Both noise figures are the i_dm noise density at the load ammeters at code 8, referred to the pins
through Gm at code 8. The source resistor is noiseless and the bench front's own resistors are
subtracted, so what is left is the macro's and its load's. The circuit's figure is
sqrt(S_idm) / Gm, with S_idm from .noise of the macro behind the front and Gm from the ac source.
The model's is vnoise at code 8 from its own parameters.

## Comparison with the circuit

All figures come from `signoff sim signoff/seiga.toml model --corner CORNER --samples 0 -j 1` on
revision b6ed21f, with the extracted core and the other blocks schematic. Each corner took 19 to
23 s on one thread, most of it in the bias run (7 to 9 s) and the macro's test currents (4 to 7 s).

| Corner | Model Gm (mS) | Circuit Gm (mS) | gm_err_db | Model noise (nV/sqrt(Hz)) | Circuit noise (nV/sqrt(Hz)) |
|---|---|---|---|---|---|
| typ | 11.879 | 11.877 | +0.0021 | 1.174 | 1.153 |
| slow_hot | 10.863 | 10.860 | +0.0026 | 1.425 | 1.376 |
| slow_cold | 9.697 | 9.695 | +0.0019 | 1.138 | 1.111 |
| fast_cold | 12.294 | 12.292 | +0.0017 | 0.980 | 0.968 |

The circuit Gm at slow_cold equals the ac bench's gm_ms there (9.695 mS). The model's noise reads
0.10 to 0.30 dB high.

| Corner | gu (mS) | Hin | Hout(8) | Model atest, 1 unit (uA) | Circuit atest, b0, b1, b2, b3 (uA) |
|---|---|---|---|---|---|
| typ | 1.663 | 0.957 | 0.933 | 25.75 | 25.75, 25.75, 51.45, 102.71 |
| slow_hot | 1.602 | 0.962 | 0.881 | 20.61 | 20.61, 20.61, 41.15, 82.04 |
| slow_cold | 1.431 | 0.961 | 0.882 | 31.37 | 31.37, 31.37, 62.31, 123.31 |
| fast_cold | 1.711 | 0.949 | 0.946 | 31.73 | 31.73, 31.73, 63.41, 126.59 |

The model's atest current is 1, 1, 2 and 4 times i_replica. The circuit's branches 2 and 3 carry up
to 0.7 and 1.7 % less, worst at slow_cold. The model leaves out the drop across the mux gate, which
is the same size for every branch while branch 3 carries four times the current.

## Coupling fault

The circuit fault coupling_cap_small enters both leg-P coupling capacitors of lnta_couple ten times
small. The model reads it through hin_np and hin_pp. We ran the model bench once at slow_cold on a
patched copy of revision 2322ebe, and the clean figures are from the same revision:

| Figure | Clean | Fault |
|---|---|---|
| hin_np | 0.954 | 0.673 |
| hin_pp | 0.968 | 0.755 |
| Model Gm | 9.697 mS | 8.440 mS |
| Circuit Gm | 9.695 mS | 8.351 mS |
| gm_err_db | +0.002 | +0.093 |

About half of the 0.09 dB is the common mode that the ac bench's two sources put on the pins once
the legs load them unequally, while the coupling run is driven through the balun, which keeps the
pins differential. Driven through the front, the faulted macro gives 8.398 mS (macro.sp with the
front in place of the two sources, one run at slow_cold on the same copy). The fault's own row is
gm, and it adds no fault on model_gm, since the model follows the circuit.

## What the model leaves out

- Gm is a magnitude at 2.44 GHz. The output phase, other frequencies, nonlinearity and IIP3 are not
  modelled, and iout follows vin at once.
- gu and Hin are taken at code 8 and held for every code, so the model sees no difference between
  branches in the drawn core. Hout is taken at each code.
- Only Gm at code 8 is compared with the circuit. The gain steps are judged by the ac bench.
- in_core is scaled by n/8 for other codes, and in_load and vn_gate are the code-8 values.
- The noise of vbn, vbp and the branch lines is left out, since the block runs hold them with ideal
  sources, and the gate noise weights are magnitudes. The output swing's feedback to the gates is
  left out of both Gm and noise.
- The test currents follow 1:1:2:4 exactly, with no mismatch and no drop in the mux gate. The
  supply current of a test slot is not modelled.
- Code changes and test slots take effect at once, with no settling of the bias lines or the
  common-mode loop.

## Running

- `signoff sim signoff/seiga.toml model --corner typ` runs the bench at one corner and prints the
  figures above, with the run time of each deck in the command log. The run folder keeps every
  deck, log, include and the parameter file.
- `make model-params` runs it at typ and copies the parameter file to
  model/seiga_lnta_typ.params. Its first lines name the corner and the revision.
- `tclsh tests/run.tcl` runs the known-answer tests of the bench's parsing and arithmetic and of
  the model in Icarus (tests/model.tcl), with their cases in tests/cases/model_*.

# Measurement cases

Known-answer inputs for the bench measurements in benches/measure.tcl and benches/post/, and for
the count reader of the logic bench in tb/results.tcl. Every file in the case folders is generated
by generate.tcl (`tclsh tests/cases/generate.tcl`) and committed with it. The expected answers are
beside each case in tests/run.tcl, or in tests/logic.tcl for the logic cases.

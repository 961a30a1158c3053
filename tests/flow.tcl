# FLOW REPORTS
source [file join $root flow report.tcl]

proc flow_figures {name} {
    set folder [file join $::cases $name]
    flow::figures $folder $folder $folder
}

set figures [flow_figures flow_known]
near "flow violations, density markers left out" [dict get $figures violations] 7 0
near "flow setup slack at slow" [dict get $figures setup_slack_slow_ns] 12.3456 1e-9
near "flow hold slack at slow" [dict get $figures hold_slack_slow_ns] 0.2345 1e-9
near "flow setup slack at fast" [dict get $figures setup_slack_fast_ns] 14.5678 1e-9
near "flow hold slack at fast, negative" [dict get $figures hold_slack_fast_ns] -0.0625 1e-9
near "flow density markers" [dict get $figures density_markers] 2 0
report [expr {[dict get $figures density_rules] eq {AFil.g/g1 M1.j/k}}] "flow density rules" \
    "got [dict get $figures density_rules]"
set markers [flow::drc_markers [measure::read_text [file join $cases flow_known 6_drc.lyrdb]]]
near "flow drc markers with a multiplicity" [dict get $markers Cnt.a] 3 0
near "flow route violations" [flow::route_violations [measure::read_text [file join $cases flow_known 5_route_drc.rpt]]] 2 0
near "flow empty route report" [flow::route_violations ""] 0 0

fails "flow missing drc report" {flow_figures flow_missing_drc}
fails "flow missing antenna metric" {flow_figures flow_missing_antenna}
fails "flow missing hold slack" {flow_figures flow_missing_hold}
fails "flow garbled slack" {flow_figures flow_garbled_slack}
fails "flow slack of nan" {flow_figures flow_nan_slack}
fails "flow garbled metric" {flow_figures flow_garbled_metric}
fails "flow route report against its metrics" {flow_figures flow_route_disagrees}
fails "flow corner with nothing constrained" {flow_figures flow_unconstrained}
fails "flow slack given twice" {flow::slacks "setup_slack_ns = 1\nhold_slack_ns = 1\nsetup_slack_ns = 2"}
fails "flow drc report that is no database" {flow::drc_markers "Number of DRC errors: 0"}
fails "flow metrics that are no JSON" {flow::metric "violations 3" detailedroute__route__drc_errors}

set variables [flow::make_variables "make: Entering directory\nRESULTS_DIR: /a/b\nSLOW_LIB_FILES: /x.lib /y.lib\n" {RESULTS_DIR SLOW_LIB_FILES}]
report [expr {[dict get $variables SLOW_LIB_FILES] eq "/x.lib /y.lib"}] "flow variables" "got $variables"
fails "flow variable missing" {flow::make_variables "RESULTS_DIR: /a/b\n" {RESULTS_DIR FAST_LIB_FILES}}
fails "flow variable empty" {flow::make_variables "FAST_LIB_FILES: \n" {FAST_LIB_FILES}}

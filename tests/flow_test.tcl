#!/usr/bin/env tclsh
# Tests of the flow report readers

set here [file dirname [info script]]
set root [file dirname $here]
source [file join $root flow reports.tcl]
source [file join $here check.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

puts "flow report tests"

# known slacks
set slow [reports::worst_slack [case flow_setup_slow.rpt] max]
set fast [reports::worst_slack [case flow_setup_fast.rpt] max]
check "slow setup reads the path delay group's 2.3861 ns" {$slow eq "2.3861"}
check "fast setup reads 2.7227 ns" {$fast eq "2.7227"}
check "fast hold reads 0.1665 ns" {[reports::worst_slack [case flow_hold_fast.rpt] min] eq "0.1665"}
check "a violated hold reads -0.0420 ns" {[reports::worst_slack [case flow_hold_violated.rpt] min] eq "-0.0420"}

# worst of two corners, in both orders
check "slow then fast gives the slow slack" {[reports::worst [list $slow $fast]] eq "2.3861"}
check "fast then slow gives the slow slack" {[reports::worst [list $fast $slow]] eq "2.3861"}
check "a negative slack wins over a positive one" {[reports::worst {0.1665 -0.0420}] eq "-0.0420"}
check "and in the other order" {[reports::worst {-0.0420 0.1665}] eq "-0.0420"}
fails "no slack to compare fails" {reports::worst {}} "no slack*"
fails "a word for a slack fails" {reports::worst {0.1 none}} "*not a number*"

# violations
check "the router's last count is read" {[reports::router_violations [case flow_route.log]] == 3}
check "net and pin antenna violations add up" {[reports::antenna_violations [case flow_antennas.log]] == 5}
check "a clean check_setup has no findings" {[llength [reports::setup_findings [case flow_check_setup_clean.rpt]]] == 0}
check "check_setup findings are kept" {[llength [reports::setup_findings [case flow_check_setup.rpt]]] == 2}

# missing reports
foreach {name script} {
    "a missing setup report" {reports::worst_slack [case flow_absent.rpt] max}
    "a missing router log" {reports::router_violations [case flow_absent.log]}
    "a missing antenna log" {reports::antenna_violations [case flow_absent.log]}
    "a missing check_setup report" {reports::setup_findings [case flow_absent.rpt]}
} {
    fails "$name fails" $script "no report at*"
}

# garbled and wrong reports
fails "a garbled slack fails" {reports::worst_slack [case flow_setup_garbled.rpt] max} "unreadable slack*"
fails "a truncated report fails" {reports::worst_slack [case flow_setup_truncated.rpt] max} "*2 paths but 1 slacks"
fails "a negative slack marked met fails" {reports::worst_slack [case flow_setup_mislabelled.rpt] max} "*marked MET*"
fails "a report in ps fails" {reports::worst_slack [case flow_setup_ps.rpt] max} "*time unit*"
fails "a report with no paths fails" {reports::worst_slack [case flow_no_paths.rpt] max} "*no paths"
fails "a hold report read as setup fails" {reports::worst_slack [case flow_hold_fast.rpt] max} "*min path where max*"
fails "a setup report read as hold fails" {reports::worst_slack [case flow_setup_slow.rpt] min} "*max path where min*"
fails "a report that is not a timing report fails" {reports::worst_slack [case flow_route.log] max} "*time unit*"
fails "an unfinished route fails" {reports::router_violations [case flow_route_unfinished.log]} "*did not complete*"
fails "a garbled router count fails" {reports::router_violations [case flow_route_garbled.log]} "unreadable violation count*"
fails "a log with no router count fails" {reports::router_violations [case flow_antennas.log]} "no violation count*"
fails "a missing pin count fails" {reports::antenna_violations [case flow_antennas_no_pin.log]} "*pin violations*"

finish

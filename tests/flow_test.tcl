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

# path groups
set groups [reports::group_slacks [case flow_setup_slow.rpt] max]
check "the slow setup report holds three path groups" {[lsort [dict keys $groups]] eq {asynchronous clk {path delay}}}
check "the clock group reads 24990.5977 ns" {[dict get $groups clk] eq "24990.5977"}
check "the path delay group reads 2.3861 ns" {[dict get $groups "path delay"] eq "2.3861"}
check "the asynchronous group reads 24998.5254 ns" {[dict get $groups asynchronous] eq "24998.5254"}
check "the clock group of fast hold reads 0.1665 ns" {[reports::group_slack [case flow_hold_fast.rpt] min clk] eq "0.1665"}
check "removal in fast hold reads 0.2174 ns" {[reports::group_slack [case flow_hold_fast.rpt] min asynchronous] eq "0.2174"}

# two paths in each group, worst first and worst last
foreach name {flow_groups_setup_slow.rpt flow_groups_setup_reversed.rpt} {
    set groups [reports::group_slacks [case $name] max]
    check "$name: the clock group's worst is 24988.0918 ns" {[dict get $groups clk] eq "24988.0918"}
    check "$name: the path delay group's worst is 2.3532 ns" {[dict get $groups "path delay"] eq "2.3532"}
    check "$name: the asynchronous group's worst is 24997.9219 ns" {[dict get $groups asynchronous] eq "24997.9219"}
    check "$name: the worst over every path is 2.3532 ns" {[reports::worst_slack [case $name] max] eq "2.3532"}
}

# max_delay bounds
check "the reset bound at slow reads 2.3532 ns" {[reports::bound_slack [case flow_bound_reset_slow.rpt]] eq "2.3532"}
check "the trig clear bound at fast reads 4.4785 ns" {[reports::bound_slack [case flow_bound_trig_clear_fast.rpt]] eq "4.4785"}
fails "a setup report read as a bound fails" {reports::bound_slack [case flow_setup_slow.rpt]} "*groups asynchronous, clk beside the bound"
fails "a hold report read as a bound fails" {reports::bound_slack [case flow_hold_fast.rpt]} "*min path where max*"
fails "a missing bound report fails" {reports::bound_slack [case flow_bound_absent.rpt]} "no report at*"
fails "a group that the report lacks fails" {reports::group_slack [case flow_bound_reset_slow.rpt] max clk} "*no path in the group clk"
fails "a path without its group fails" {reports::group_slacks [case flow_setup_no_group.rpt] max} "*has no path group"
fails "a path without its group fails the worst slack too" {reports::worst_slack [case flow_setup_no_group.rpt] max} "*has no path group"
fails "a garbled slack fails the groups" {reports::group_slacks [case flow_setup_garbled.rpt] max} "unreadable slack*"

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

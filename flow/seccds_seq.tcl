#!/usr/bin/env tclsh
# Sequencer through the stock flow

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow reports.tcl]

set work [file join $root build flow]
set results [file join $work results sky130hd seccds_seq base]
set logs [file join $work logs sky130hd seccds_seq base]
set limit_seconds 900

proc say {message} {
    puts stderr "flow: $message"
}

# One variable as the stock Makefile sees it with our configuration
proc flow_variable {name} {
    set text [exec make -s -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=flow/config.mk WORK_HOME=$::work print-$name 2>@1]
    if {![regexp -line "^$name: (.+)\$" $text -> value]} { error "the flow does not set $name" }
    return [string trim $value]
}

proc run {name log args} {
    if {[catch {exec timeout $::limit_seconds {*}$args >& $log}]} {
        error "$name failed, see [string range $log [string length $::root/] end]"
    }
}

proc main {} {
    global root work results logs

    # Check the environment
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    foreach tool {make timeout sta openroad} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on the PATH" }
    }

    # Start clean, so that no report of an earlier run can be read
    foreach folder {results logs reports objects timing checks} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set started [clock seconds]

    # Run the stock flow to the routed design
    say "running the stock flow (build/flow/flow.log)"
    run "the stock flow" [file join $work flow.log] \
        make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=flow/config.mk WORK_HOME=$work finish
    foreach name {6_final.odb 6_final.v 6_final.spef} {
        set path [file join $results $name]
        if {![file isfile $path] || [file size $path] == 0} { error "no routed design: $name is missing" }
    }
    say "flow done in [expr {[clock seconds] - $started}] s"

    # Time each corner alone
    # setup.rpt and hold.rpt hold the worst path of every path group. The
    # clock group is clk, recovery and removal against clk form the group
    # asynchronous, and each max_delay bound has its own report.
    set corners [flow_variable CORNERS]
    if {$corners ne "slow fast"} { error "the flow's corners are $corners, not slow and fast" }
    set setup {}
    set hold {}
    set figures {}
    foreach corner $corners {
        set liberty [flow_variable [string toupper $corner]_LIB_FILES]
        if {[llength $liberty] != 1} { error "the $corner corner has [llength $liberty] Liberty files, not one" }
        set folder [file join $work timing $corner]
        file mkdir $folder
        set ::env(SEQUENCER_LIBERTY) $liberty
        set ::env(SEQUENCER_NETLIST) [file join $results 6_final.v]
        set ::env(SEQUENCER_SPEF) [file join $results 6_final.spef]
        set ::env(SEQUENCER_SDC) [file join $root flow seccds_seq.sdc]
        set ::env(SEQUENCER_TIMING) $folder
        say "timing the $corner corner with [file tail $liberty]"
        run "timing at the $corner corner" [file join $folder sta.log] \
            sta -no_init -no_splash -exit [file join $root flow timing.tcl]

        set findings [reports::setup_findings [file join $folder check_setup.rpt]]
        if {[llength $findings]} { error "check_setup at the $corner corner: [join $findings {, }]" }
        set setup_report [file join $folder setup.rpt]
        set hold_report [file join $folder hold.rpt]
        set corner_setup [list [reports::worst_slack $setup_report max]]
        set corner_hold [reports::worst_slack $hold_report min]
        lappend figures \
            clock_setup_slack_${corner}_ns [reports::group_slack $setup_report max clk] \
            clock_hold_slack_${corner}_ns [reports::group_slack $hold_report min clk] \
            recovery_slack_${corner}_ns [reports::group_slack $setup_report max asynchronous] \
            removal_slack_${corner}_ns [reports::group_slack $hold_report min asynchronous]
        foreach bound {reset_bound trig_bound trig_clear_bound} {
            set slack [reports::bound_slack [file join $folder $bound.rpt]]
            lappend corner_setup $slack
            lappend figures ${bound}_slack_${corner}_ns $slack
        }
        lappend setup [reports::worst $corner_setup]
        lappend hold $corner_hold
        say "$corner corner: setup slack [lindex $setup end] ns, hold slack $corner_hold ns"
    }

    # Check antennas on the final database
    set folder [file join $work checks]
    file mkdir $folder
    set ::env(SEQUENCER_ODB) [file join $results 6_final.odb]
    set ::env(SEQUENCER_CHECKS) $folder
    say "checking antennas"
    run "the antenna check" [file join $folder antennas.log] \
        openroad -no_init -no_splash -exit [file join $root flow antennas.tcl]

    # Count violations
    # The router's count is the last "Number of violations" of detailed_route in
    # the stock flow's 5_2_route.log. The antenna counts are the net and pin
    # totals that check_antennas prints on 6_final.odb, in checks/antennas.log.
    set router [reports::router_violations [file join $logs 5_2_route.log]]
    set antennas [reports::antenna_violations [file join $folder antennas.log]]
    say "$router router violations, $antennas antenna violations"
    say "done in [expr {[clock seconds] - $started}] s"

    # Print the worst slacks over everything, then each group and bound at each corner
    puts "setup_slack_ns = [reports::worst $setup]"
    puts "hold_slack_ns = [reports::worst $hold]"
    puts "violations = [expr {$router + $antennas}]"
    foreach {name slack} $figures {
        puts "$name = $slack"
    }
}

if {[catch main message]} {
    say "FAILED: $message"
    exit 1
}

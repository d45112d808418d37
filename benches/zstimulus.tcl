#!/usr/bin/env tclsh
# Impedance bench stimulus from a case list

source [file join [file dirname [info script]] impedance.tcl]

namespace eval zstimulus {
    # The electrode is set up in a window well before each trigger, with its blocking
    # capacitor shorted and the probe current off, so nothing flows while R, C or the
    # body level change.
    variable reset_start 145e-6
    variable setup 125e-6
    variable reset_end 105e-6
    # zmode is moved between clock edges, since the sequencer samples it on a rising one
    variable mode_change 72.5e-6
    variable edge 50e-9
}

# Add a change of a source's value, unless the value stays
proc zstimulus::change {name time value ramp} {
    upvar 1 $name points
    if {[llength $points] == 0} {
        set points [list 0 $value]
        return
    }
    set last [lindex $points end]
    if {$value == $last} return
    lappend points $time $last [expr {$time + $ramp}] $value
}

proc zstimulus::pwl {points} {
    set text ""
    foreach {t v} $points {
        append text [format " %.9g %.9g" $t $v]
    }
    return $text
}

proc zstimulus::main {argv} {
    variable reset_start
    variable setup
    variable reset_end
    variable mode_change
    variable edge
    if {[llength $argv] != 1} {
        error "usage: zstimulus.tcl CASES"
    }
    set path [lindex $argv 0]
    set case_list [impedance::read_cases $path]
    set triggers [impedance::triggers $case_list]

    # Choose the two blocking capacitors and the charge-balance electrode
    set capacitances [impedance::capacitances $case_list]
    if {[llength $capacitances] == 0} {
        set capacitances {1e-6}
    }
    set low [lindex $capacitances 0]
    set high [lindex $capacitances end]
    set balance ""
    foreach case $case_list {
        if {[dict get $case kind] eq "balance"} {
            set balance $case
            break
        }
    }
    if {$balance eq ""} {
        error "$path lists no charge-balance conversion to set that electrode"
    }

    set body {}
    set step {}
    set zbody {}
    set zresistance {}
    set zselect {}
    set zreset [list 0 1]
    set zcurrent {}
    set zratio {}
    set zmode [list 0 0]
    set trig [list 0 0]
    set held 0.0
    foreach case $case_list t $triggers {
        set at [expr {$t - $setup}]

        # Set the impedance-mode electrode and probe
        change zreset [expr {$t - $reset_start}] 1 $edge
        if {[dict get $case kind] eq "balance"} {
            change zcurrent $at 0 $edge
        } else {
            change zbody $at [dict get $case level] $cases::ramp
            change zresistance $at [expr {[dict get $case resistance] * 1e-3}] $edge
            change zselect $at [expr {[dict get $case capacitance] == $high && $high != $low ? 1 : 0}] $edge
            change zcurrent $at [expr {[lindex [impedance::phase_currents $case] 0] * 1e6}] $edge
            change zratio $at [dict get $case ratio] $edge
        }
        change zreset [expr {$t - $reset_end}] 0 $edge
        change zmode [expr {$t - $mode_change}] [expr {[dict get $case kind] eq "balance" ? 0 : 1}] $edge

        # Keep each charge-balance pre-pulse level where the case asks
        # The blocking capacitor keeps every earlier step.
        if {[dict get $case kind] eq "balance"} {
            set at [expr {$t - $cases::setup}]
            change body $at [expr {[dict get $case level] - $held}] $cases::ramp
            change step $at [dict get $case dv] $cases::ramp
            set held [expr {$held + [dict get $case dv]}]
        }

        lappend trig $t 0 [expr {$t + $edge}] 1 [expr {$t + 5e-6}] 1 [expr {$t + 5e-6 + $edge}] 0
    }
    foreach name {zbody zresistance zselect zcurrent zratio} fallback {0.9 1 0 0 1} {
        if {[llength [set $name]] == 0} {
            set $name [list 0 $fallback]
        }
    }

    puts "* bench stimulus, written by benches/zstimulus.tcl from [file tail $path]; do not edit"
    puts ".param tstop=[format %.9g [impedance::stop_time $case_list]]"
    puts "* charge-balance electrode"
    puts [format ".param cblock=%.9g rtissue=%.9g" [dict get $balance capacitance] [dict get $balance resistance]]
    puts "vbody body 0 pwl ([pwl $body])"
    puts "vstep step 0 pwl ([pwl $step])"
    puts "* impedance-mode electrode, tissue resistance in kohm, probe current in uA"
    puts [format ".param zcap_low=%.9g zcap_high=%.9g" $low $high]
    puts "vzbody zbody 0 pwl ([pwl $zbody])"
    puts "vzresistance zresistance 0 pwl ([pwl $zresistance])"
    puts "vzselect zselect 0 pwl ([pwl $zselect])"
    puts "vzreset zreset 0 pwl ([pwl $zreset])"
    puts "vzcurrent zcurrent 0 pwl ([pwl $zcurrent])"
    puts "vzratio zratio 0 pwl ([pwl $zratio])"
    puts "* trigger and mode in units of vdd"
    puts "vtrig_unit trig_unit 0 pwl ([pwl $trig])"
    puts "vzmode_unit zmode_unit 0 pwl ([pwl $zmode])"
    puts "* window of $cases::window clocks, bit by bit"
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        puts "vwindow$bit w$bit 0 [expr {($cases::window >> $bit) & 1 ? "{vdd}" : 0}]"
    }
}

if {[catch {zstimulus::main $argv} message]} {
    puts stderr "zstimulus: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Bench stimulus from a case list

source [file join [file dirname [info script]] cases.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: stimulus.tcl CASES"
    exit 2
}
set path [lindex $argv 0]
set case_list [cases::read $path]

# Body level keeps each pre-pulse pin level where the case asks, since the blocking
# capacitor keeps every earlier step.
set body {0 0}
set step {0 0}
set trig {0 0}
set held 0.0
set k 0
foreach case $case_list {
    lassign $case level dv
    set t [cases::trigger $k]
    set change [expr {$t - $cases::setup}]
    set previous_body [lindex $body end]
    set previous_step [lindex $step end]
    set target [expr {$level - $held}]
    if {$k == 0} {
        set body [list 0 $target]
        set step [list 0 $dv]
    } else {
        lappend body $change $previous_body [expr {$change + $cases::ramp}] $target
        lappend step $change $previous_step [expr {$change + $cases::ramp}] $dv
    }
    lappend trig $t 0 [expr {$t + 50e-9}] 1 [expr {$t + 5e-6}] 1 [expr {$t + 5.05e-6}] 0
    set held [expr {$held + $dv}]
    incr k
}

proc pwl {values} {
    set text ""
    foreach {t v} $values {
        append text [format " %.9g %.9g" $t $v]
    }
    return $text
}

puts "* bench stimulus, written by benches/stimulus.tcl from [file tail $path]; do not edit"
puts ".param tstop=[format %.9g [cases::stop_time $case_list]]"
puts "vbody body 0 pwl ([pwl $body])"
puts "vstep step 0 pwl ([pwl $step])"
puts "* trigger in units of vdd"
puts "vtrig_unit trig_unit 0 pwl ([pwl $trig])"
puts "* charge-balance mode throughout"
puts "vzmode_unit zmode_unit 0 0"
puts "* window of $cases::window clocks, bit by bit"
for {set bit 7} {$bit >= 0} {incr bit -1} {
    puts "vwindow$bit w$bit 0 [expr {($cases::window >> $bit) & 1 ? "{vdd}" : 0}]"
}

#!/usr/bin/env tclsh
# Records made outside CI

set config benches/records.toml
set crossings {ss_1v62_0c ff_1v62_70c sf_1v8_0c sf_1v8_70c fs_1v8_0c fs_1v8_70c tt_rc_high tt_rc_low}

# Run signoff sim and return its output, failing on a crash but not on a missed row
proc simulate {args} {
    puts "signoff sim $args"
    if {[catch {exec signoff sim {*}$args 2>@1} output]} {
        if {![string match "*Not a sign-off*" $output]} {
            error "signoff sim $args failed:\n$output"
        }
    }
    return $output
}

# Lines of a run's output that carry figures, rows and the netlists used
proc summary {output} {
    set kept {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+ [\w.]+( mismatch)?: |row |Not a sign-off)} $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] == 0} {
        error "the run printed no figure:\n$output"
    }
    return $kept
}

proc write_record {name title text} {
    file mkdir doc/records
    set path doc/records/$name.md
    set handle [open $path w]
    puts $handle "# $title\n"
    puts $handle "Written by benches/records.tcl (make [string map {_ -} $name]) from benches/records.toml. Do not edit.\n"
    puts -nonewline $handle $text
    close $handle
    puts "wrote $path"
}

proc block {lines} {
    return "```\n[join $lines \n]\n```\n"
}

# Crossings: each block's shortest bench once at every crossing corner
proc crossings {} {
    global config crossings
    set text "The start-up bench (bias), the stability bench (OTA and buffer) and the function bench (switches, capacitors and the whole circuit) run once at each crossing of the supply, temperature, process and passive ranges. Each row is judged by signoff against the specification's limit.\n\n"
    foreach corner $crossings {
        set output [simulate $config startup stab func --corner $corner --samples 0 --out build/records/crossings_$corner]
        append text "## $corner\n\n[block [summary $output]]\n"
    }
    write_record crossings "Crossings" $text
}

# Mismatch: 100 fixed seeds at tt of +-200 mV from 0.4 and 1.4 V
proc mismatch {} {
    global config
    set output [simulate $config conv -D run=mismatch --corner tt --samples 100 --out build/records/mismatch]
    set values {}
    set handle [open build/records/mismatch/spec/values.csv r]
    foreach line [lrange [split [read $handle] \n] 1 end] {
        if {$line eq ""} continue
        lassign [split $line ,] row where value
        if {$row eq "error" && [string match "*sample*" $where]} {
            if {![string is double -strict $value]} {
                error "values.csv holds a non-number: $line"
            }
            lappend values $value
        }
    }
    close $handle
    if {[llength $values] != 400} {
        error "expected 400 error values from 100 samples of 4 conversions, read [llength $values]"
    }

    # histogram in 0.05 mV bins
    set width 0.05
    set counts {}
    foreach value $values {
        set bin [expr {int($value / $width)}]
        dict incr counts $bin
    }
    set table "| Error (mV) | Conversions |\n|---|---|\n"
    foreach bin [lsort -integer [dict keys $counts]] {
        append table [format "| %.2f to %.2f | %d |\n" [expr {$bin * $width}] [expr {($bin + 1) * $width}] [dict get $counts $bin]]
    }
    set text "Four conversions (+-200 mV from 0.4 and 1.4 V) at tt, each at 100 fixed mismatch seeds.\n\n"
    append text "[block [summary $output]]\n$table"
    write_record mismatch "Mismatch, 100 seeds" $text
}

# Longest window: a window of 255 clocks at ff_hot
proc long_window {} {
    global config
    set output [simulate $config conv -D run=long_window --corner ff_hot --samples 0 --out build/records/long_window]
    set handle [open build/records/long_window/spec/conv/ff_hot/post.log r]
    set conversions {}
    foreach line [split [read $handle] \n] {
        if {[string match "level *" $line]} { lappend conversions $line }
    }
    close $handle
    set text "Two conversions of +-200 mV from 0.9 V with a stimulation window of 255 clocks (12.75 ms), at ff_hot, where the islands leak most.\n\n"
    append text "[block $conversions]\n[block [summary $output]]"
    write_record long_window "Longest window" $text
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {crossings mismatch long_window}} {
    puts stderr "usage: records.tcl crossings|mismatch|long_window"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr "records: $message"
    exit 1
}

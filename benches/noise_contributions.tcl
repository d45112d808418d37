#!/usr/bin/env tclsh
# Largest noise contributions of each network

namespace eval noise {
    variable networks {sample_before sample_after c2_reset transfer c3_reset amplify}
    variable shown 5
}

# Read one network's integrated noise into a dict of device and V rms, with its total
# MOS totals are onoise_total.m.PATH.mMODEL, kit resistors give their body and head
# as onoise_total_r.PATH.rbody and .rhead, and bench resistors onoise_total_rNAME.
# Every suffixed term (id, 1overf, thermal and the like) is part of a total and is skipped.
proc noise::read_network {path} {
    if {![file readable $path]} {
        error "no noise breakdown at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set total ""
    set power {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(\S+)\s+=\s+(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number is not a name and a value: $line"
        }
        if {![string match onoise_total* $name]} continue
        if {$name eq "onoise_total"} {
            set total $value
            continue
        }
        if {[regexp {^onoise_total\.m\.(.+)\.msky130_[^.[:space:]]+$} $name -> device]} {
            # one MOS device
        } elseif {[regexp {^onoise_total_r\.(.+)\.(rbody|rhead)$} $name -> device]} {
            # one kit resistor, body and head
        } elseif {[regexp {^onoise_total_(r[a-z0-9]+)$} $name -> device]
                  && ![regexp {_(thermal|1overf)$} $name]} {
            # one bench resistor
        } else {
            continue
        }
        if {![dict exists $power $device]} {
            dict set power $device 0.0
        }
        dict set power $device [expr {[dict get $power $device] + $value * $value}]
    }
    if {$total eq ""} {
        error "$path holds no onoise_total"
    }
    if {[dict size $power] == 0} {
        error "$path holds no device contribution"
    }
    set result {}
    dict for {device value} $power {
        dict set result $device [expr {sqrt($value)}]
    }
    return [list $total $result]
}

# Devices of one network, largest first
proc noise::largest {contributions count} {
    set pairs [lsort -real -decreasing -stride 2 -index 1 $contributions]
    return [lrange $pairs 0 [expr {2 * $count - 1}]]
}

proc noise::main {argv} {
    variable networks
    variable shown
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no run folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    foreach network $networks {
        lassign [read_network [file join $folder noise_$network.txt]] total contributions
        puts [format "network %s: %.1f uV rms, largest devices:" $network [expr {$total * 1e6}]]
        foreach {device value} [largest $contributions $shown] {
            puts [format "  %-40s %7.1f uV" $device [expr {$value * 1e6}]]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {noise::main $argv} message]} {
        puts stderr "noise contributions: $message"
        exit 1
    }
}

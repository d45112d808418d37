#!/usr/bin/env tclsh
# Sequencer bench and reset test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches seq seq_logs.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build seq]
}
file mkdir $out
cd $root

proc stop {reason} {
    puts stderr "seq: $reason"
    exit 1
}

# Each run: top module, bench source, figure name and the bench's final line
set runs {
    seccds_seq_tb    benches/seq/seccds_seq_tb.sv    failures        "end of seccds_seq bench"
    seccds_seq_reset benches/seq/seccds_seq_reset.sv unknown_outputs "end of seccds_seq reset test"
}
set sources {model/seccds_model.sv rtl/seccds_seq.sv}

set figures {}
foreach {top bench name final} $runs {
    set image [file join $out $top.vvp]
    set log [file join $out $top.log]
    file delete $image $log

    # Compile model, design and bench
    puts stderr "seq: compiling $top"
    set compile_log [file join $out $top.compile.log]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources $bench >& $compile_log}]} {
        stop "compiling $top failed, see $compile_log"
    }

    # Run it
    puts stderr "seq: running $top"
    if {[catch {exec vvp -n $image >& $log}]} {
        stop "$top exited with an error, see $log"
    }

    # Read its figure
    if {[catch {seqlog::figure $log $name $final} value]} {
        stop $value
    }
    puts stderr "seq: $top gives $name = $value"
    lappend figures $name $value
}

foreach {name value} $figures {
    puts "$name = $value"
}

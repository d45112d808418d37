#!/usr/bin/env tclsh
# Tests of the sequencer log reading

set here [file dirname [info script]]
source [file join [file dirname $here] benches seq seq_logs.tcl]
source [file join $here check.tcl]

set bench_end "end of seccds_seq bench"
set reset_end "end of seccds_seq reset test"

proc bench_log {name} {
    return [file join $::here cases $name]
}

puts "sequencer log tests"

# known counts
check "a count of 37 read past the other numbers" {[seqlog::figure [bench_log seq_count.log] failures $bench_end] == 37}
check "a zero read" {[seqlog::figure [bench_log seq_zero.log] failures $bench_end] == 0}
check "24 unknown output bits read" {[seqlog::figure [bench_log seq_reset.log] unknown_outputs $reset_end] == 24}

# broken logs
fails "a log that stops before its final line fails" {
    seqlog::figure [bench_log seq_truncated.log] failures $bench_end
} "*stopped before its final line*"
fails "a doubled figure line fails" {
    seqlog::figure [bench_log seq_doubled.log] failures $bench_end
} "*printed 2 times*"
fails "a garbled number fails" {
    seqlog::figure [bench_log seq_garbled.log] failures $bench_end
} "*garbled figure line*"
fails "a missing log fails" {
    seqlog::figure [bench_log seq_absent.log] failures $bench_end
} "no log *"
fails "a log without the figure fails" {
    seqlog::figure [bench_log seq_no_figure.log] failures $bench_end
} "*no \"failures = \" line*"
fails "a bench log read for the reset figure fails" {
    seqlog::figure [bench_log seq_zero.log] unknown_outputs $reset_end
} "*no \"unknown_outputs = \" line*"

finish

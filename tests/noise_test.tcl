#!/usr/bin/env tclsh
# Tests of the noise breakdown

set here [file dirname [info script]]
source [file join [file dirname $here] benches noise_contributions.tcl]
source [file join $here check.tcl]

puts "noise breakdown tests"

# known answers
lassign [noise::read_network [file join $here cases noise_network.txt]] total devices
check "total read" {abs($total - 5e-5) < 1e-12}
check "a MOS device keeps its total, not its parts" {abs([dict get $devices xdut.xcore.xota.xbias] - 3e-5) < 1e-12}
check "a resistor's body and head add in power" {abs([dict get $devices xdut.xcore.xota.xzero] - 5e-5) < 1e-12}
check "a bench resistor is read" {abs([dict get $devices rtissue] - 2e-6) < 1e-12}
check "no suffixed term is taken as a device" {[dict size $devices] == 4}

# largest first, whatever the order in the file
set order [dict keys [noise::largest $devices 2]]
check "largest two in order" {$order eq {xdut.xcore.xota.xzero xdut.xcore.xota.xbias}}
set reversed [dict create xdut.xcore.xota.xbias 3e-5 xdut.xcore.xota.xzero 5e-5 rtissue 2e-6]
check "the same order from the reversed list" {[dict keys [noise::largest $reversed 2]] eq {xdut.xcore.xota.xzero xdut.xcore.xota.xbias}}

# missing and garbled input
fails "a missing file fails" {noise::read_network [file join $here cases absent.txt]} "no noise breakdown*"
fails "a garbled value fails" {noise::read_network [file join $here cases noise_garbled.txt]} "*not a name and a value*"
fails "a file with no total fails" {noise::read_network [file join $here cases noise_no_total.txt]} "*no onoise_total*"

finish

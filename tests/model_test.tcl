#!/usr/bin/env tclsh
# Tests of the model's parameter extraction

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model extract.tcl]
source [file join $root benches model linearity.tcl]
source [file join $here check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

proc read_case {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Capacitance matrix of a known array, columns as the caps deck prints them
# Each held port reads its coupling, the driven port minus its total.
proc matrix_log {couplings grounds} {
    set lines {}
    foreach driven $model::ports {
        set total [dict get $grounds $driven]
        set column {}
        foreach held $model::ports {
            if {$held eq $driven} continue
            set c 0.0
            foreach key [list "$driven $held" "$held $driven"] {
                if {[dict exists $couplings $key]} { set c [dict get $couplings $key] }
            }
            dict set column $held $c
            set total [expr {$total + $c}]
        }
        foreach held $model::ports {
            set value [expr {$held eq $driven ? -$total : [dict get $column $held]}]
            lappend lines "cap_${driven}_$held = $value"
        }
        lappend lines "cap_${driven}_ground = [dict get $grounds $driven]"
    }
    return [join $lines \n]
}

set couplings [dict create {pin_a ref_a} 6.0e-12 {pin_b ref_b} 5.0e-12 {c2_a c2_b} 4.5e-12 {s n3} 0.75e-12 \
    {ref_a c2_b} 0.1e-15]
set grounds [dict create pin_a 36e-15 ref_a 40e-15 pin_b 73e-15 ref_b 4e-15 \
    c2_a 7e-15 c2_b 55e-15 s 3e-15 n3 9e-15]

puts "figures from a log"
set figures [model::figures [read_case model_supply.log]]
check "idd_enabled read" {[near [dict get $figures idd_enabled] 15.4456e-6 1e-9]}
check "vos_ota keeps its sign" {[dict get $figures vos_ota] < 0}
check "a measure line with spaces is not a figure" {![dict exists $figures enabled_a]}
fails "garbled number" {model::figures "vos_ota = 1.2.3e-5"} "*not a number*"
fails "name printed twice" {model::figures "q_gate = 1e-13\nq_gate = 2e-13"} "*printed twice*"
fails "missing figure" {model::pick [model::figures [read_case model_supply.log]] {t_start idd_off}} "*no 'idd_off'*"
fails "empty log" {model::pick [model::figures ""] {idd_enabled}} "*no 'idd_enabled'*"

puts "capacitor array"
set array [model::capacitances [model::figures [matrix_log $couplings $grounds]]]
check "C1a 6 pF" {[near [dict get $array c1a] 6.0e-12 1e-9]}
check "C1b 5 pF, not C1a" {[near [dict get $array c1b] 5.0e-12 1e-9]}
check "C2 4.5 pF" {[near [dict get $array c2] 4.5e-12 1e-9]}
check "C3 0.75 pF" {[near [dict get $array c3] 0.75e-12 1e-9]}
check "island a load is ref_a's" {[near [dict get $array cpa] 40e-15 1e-6]}
check "C2's plate on island a is c2_a's" {[near [dict get $array cpa2] 7e-15 1e-6]}
check "island b load is ref_b's" {[near [dict get $array cpb] 4e-15 1e-6]}
check "C2's plate on island b is c2_b's" {[near [dict get $array cpb2] 55e-15 1e-6]}
check "summing node load" {[near [dict get $array cs] 3e-15 1e-6]}
set lopsided [string map {"cap_n3_s = 7.5e-13" "cap_n3_s = 7.6e-13"} [matrix_log $couplings $grounds]]
fails "C3 read differently each way" {model::capacitances [model::figures $lopsided]} "*c3 reads*"
set negative [string map {"cap_s_ground = 3e-15" "cap_s_ground = -3e-15"} [matrix_log $couplings $grounds]]
fails "negative load" {model::capacitances [model::figures $negative]} "*negative load*"
set short [join [lrange [split [matrix_log $couplings $grounds] \n] 0 end-1] \n]
fails "missing column entry" {model::capacitances [model::figures $short]} "*no 'cap_n3_ground'*"

puts "top-level loads"
set top [model::top_loads [read_case model_top.spice] 2e-15]
check "one switch on ref_a" {[near [dict get $top ref_a] 2e-15 1e-9]}
check "two switches on c2_a" {[near [dict get $top c2_a] 4e-15 1e-9]}
check "a switch and 4 fF on the summing node" {[near [dict get $top s] 6e-15 1e-9]}
check "a switch on a continued line" {[near [dict get $top pin_a] 2e-15 1e-9]}
check "0.01 pF read in picofarads" {[near [dict get $top n3] 10e-15 1e-9]}
check "nothing on ref_b" {[dict get $top ref_b] == 0.0}
set loaded [model::with_top_loads [dict create cpa 1e-15 cpa2 0 cpb 0 cpb2 0 cs 0] $top]
check "island a's load grows by ref_a's" {[near [dict get $loaded cpa] 3e-15 1e-9]}
check "C2's plate load grows by c2_a's" {[near [dict get $loaded cpa2] 4e-15 1e-9]}
fails "no core" {model::top_loads "* nothing" 2e-15} "*no seccds_core*"
fails "unread capacitor" {model::top_loads [string map {4f 4q} [read_case model_top.spice]] 2e-15} "*unread capacitor*"

puts "loops"
set loops [model::loops [model::figures "ota_a0_db = 80\nota_ugf_hz = 4e5\nphi3_ugf_hz = 1e5"]]
check "OTA gain from 80 dB" {[near [dict get $loops ota_gain] 1e4 1e-9]}
check "phi3 time constant from 100 kHz" {[near [dict get $loops tau_amplify] 1.5915494e-6 1e-6]}
check "autozero time constant from 400 kHz, not the phi3 one" {[near [dict get $loops tau_autozero] 3.9788736e-7 1e-6]}
fails "no crossing" {model::loops [model::figures "ota_a0_db = 80\nota_ugf_hz = 4e5\nphi3_ugf_hz = 0"]} "*unity-gain*"
fails "missing loop" {model::loops [model::figures "ota_a0_db = 80\nphi3_ugf_hz = 1e5"]} "*ota_ugf_hz*"

puts "offset left by the switches"
check "0.75 fC on 0.75 pF lowers the output by 1 mV" \
    {[near [model::offset_left [model::figures "float_fc = 0.75"] 0.75e-12] -1e-3 1e-9]}
check "negative charge raises it" \
    {[near [model::offset_left [model::figures "float_fc = -0.375"] 0.75e-12] 0.5e-3 1e-9]}

puts "difference"
check "model above" {[near [model::diff_mv 0.6612 0.6600] 1.2 1e-9]}
check "model below" {[near [model::diff_mv 0.6600 0.6612] 1.2 1e-9]}

puts "decks"
set cells {seccds_caps}
set flat [model::flatten [file join $here cases model_deck.sp] $root $cells]
check "title kept" {[lindex [split $flat \n] 0] eq "model test deck"}
check "listed cell left out" {[string first "xc1a_1" $flat] < 0}
check "top level kept" {[string first ".subckt seccds_core" $flat] >= 0}
check "root filled in" {[string first "$root/build/seq" $flat] >= 0}
fails "missing include" {model::flatten [file join $here cases model_deck_missing.sp] $root $cells} "*cannot be read*"

puts "parameters"
set parameters [dict merge $array $loops [dict create vos_left 1e-4 idd_disabled 1e-9 idd_enabled 15e-6 \
    q_gate 1e-13 vos_ota -1e-5 vos_buf 2e-6 t_start 2e-5]]
set define [model::parameter_define $parameters]
check "C3 passed on" {[string first ".C3(7.5e-13)" $define] >= 0}
check "every parameter passed on" {[llength [regexp -all -inline {\.[A-Z0-9_]+\(} $define]] == 19}
fails "unmeasured parameter" {model::parameter_define [dict remove $parameters t_start]} "*t_start*"

puts "linearity"
set sweep [linearity::read_sweep "conversion 0.400 -1.0000 0.902400000\nconversion 0.400 +2.0000 0.895200000\nconversions = 2"]
check "step read in volts" {[near [lindex $sweep 0 1] -1e-3 1e-9]}
check "reading kept" {[near [lindex $sweep 1 2] 0.8952 1e-9]}
fails "unfinished sweep" {linearity::read_sweep "conversion 0.400 -1.0000 0.902400000"} "*did not finish*"
fails "missing conversion" {linearity::read_sweep "conversion 0.400 -1.0000 0.9024\nconversions = 2"} "*printed 1*"
fails "garbled reading" {linearity::read_sweep "conversion 0.400 -1.0000 0.90x\nconversions = 1"} "*unparsed*"
set line [linearity::fit {{-0.2 -0.4798} {0.0 0.0002} {0.2 0.4802}}]
check "slope of a known line" {[near [dict get $line slope] 2.4 1e-9]}
check "intercept of a known line" {[near [dict get $line intercept] 0.0002 1e-9]}
set bent {{-0.2 -0.4} {-0.1 -0.2} {0.0 0.001} {0.1 0.2} {0.2 0.4}}
set bent_line [linearity::fit $bent]
check "one raised point moves the intercept by a fifth" {[near [dict get $bent_line intercept] 0.0002 1e-9]}
check "its deviation is four fifths of the bump" {[near [linearity::worst_deviation $bent $bent_line] 0.0008 1e-9]}
set bumps_first {{-0.1 -0.098} {0.0 0.0} {0.1 0.1005}}
set bumps_last {{-0.1 -0.0995} {0.0 0.0} {0.1 0.102}}
set flat [dict create slope 1.0 intercept 0.0]
check "largest deviation first in the list" {[near [linearity::worst_deviation $bumps_first $flat] 0.002 1e-9]}
check "largest deviation last in the list" {[near [linearity::worst_deviation $bumps_last $flat] 0.002 1e-9]}
fails "one point is no line" {linearity::fit {{0.1 0.2}}} "*two points*"

finish

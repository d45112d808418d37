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
    {c3z_s c3z_n} 3.75e-12 {ref_a c2_b} 0.1e-15]
set grounds [dict create pin_a 36e-15 ref_a 40e-15 pin_b 73e-15 ref_b 4e-15 \
    c2_a 7e-15 c2_b 55e-15 s 3e-15 n3 9e-15 c3z_s 6e-15 c3z_n 46e-15]

# Compile the hand-driven model bench with the given parameters and run it
proc run_model {name parameters arguments} {
    set work [file join $::scratch $name]
    file mkdir $work
    set channel [open [file join $work model_parameters.svh] w]
    puts $channel [model::parameter_define $parameters]
    close $channel
    exec sh -c {cd "$1" && shift && exec iverilog "$@"} sh $work -g2012 -I $work -o [file join $work model.vvp] \
        [file join $::here cases model_modes_tb.sv] [file join $::root model seccds_model.sv] 2>@1
    return [model::figures [exec vvp -n [file join $work model.vvp] {*}$arguments]]
}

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
check "C3z 3.75 pF, not C3" {[near [dict get $array c3z] 3.75e-12 1e-9]}
check "C3z's capm plate load is c3z_s's, not its metal3 plate's" {[near [dict get $array cz] 6e-15 1e-6]}
set lopsided [string map {"cap_n3_s = 7.5e-13" "cap_n3_s = 7.6e-13"} [matrix_log $couplings $grounds]]
fails "C3 read differently each way" {model::capacitances [model::figures $lopsided]} "*c3 reads*"
set negative [string map {"cap_s_ground = 3e-15" "cap_s_ground = -3e-15"} [matrix_log $couplings $grounds]]
fails "negative load" {model::capacitances [model::figures $negative]} "*negative load*"
set short [join [lrange [split [matrix_log $couplings $grounds] \n] 0 end-1] \n]
fails "missing column entry" {model::capacitances [model::figures $short]} "*no 'cap_c3z_n_ground'*"
set without_c3z [join [lsearch -all -inline -not [split [matrix_log $couplings $grounds] \n] cap_c3z_n_*] \n]
fails "missing C3z column" {model::capacitances [model::figures $without_c3z]} "*no 'cap_c3z_n_*'*"
set lopsided_z [string map {"cap_c3z_s_c3z_n = 3.75e-12" "cap_c3z_s_c3z_n = 3.7e-12"} [matrix_log $couplings $grounds]]
fails "C3z read differently each way" {model::capacitances [model::figures $lopsided_z]} "*c3z reads*"
set open_z [string map {"cap_c3z_s_c3z_n = 3.75e-12" "cap_c3z_s_c3z_n = 0.0" "cap_c3z_n_c3z_s = 3.75e-12" "cap_c3z_n_c3z_s = 0.0"} \
    [matrix_log $couplings $grounds]]
fails "C3z missing from the array" {model::capacitances [model::figures $open_z]} "*c3z reads*"

puts "capacitor ratio gain"
set ratio_array [dict create c1a 6.0e-12 c1b 6.0e-12 c2 4.5e-12 c3 0.75e-12 c3z 3.75e-12]
check "charge-balance gain 2.4" {[near [model::ratio_gain $ratio_array 0] 2.4 1e-9]}
check "impedance-mode gain 0.4 with C3 + C3z" {[near [model::ratio_gain $ratio_array 1] 0.4 1e-9]}
check "the array's matrix gives C1 C2/(C3' (2 C2 + C1)) with C1 the mean of 6 and 5 pF" \
    {[near [model::ratio_gain $array 1] [expr {5.5 * 4.5 / (4.5 * (9.0 + 5.5))}] 1e-9]}
fails "ratio without C3z" {model::ratio_gain [dict remove $ratio_array c3z] 1} "*no 'c3z'*"

puts "top-level loads"
set top [model::top_loads [read_case model_top.spice] 2e-15]
check "one switch on ref_a" {[near [dict get $top ref_a] 2e-15 1e-9]}
check "two switches on c2_a" {[near [dict get $top c2_a] 4e-15 1e-9]}
check "Sc2a, the mode switch and 4 fF on the summing node" {[near [dict get $top s] 8e-15 1e-9]}
check "a switch on a continued line" {[near [dict get $top pin_a] 2e-15 1e-9]}
check "0.01 pF and the mode switch on n3" {[near [dict get $top n3] 12e-15 1e-9]}
check "the mode and hold switches on c3z_s" {[near [dict get $top c3z_s] 4e-15 1e-9]}
check "a mode switch and 3 fF on c3z_n" {[near [dict get $top c3z_n] 5e-15 1e-9]}
check "nothing on ref_b" {[dict get $top ref_b] == 0.0}
set loaded [model::with_top_loads [dict create cpa 1e-15 cpa2 0 cpb 0 cpb2 0 cs 0 cz 1e-15] $top]
check "island a's load grows by ref_a's" {[near [dict get $loaded cpa] 3e-15 1e-9]}
check "C2's plate load grows by c2_a's" {[near [dict get $loaded cpa2] 4e-15 1e-9]}
check "C3z's plate load grows by c3z_s's" {[near [dict get $loaded cz] 5e-15 1e-9]}
fails "no core" {model::top_loads "* nothing" 2e-15} "*no seccds_core*"
fails "unread capacitor" {model::top_loads [string map {4f 4q} [read_case model_top.spice]] 2e-15} "*unread capacitor*"
fails "array without its C3z ports" {model::top_loads [string map {"c3z_s\n+ c3z_n VSS seccds_caps" "VSS seccds_caps"} \
    [read_case model_top.spice]] 2e-15} "*has 9 nodes*"

puts "loops"
set stab_log "ota_a0_db = 80\nota_ugf_hz = 4e5\nphi3_ugf_hz = 1e5\nphi3_z_a0_db = 70\nphi3_z_ugf_hz = 3e5"
set loops [model::loops [model::figures $stab_log]]
check "OTA gain from 80 dB" {[near [dict get $loops ota_gain] 1e4 1e-9]}
check "phi3 time constant from 100 kHz" {[near [dict get $loops tau_amplify] 1.5915494e-6 1e-6]}
check "impedance-mode phi3 time constant from 300 kHz" {[near [dict get $loops tau_amplify_z] 5.3051648e-7 1e-6]}
check "autozero time constant from 400 kHz, not the phi3 one" {[near [dict get $loops tau_autozero] 3.9788736e-7 1e-6]}
fails "no crossing" {model::loops [model::figures "ota_a0_db = 80\nota_ugf_hz = 4e5\nphi3_ugf_hz = 0\nphi3_z_ugf_hz = 3e5"]} "*unity-gain*"
fails "no impedance-mode crossing" {model::loops [model::figures [string map {"phi3_z_ugf_hz = 3e5" "phi3_z_ugf_hz = 0"} $stab_log]]} \
    "*unity-gain*"
fails "missing loop" {model::loops [model::figures "ota_a0_db = 80\nphi3_ugf_hz = 1e5\nphi3_z_ugf_hz = 3e5"]} "*ota_ugf_hz*"
fails "missing impedance-mode loop" {model::loops [model::figures "ota_a0_db = 80\nota_ugf_hz = 4e5\nphi3_ugf_hz = 1e5"]} \
    "*no 'phi3_z_ugf_hz'*"

puts "offset left by the switches"
check "0.75 fC on 0.75 pF lowers the output by 1 mV" \
    {[near [model::offset_left [model::figures "float_fc = 0.75"] 0.75e-12] -1e-3 1e-9]}
check "negative charge raises it" \
    {[near [model::offset_left [model::figures "float_fc = -0.375"] 0.75e-12] 0.5e-3 1e-9]}

puts "settled readings"
set run [dict create vout_valid 0.660320 expected_vout 0.660315 vout_valid_z 0.74 expected_vout_z 0.7401]
check "5 uV from the settled value passes" {[catch {model::check_settled $run vout_valid expected_vout 10e-6}] == 0}
fails "reading 100 uV below" {model::check_settled $run vout_valid_z expected_vout_z 10e-6} "*vout_valid_z is 0.740000000*"
fails "reading 100 uV above" {model::check_settled [dict create a 0.7402 b 0.7401] a b 10e-6} "*a is 0.740200000*"
fails "no settled value" {model::check_settled [dict remove $run expected_vout_z] vout_valid_z expected_vout_z 10e-6} \
    "*no 'expected_vout_z'*"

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

puts "co-simulation links"
# a co-simulated file under a folder with capitals, which ngspice would lowercase
set upper [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] Model_Links_[pid]]
file mkdir [file join $upper Deck]
foreach name {Seq.vvp other.vvp} {
    close [open [file join $upper $name] w]
}
set two ".model a d_cosim sim_args=\[\"$upper/Seq.vvp\"\]\n.model b d_cosim sim_args=\[\"$upper/other.vvp\"\]\n.end"
set linked [model::link_cosim $two [file join $upper Deck]]
check "first file through cosim1" {[string first {sim_args=["./cosim1"]} $linked] >= 0}
check "second file through cosim2" {[string first {sim_args=["./cosim2"]} $linked] >= 0}
check "no path with capitals left" {[string first $upper $linked] < 0}
check "cosim1 leads to the first file" {[file readlink [file join $upper Deck cosim1]] eq "$upper/Seq.vvp"}
check "cosim2 leads to the second file" {[file readlink [file join $upper Deck cosim2]] eq "$upper/other.vvp"}
check "the rest of the deck kept" {[string match ".model a d_cosim *\n.model b d_cosim *\n.end" $linked]}
check "a deck without sim_args unchanged" {[model::link_cosim ".end" [file join $upper Deck]] eq ".end"}
check "a second deck in the same folder replaces the link" {
    [model::link_cosim "sim_args=\[\"$upper/other.vvp\"\]" [file join $upper Deck]] eq {sim_args=["./cosim1"]}
    && [file readlink [file join $upper Deck cosim1]] eq "$upper/other.vvp"}
fails "missing co-simulated file" {model::link_cosim "sim_args=\[\"$upper/none.vvp\"\]" [file join $upper Deck]} \
    "*none.vvp, which cannot be read*"
file delete -force $upper

puts "switch counts"
set switches [read_case model_switches.spice]
set gates [model::gate_counts $switches]
check "three S1a gates, one on a continued line" {[dict get $gates gates_phi1a] == 3}
check "two S1ae gates, not S1a's three" {[dict get $gates gates_phi1a_bot] == 2}
check "one S1b and one S1be gate" {[dict get $gates gates_phi1b] == 1 && [dict get $gates gates_phi1b_bot] == 1}
check "three transfer switches" {[dict get $gates gates_phi2] == 3}
check "Saz and S3r on PHI_AZ, S3 alone on PHI3" {[dict get $gates gates_phi_az] == 2 && [dict get $gates gates_phi3] == 1}
check "the mode switch and the hold pair count with ZMODE" {[dict get $gates gates_zmode] == 3}
check "nine controls counted" {[dict size $gates] == 9}
fails "switch on an unknown control" {model::gate_counts [string map {"PHI3 VDD" "PHI4 VDD"} $switches]} "*xs3 is on phi4*"
fails "control without a switch" {model::gate_counts [string map {"xs1be_1 ref_b VREF PHI1B_BOT" "xs1be_1 ref_b VREF PHI1B"} $switches]} \
    "*no switch on phi1b_bot*"
fails "no core" {model::gate_counts "* nothing"} "*no seccds_core*"
set charge [model::switch_charge [dict create q_edge 3e-14 t_start 2e-5] [dict create gates_phi3 3]]
check "one switch's charge is the PHI3 edge's over its switches" {[near [dict get $charge q_gate] 1e-14 1e-9]}
check "the edge's charge is not passed on as a parameter" {![dict exists $charge q_edge]}
fails "no PHI3 edge" {model::switch_charge [dict create t_start 2e-5] [dict create gates_phi3 1]} "*no 'q_edge'*"

puts "parameters"
set parameters [dict merge $array $loops $gates [dict create vos_left 1e-4 idd_disabled 1e-9 idd_enabled 15e-6 \
    q_gate 1e-13 vos_ota -1e-5 vos_buf 2e-6 t_start 2e-5]]
set define [model::parameter_define $parameters]
check "C3 passed on" {[string first ".C3(7.5e-13)" $define] >= 0}
check "C3z passed on" {[string first ".C3Z(3.75e-12)" $define] >= 0}
check "impedance-mode time constant passed on" {[string first ".TAU_AMPLIFY_Z(5.30516477e-07)" $define] >= 0}
check "switch counts passed on" {[string first ".GATES_PHI1A_BOT(2)" $define] >= 0}
check "every parameter passed on" {[llength [regexp -all -inline {\.[A-Z0-9_]+\(} $define]] == 31}
fails "unmeasured parameter" {model::parameter_define [dict remove $parameters t_start]} "*t_start*"
fails "unmeasured C3z" {model::parameter_define [dict remove $parameters c3z]} "*c3z*"

puts "model in both modes"
# ideal array, no loads or offsets but 1 mV left by the switches, a fast autozero, and
# 1 pC for each switch's control edge
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch
set ideal [dict create c1a 6e-12 c1b 6e-12 c2 4.5e-12 c3 0.75e-12 c3z 3.75e-12 \
    cpa 0 cpb 0 cpa2 0 cpb2 0 cs 0 cz 0 ota_gain 1e12 tau_autozero 0.1e-6 \
    vos_ota 0 vos_buf 0 vos_left 1e-3 idd_disabled 0 idd_enabled 1e-5 q_gate 1e-12 t_start 1e-6 \
    gates_phi1a 6 gates_phi1a_bot 6 gates_phi1b 6 gates_phi1b_bot 6 gates_phi2 4 gates_phi3 1 \
    gates_phi_az 2 gates_phi_c2 2 gates_zmode 4]
set fast_balance [dict merge $ideal [dict create tau_amplify 1e-6 tau_amplify_z 4e-6]]
set fast_impedance [dict merge $ideal [dict create tau_amplify 4e-6 tau_amplify_z 1e-6]]
# An OTA gain of 100 and 4.5 pF on C3z's capm plate leave a loop gain of 100 x 0.75/5.25
# in the charge-balance mode and 100 x 4.5/13.5 in the impedance mode.
set loaded [dict merge $fast_balance [dict create ota_gain 100.0 cz 4.5e-12]]
set loop_balance [expr {100.0 * 0.75 / 5.25}]
set loop_impedance [expr {100.0 * 4.5 / 13.5}]
# Early readings come 4 us into the amplify step, the settled ones 55 us into it.
set early_1us [expr {1.0 - exp(-4.0)}]
set early_4us [expr {1.0 - exp(-1.0)}]
if {[catch {
    set balance [run_model balance $fast_balance {+va=0.9 +vb=1.0 +vt=1.0}]
    set impedance [run_model impedance $fast_balance {+va=0.7 +vb=1.1 +vt=0.9 +impedance}]
    set falling [run_model falling $fast_balance {+va=1.1 +vb=0.7 +vt=0.9 +impedance}]
    set balance_slow [run_model balance_slow $fast_impedance {+va=0.9 +vb=1.0 +vt=1.0}]
    set impedance_fast [run_model impedance_fast $fast_impedance {+va=0.7 +vb=1.1 +vt=0.9 +impedance}]
    set changed [run_model changed $fast_balance {+va=0.7 +vb=1.1 +vt=0.9 +impedance +mode_change}]
    set unknown [run_model unknown $fast_balance {+va=0.9 +vb=1.0 +vt=1.0 +mode_unknown}]
    set loaded_balance [run_model loaded_balance $loaded {+va=0.9 +vb=1.0 +vt=1.0}]
    set loaded_impedance [run_model loaded_impedance $loaded {+va=0.7 +vb=1.1 +vt=0.9 +impedance}]
} message]} {
    check "the model compiles and runs: $message" {0}
} else {
    check "charge-balance reading VREF - 2.4 dV plus 1 mV" \
        {abs([dict get $balance reading] - (0.9 - 0.24 + 1e-3)) < 1e-6}
    check "impedance reading VREF - 0.4 dV plus 1 mV x C3/(C3 + C3z)" \
        {abs([dict get $impedance reading] - (0.9 - 0.16 + 1e-3 / 6.0)) < 1e-6}
    check "a falling probe reads above VREF" \
        {abs([dict get $falling reading] - (0.9 + 0.16 + 1e-3 / 6.0)) < 1e-6}
    check "charge-balance step settles with TAU_AMPLIFY" \
        {abs([dict get $balance early] - (0.9 - 0.24 * $early_1us + 1e-3 * $early_1us)) < 1e-6}
    check "impedance step settles with TAU_AMPLIFY_Z" \
        {abs([dict get $impedance early] - (0.9 - (0.16 - 1e-3 / 6.0) * $early_4us)) < 1e-6}
    check "slow charge-balance step, fast impedance setting" \
        {abs([dict get $balance_slow early] - (0.9 - (0.24 - 1e-3) * $early_4us)) < 1e-6}
    check "fast impedance step, slow charge-balance setting" \
        {abs([dict get $impedance_fast early] - (0.9 - (0.16 - 1e-3 / 6.0) * $early_1us)) < 1e-6}
    check "charge-balance loop gain without C3z's plate load" \
        {abs([dict get $loaded_balance reading] - (0.9 - 0.24 / (1.0 + 1.0 / $loop_balance) + 1e-3)) < 1e-6}
    check "impedance-mode loop gain with C3z's plate load on S" \
        {abs([dict get $loaded_impedance reading] - (0.9 - 0.16 / (1.0 + 1.0 / $loop_impedance) + 1e-3 / 6.0)) < 1e-6}
    check "S1a's and S1ae's twelve gates draw 12 pC over 1 us as they close" \
        {abs([dict get $balance idd_sample] - 22e-6) < 1e-12}
    check "S3 and two Sc2 switches draw 3 pC over 1 us as PHI3 and PHI_C2 rise" \
        {abs([dict get $balance idd_edge] - 13e-6) < 1e-12}
    check "the supply current returns to its enabled value after every edge" \
        {abs([dict get $balance idd_after] - 10e-6) < 1e-12 && abs([dict get $changed idd_after] - 10e-6) < 1e-12}
    check "no violations in either mode" {[dict get $balance violations] == 0 && [dict get $impedance violations] == 0}
    check "a mode change in the transfer is flagged" {[dict get $changed violations] >= 1}
    check "an unknown mode in the transfer is flagged" {[dict get $unknown violations] >= 1}
}
file delete -force $scratch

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

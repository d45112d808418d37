#!/usr/bin/env tclsh
# Tests of the impedance-mode measurements

set here [file dirname [info script]]
set root [file dirname $here]
source [file join $root benches impedance.tcl]
source [file join $here check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc case_path {name} {
    return [file join $::here cases $name]
}

# Build a synthetic run with a known answer
# The sequencer's schedule starts 140 us after each trigger. The electrode is exact:
# the pin is V0 + R i + the blocking capacitor's integral of i. gain is the
# impedance-mode gain the output follows, sign +1 the correct inversion, delay the
# reversal's lag behind PHASE (s), step_scale a factor on R i, level_offset a
# shift of the pre-probe level, and kick a 10 ns spike on the pin as each plate
# switch opens, late_sample the half clocks by which S1be opens late. An open lead
# holds the pin at open_low, then at
# open_high, with open_dip taking it lower for 1 us at S1a's opening. Only the
# first phase conversions carry PHASE.
proc synthetic {case_list args} {
    array set option [list gain $impedance::gain]
    array set option {sign 1 delay 0.0 late_sample 0 step_scale 1.0 level_offset 0.0
        open_low 0.0067 open_high 1.7938 open_dip "" open_vout 0.19 supply 1.8 phase 99 kick 0.0
        balance_gain 2.4 balance_offset 0.0 balance_scale 1.0 drive_peak 3.0}
    array set option $args
    set half $cases::half_clock
    set vref 0.9
    set triggers [impedance::triggers $case_list]
    set stop [impedance::stop_time $case_list]

    # Schedule every conversion, in half clocks from its start
    set plans {}
    set marks {}
    foreach case $case_list t $triggers {
        set h0 [expr {$t + 140e-6}]
        if {[dict get $case kind] eq "balance"} {
            set end [expr {7 + 2 * $cases::window}]
            set spans [dict create phi1a {0 6} phi1a_bot {0 4} stim [list 7 $end] phase {0 0} \
                phi1b_bot [list [expr {$end + 2}] [expr {$end + 6}]] \
                phi3 [list [expr {$end + 13}] [expr {$end + 18}]] valid [list [expr {$end + 15}] [expr {$end + 17}]]]
        } else {
            set spans [dict create phi1a {2 7} phi1a_bot {2 5} stim {1 17} phase {9 17} \
                phi1b_bot [list 10 [expr {13 + $option(late_sample)}]] phi3 {30 35} valid {32 34}]
        }
        set plan [dict create case $case trigger $t]
        dict for {name span} $spans {
            lassign $span from to
            set times [list [expr {$h0 + $from * $half}] [expr {$h0 + $to * $half}]]
            dict set plan $name $times
            foreach edge $times { lappend marks $edge }
        }
        set reversal [expr {[lindex [dict get $plan phase] 0] + $option(delay)}]
        dict set plan reversal $reversal
        lappend marks $reversal [expr {$h0 + 7 * $half + 1e-6}]
        lappend plans $plan
    }

    # Take 1 us steps off the clock's grid, and points 1 ns either side of every edge
    set times {0.0}
    for {set t 0.5e-6} {$t <= $stop} {set t [expr {$t + 1e-6}]} { lappend times $t }
    foreach mark $marks { lappend times [expr {$mark - 1e-9}] [expr {$mark + 1e-9}] }
    set times [lsort -real -unique $times]

    # Output of each conversion from the pin at its two sampling instants
    foreach plan $plans {
        set case [dict get $plan case]
        set va [pin $plan [lindex [dict get $plan phi1a_bot] 1] option]
        set vb [pin $plan [lindex [dict get $plan phi1b_bot] 1] option]
        switch -- [dict get $case kind] {
            impedance { set target [expr {$vref - $option(sign) * $option(gain) * ($vb - $va)}] }
            open { set target $option(open_vout) }
            balance { set target [expr {$vref - $option(balance_gain) * ($vb - $va) + $option(balance_offset)}] }
        }
        lappend targets $target
    }

    set names $impedance::columns
    foreach name $names { dict set table $name {} }
    set k 0
    set count [llength $plans]
    foreach t $times {
        while {$k + 1 < $count && $t >= [dict get [lindex $plans [expr {$k + 1}]] trigger]} { incr k }
        set plan [lindex $plans $k]
        set case [dict get $plan case]
        set row [dict create time $t vref $vref vdd $option(supply)]
        foreach name {phi1a phi1a_bot phi1b_bot phi3 valid stim phase} {
            lassign [dict get $plan $name] from to
            dict set row $name [expr {$t >= $from && $t < $to ? 1.8 : 0.0}]
        }
        if {$k >= $option(phase)} { dict set row phase 0.0 }
        dict set row vin [pin $plan $t option]
        dict set row zcurrent [current $plan $t]
        set target [lindex $targets $k]
        set previous [expr {$k > 0 ? [lindex $targets [expr {$k - 1}]] : $vref}]
        dict set row vout [expr {$t >= [lindex [dict get $plan phi3] 0] ? $target : $previous}]
        dict set row vadc [expr {$t >= [lindex [dict get $plan valid] 0] ? $target : $previous}]
        lassign [dict get $plan stim] from to
        set drive [dict get $case level]
        if {[dict get $case kind] eq "balance" && $t >= $from && $t < $to} { set drive $option(drive_peak) }
        dict set row vdrive $drive
        foreach name $names { dict lappend table $name [dict get $row $name] }
    }
    return $table
}

# Probe current of one conversion at a time
proc current {plan t} {
    set case [dict get $plan case]
    if {[dict get $case kind] ne "impedance"} { return 0.0 }
    lassign [dict get $plan stim] start end
    set reversal [dict get $plan reversal]
    lassign [impedance::phase_currents $case] first second
    if {$t < $start || $t >= $end} { return 0.0 }
    if {$t < $reversal} { return [expr {-$first}] }
    return $second
}

# Pin of one conversion at a time
proc pin {plan t optionName} {
    upvar 1 $optionName option
    set case [dict get $plan case]
    set level [dict get $case level]
    lassign [dict get $plan stim] start end
    switch -- [dict get $case kind] {
        balance {
            if {$t < $end} { return $level }
            return [expr {$level + $option(balance_scale) * [dict get $case dv]}]
        }
        open {
            set reversal [dict get $plan reversal]
            set opening [lindex [dict get $plan phi1a] 1]
            if {$t < $start || $t >= $end} { return $level }
            if {$option(open_dip) ne "" && $t >= $opening && $t < $opening + 1e-6} { return $option(open_dip) }
            if {$t < $reversal} { return $option(open_low) }
            return $option(open_high)
        }
    }
    set kick 0.0
    foreach name {phi1a_bot phi1b_bot} {
        set opening [lindex [dict get $plan $name] 1]
        if {$t >= $opening && $t < $opening + 10e-9} { set kick $option(kick) }
    }
    set reversal [dict get $plan reversal]
    lassign [impedance::phase_currents $case] first_current second_current
    set capacitance [dict get $case capacitance]
    set base [expr {$level + $option(level_offset)}]
    if {$t < $start} { return $base }
    set first [expr {min($t, $reversal) - $start}]
    set second [expr {max(0.0, min($t, $end) - $reversal)}]
    set held [expr {(-$first_current * $first + $second_current * $second) / $capacitance}]
    set drop [expr {$option(step_scale) * [dict get $case resistance] * [current $plan $t]}]
    return [expr {$base + $held + $drop + $kick}]
}

# Measure a synthetic run as the bench does
proc measured {case_list table} {
    set samples [measure::conversions $table [llength $case_list] $cases::half_clock]
    set probes [impedance::probes $table $case_list $samples]
    return [list $samples $probes]
}

# Write a table as ngspice's wrdata does
proc write_table {table path} {
    set handle [open $path w]
    set names $impedance::columns
    set length [llength [dict get $table time]]
    for {set i 0} {$i < $length} {incr i} {
        set line ""
        foreach name $names { append line [format " %.12e" [lindex [dict get $table $name] $i]] }
        puts $handle $line
    }
    close $handle
}

puts "impedance tests"
set probes_list [impedance::read_cases [case_path zconv_probes.cases]]
lassign [lrange $probes_list 0 4] plain large mismatched open balance

# current rule, with each term the lesser in turn
check "rule at 200 ohm from 0.9 V is 0.7 V over 422 ohm" {[near [impedance::largest_current 200 0.9] [expr {0.7 / (200 + 200e-6 / 0.9e-6)}] 1e-12]}
check "rule at 5 kohm from 0.9 V is 134.04 uA" {[near [impedance::largest_current 5000 0.9] 134.0426e-6 1e-9]}
check "rule at 5 kohm from 1.4 V takes the upper bound, 40 uA" {[near [impedance::largest_current 5000 1.4] 40e-6 1e-12]}
check "rule at 200 ohm from 0.3 V takes the lower bound, 0.24 mA" {[near [impedance::largest_current 200 0.3] [expr {0.1 / (200 + 200e-6 / 0.9e-6)}] 1e-12]}
fails "1.7 mA at 200 ohm breaks the rule" {impedance::read_cases [case_path zconv_over_rule.cases]} "*line 3*exceeds*current rule*"
fails "an open lead is held to the rule at 5 kohm" {impedance::read_cases [case_path zconv_open_over_rule.cases]} "*open probe of 150 uA*at 5000 ohm"
fails "a stronger second phase is held to the rule" {impedance::read_cases [case_path zconv_ratio_over_rule.cases]} "*exceeds*"

# case list
check "five cases read" {[llength $probes_list] == 5}
check "current read in uA" {[near [dict get $plain current] 1e-3 1e-15]}
check "capacitance read in uF" {[near [dict get $large capacitance] 1.1e-6 1e-18]}
check "ratio read, 1 by default" {[dict get $mismatched ratio] == 0.99 && [dict get $plain ratio] == 1.0}
check "step read in mV" {[near [dict get $balance dv] 0.01 1e-15]}
check "an impedance slot is 24 clocks and a charge-balance slot 28" {[near [lindex [impedance::triggers $probes_list] 1] 1.51e-3 1e-12] && [near [impedance::stop_time $probes_list] [expr {310e-6 + 4 * 1.2e-3 + 1.4e-3}] 1e-12]}
fails "a missing case list fails" {impedance::read_cases [case_path absent.cases]} "no case list*"
fails "a garbled line fails" {impedance::read_cases [case_path zconv_garbled.cases]} "*non-number*"
fails "a missing field fails" {impedance::read_cases [case_path zconv_missing_field.cases]} "*line 2 is not a resistance*"
fails "an unknown kind fails" {impedance::read_cases [case_path zconv_unknown_kind.cases]} "*line 2 is not a case*"
fails "a negative resistance fails" {impedance::read_cases [case_path zconv_negative.cases]} "*must be positive*"
fails "a case list with no window fails" {impedance::read_cases [case_path zconv_no_window.cases]} "*gives no window"
fails "a third capacitance fails" {impedance::read_cases [case_path zconv_three_capacitors.cases]} "*more than two blocking capacitances"
fails "two charge-balance electrodes fail" {impedance::read_cases [case_path zconv_two_electrodes.cases]} "*more than one electrode"

# known answers
set table [synthetic $probes_list]
lassign [measured $probes_list $table] samples probes
check "R at 200 ohm reads exactly" {[near [impedance::resistance [lindex $samples 0] 1e-3] 200.0 1e-6]}
check "R at 5 kohm reads exactly" {[near [impedance::resistance [lindex $samples 1] 100e-6] 5000.0 1e-5]}
check "exact readings have no error" {[impedance::error_pct $plain [lindex $samples 0]] < 1e-6 && [impedance::error_pct $large [lindex $samples 1]] < 1e-6}
check "a second phase 1% short of the first about the programmed current reads (0.01/1.99) T/(2RC) low" {[near [impedance::error_pct $mismatched [lindex $samples 2]] [expr {100 * 0.01 / 1.99 * 200e-6 / (2 * 200 * 0.9e-6)}] 1e-5]}
check "its phases are 2/1.99 and 1.98/1.99 of the programmed current" {[near [lindex [impedance::phase_currents $mismatched] 0] [expr {2e-3 / 1.99}] 1e-15] && [near [lindex [impedance::phase_currents $mismatched] 1] [expr {1.98e-3 / 1.99}] 1e-15]}
check "pin read before the probe" {[near [dict get [lindex $probes 0] before] 0.9 1e-9]}
check "first pin sample on S1ae's edge, 0.9 - 0.2 - 0.1111 V" {[near [dict get [lindex $probes 0] va] [expr {0.7 - 100e-6 * 1e-3 / 0.9e-6}] 1e-9]}
check "pin samples give dV = 2 I R" {[near [dict get [lindex $probes 0] dv] 0.4 1e-9] && [near [dict get [lindex $probes 1] dv] 1.0 1e-9]}
lassign [measured $probes_list [synthetic $probes_list kick 0.01]] kicked kicked_probes
check "a 10 mV kick as the plate switches open leaves the pin samples" {[near [dict get [lindex $kicked_probes 0] dv] 0.4 1e-9]}
check "and the reading" {[impedance::error_pct $plain [lindex $kicked 0]] < 1e-6}
check "reversal found on PHASE" {[near [dict get [lindex $probes 0] reversal] [dict get [lindex $probes 0] phase] 2e-9]}
check "open lead's margin is its nearer rail, VDD + 0.1 V - 1.7938 V" {[near [dict get [lindex $probes 3] margin] 0.1062 1e-9]}
check "charge-balance conversion after the open lead reads no error" {[measure::error_mv [lindex $samples 4]] < 1e-6}
impedance::check_stimulus $table $probes_list $samples $probes
incr passed
puts "pass  a correct stimulus passes its own check"

# factor of 2, a swapped sign and a late reversal
lassign [measured $probes_list [synthetic $probes_list gain [expr {$impedance::gain * 1.01}]]] high
lassign [measured $probes_list [synthetic $probes_list gain 0.4]] ideal
check "the capacitor ratio's 0.4 reads 0.38% high against the datasheet's 0.3985" {[near [impedance::error_pct $plain [lindex $ideal 0]] [expr {100 * (0.4 / 0.3985 - 1)}] 1e-6]}
check "a gain 1% high reads R 1% high" {[near [impedance::error_pct $plain [lindex $high 0]] 1.0 1e-6]}
lassign [measured $probes_list [synthetic $probes_list gain [expr {$impedance::gain * 2}]]] doubled
check "a doubled gain reads 100%" {[near [impedance::error_pct $large [lindex $doubled 1]] 100.0 1e-5]}
lassign [measured $probes_list [synthetic $probes_list sign -1]] swapped
check "a non-inverting output reads 200%" {[near [impedance::error_pct $plain [lindex $swapped 0]] 200.0 1e-5]}
set skewed_table [synthetic $probes_list late_sample 1]
lassign [measured $probes_list $skewed_table] skewed skewed_probes
check "S1be half a clock late passes the stimulus check" {[catch {impedance::check_stimulus $skewed_table $probes_list $skewed $skewed_probes}] == 0}
check "and reads 200 ohm high by 1 mA x 25 us / 0.9 uF" {[near [impedance::error_pct $plain [lindex $skewed 0]] [expr {100 * 1e-3 * 25e-6 / 0.9e-6 / 0.4}] 1e-6]}
set late_table [synthetic $probes_list delay 0.18e-6]
lassign [measured $probes_list $late_table] late late_probes
check "a reversal 0.18 us late reads 200 ohm and 0.9 uF 0.1% low" {[near [impedance::error_pct $plain [lindex $late 0]] 0.1 1e-5]}
check "and 5 kohm and 1.1 uF 0.0033% low" {[near [impedance::error_pct $large [lindex $late 1]] [expr {100 * 0.18e-6 / 5.5e-3}] 1e-6]}
check "and its lag is found" {[near [expr {[dict get [lindex $late_probes 0] reversal] - [dict get [lindex $late_probes 0] phase]}] 0.18e-6 2e-9]}
impedance::check_stimulus $late_table $probes_list $late $late_probes
incr passed
puts "pass  a reversal 0.18 us late passes the stimulus check"

# open lead's worst, from either rail
set low_table [synthetic $probes_list open_low -0.03]
lassign [measured $probes_list $low_table] - low_probes
check "a pin 30 mV below VSS leaves 70 mV" {[near [dict get [lindex $low_probes 3] margin] 0.07 1e-9]}
set high_table [synthetic $probes_list open_high 1.85]
lassign [measured $probes_list $high_table] - high_probes
check "a pin 50 mV above VDD leaves 50 mV" {[near [dict get [lindex $high_probes 3] margin] 0.05 1e-9]}
set dip_table [synthetic $probes_list open_dip -0.15]
lassign [measured $probes_list $dip_table] - dip_probes
check "a dip to -0.15 V reads -50 mV" {[near [dict get [lindex $dip_probes 3] margin] -0.05 1e-9]}
lassign [measured $probes_list [synthetic $probes_list balance_offset -2.4e-3]] offset
check "an output 2.4 mV low after the open lead reads 1 mV of error" {[near [measure::error_mv [lindex $offset 4]] 1.0 1e-6]}

# stimulus checks
fails "a pin 60 mV off its level fails" {
    set shifted [synthetic $probes_list level_offset 0.06]
    impedance::check_stimulus $shifted $probes_list {*}[measured $probes_list $shifted]
} "pin at*before the probe*"
fails "a probe step 3% short fails" {
    set short [synthetic $probes_list step_scale 0.97]
    impedance::check_stimulus $short $probes_list {*}[measured $probes_list $short]
} "pin moved*"
fails "a reversal 0.3 us late fails" {
    set slow [synthetic $probes_list delay 0.3e-6]
    impedance::check_stimulus $slow $probes_list {*}[measured $probes_list $slow]
} "*reversed 0.300 us after PHASE*"
fails "a charge-balance step 3% short fails" {
    set short [synthetic $probes_list balance_scale 0.97]
    impedance::check_stimulus $short $probes_list {*}[measured $probes_list $short]
} "pin stepped*"
fails "a charge-balance stimulator near its rail fails" {
    set railed [synthetic $probes_list drive_peak -11.6]
    impedance::check_stimulus $railed $probes_list {*}[measured $probes_list $railed]
} "stimulator reached*"
fails "a run without PHASE fails" {measured $probes_list [synthetic $probes_list phase 0]} "column phase never swings*"
fails "a probe without PHASE fails" {measured $probes_list [synthetic $probes_list phase 3]} "PHASE rises 3 times where 4 probes*"
fails "a missing conversion fails" {measured [lrange $probes_list 0 3] $table} "*edges where 4 conversions*"
fails "a current that never reverses fails" {
    dict set flat time {0 1e-6 2e-6}
    dict set flat zcurrent {-1e-3 -1e-3 -1e-3}
    impedance::reversal $flat 0 2e-6
} "*never reverses*"

# whole post script on written tables
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] impedance_test_[pid]]
file mkdir $folder
write_table $table [file join $folder conversions.dat]
set script [file join $root benches impedance.tcl]
set status [catch {exec tclsh $script [case_path zconv_probes.cases] $folder} output]
check "post script runs" {$status == 0}
check "three z_err_pct figures" {[llength [regexp -all -inline -line {^z_err_pct = } $output]] == 3}
check "open-lead figures printed once each" {[regexp -line {^open_margin_mv = 106\.2$} $output] && [regexp -line {^open_vout_v = 0\.19$} $output] && [llength [regexp -all -inline -line {^open_err_mv = } $output]] == 1}
check "mismatch figure printed as 0.2792" {[regexp -line {^z_err_pct = 0\.27917} $output]}
file delete [file join $folder conversions.dat]
check "a missing table fails the post script" {[catch {exec tclsh $script [case_path zconv_probes.cases] $folder}]}
file copy [case_path zconv_nan.dat] [file join $folder conversions.dat]
check "a nan in the table fails" {[catch {exec tclsh $script [case_path zconv_probes.cases] $folder} message] && [string match "*non-number: nan*" $message]}
file delete -force $folder
fails "a short line fails" {measure::read_table [case_path zconv_short_line.dat] $impedance::columns} "*fields*"

# stimulus generator
set generator [file join $root benches zstimulus.tcl]
set written [exec tclsh $generator [file join $root benches zconv.cases]]
set handle [open [file join $root benches zconv_stimulus.inc] r]
set committed [read -nonewline $handle]
close $handle
check "the bench's stimulus is current with its case list" {$written eq $committed}
set written [exec tclsh $generator [case_path zconv_probes.cases]]
check "stop time after the last slot" {[string match "*.param tstop=0.00651\n*" $written]}
check "charge-balance electrode from its case" {[string match "*.param cblock=9e-07 rtissue=2000\n*" $written]}
check "two blocking capacitors" {[string match "*.param zcap_low=9e-07 zcap_high=1.1e-06\n*" $written]}
check "zmode high for the probes and low for the charge-balance case" {[string match "*vzmode_unit zmode_unit 0 pwl ( 0 0 0.0002375 0 0.00023755 1 0.0050375 1 0.00503755 0)*" $written]}
check "probe current in uA, set inside each reset" {[string match "*vzcurrent zcurrent 0 pwl ( 0 1000 0.001385 1000 0.00138505 100 *" $written]}
fails "a case list without a charge-balance conversion fails" {exec tclsh $generator [case_path zconv_no_balance.cases]} "*no charge-balance conversion*"

finish

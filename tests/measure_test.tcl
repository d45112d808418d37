#!/usr/bin/env tclsh
# Tests of the conversion measurements

set here [file dirname [info script]]
set root [file dirname $here]
source [file join $root benches cases.tcl]
source [file join $root benches measure.tcl]
source [file join $here check.tcl]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Build a synthetic run with a known answer
# Each conversion lasts 26 half clocks, as the sequencer makes it with a window of 0.
# gain is the magnitude the output follows, sign +1 the correct inversion,
# tail the output's distance from its final value when phi3 starts (V), and tau
# the time constant of that tail (s).
proc synthetic {case_list args} {
    array set option {gain 2.4 sign 1 tail 0.0 tau 1e-3 ring 0 offset 0.0 adc_offset 0.0 drive_peak 3.0 step_scale 1.0 supply 17e-6 kick 0.0 pull 0.0}
    array set option $args
    set half $cases::half_clock
    set vref 0.9
    set rows {}
    set period [expr {28 * 2 * $half}]
    set step [expr {$half / 25.0}]
    set stop [expr {[llength $case_list] * $period + 2 * $half}]
    set output $vref
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set k [expr {int($t / $period)}]
        set local [expr {$t - $k * $period}]
        set h [expr {$local / $half}]
        if {$k < [llength $case_list]} {
            lassign [lindex $case_list $k] level dv
        } else {
            lassign [lindex $case_list end] level dv
            set h 99
        }
        set dv [expr {$dv * $option(step_scale)}]
        set phi1a [expr {$h >= 1 && $h < 7 ? 1.8 : 0.0}]
        set phi1a_bot [expr {$h >= 1 && $h < 5 ? 1.8 : 0.0}]
        set phi1b_bot [expr {$h >= 11 && $h < 15 ? 1.8 : 0.0}]
        set phi3 [expr {$h >= 20 && $h < 25 ? 1.8 : 0.0}]
        set valid [expr {$h >= 22 && $h < 24 ? 1.8 : 0.0}]
        set vin [expr {$h < 8 ? $level : $level + $dv}]
        # the pin pulled by a charged C1a for 2 us after S1a closes
        if {$h >= 1.01 && $h < 1.09} {
            set vin [expr {$vin - $option(pull)}]
        }
        # S1ae's kick on the pin for 2 us after it opens
        if {$h >= 4.99 && $h < 5.07 && $phi1a_bot == 0} {
            set vin [expr {$vin + $option(kick)}]
        }
        set target [expr {$vref - $option(sign) * $option(gain) * $dv + $option(offset)}]
        if {$h >= 20 && $h < 25} {
            # settle exponentially from phi3's start, or ring about the target
            # with a period of 20 us
            set since [expr {($h - 20) * $half}]
            set remaining [expr {$option(tail) * exp(-$since / $option(tau))}]
            if {$option(ring)} {
                set remaining [expr {$remaining * cos(2 * acos(-1) * $since / (0.8 * $half))}]
            }
            set output [expr {$target + $remaining}]
        } elseif {$h >= 25 && $h < 99} {
            set output $target
        }
        set vadc [expr {$h >= 22 && $h < 99 ? $target + $option(adc_offset) : $vref}]
        set drive [expr {$h >= 8 && $h < 9 ? $option(drive_peak) : $vin}]
        set charge [expr {$option(supply) * $t}]
        lappend rows [list $t $phi1a $phi1a_bot $phi1b_bot $phi3 $valid $vin $vadc $vref $output $drive $charge]
    }
    set table {}
    foreach name $measure::columns { dict set table $name {} }
    foreach row $rows {
        foreach name $measure::columns value $row { dict lappend table $name $value }
    }
    return $table
}

puts "measure tests"

# known answers
set pair [cases::read [file join $here cases pair_10mv.cases]]
set table [synthetic $pair gain 2.424]
set samples [measure::conversions $table 2 $cases::half_clock]
check "pin step read from the pin" {[near [dict get [lindex $samples 0] dv] 0.010 1e-9]}
check "gain of a known 2.424" {[near [lindex [measure::gains $pair $samples] 0] 2.424 1e-9]}
check "error of a 1% gain excess is 0.1 mV at 10 mV" {[near [measure::error_mv [lindex $samples 0]] 0.1 1e-6]}
check "reading in mV" {[near [measure::reading_mv [lindex $samples 0]] 10.1 1e-6]}
check "reading at VOUT in mV" {[near [measure::output_reading_mv [lindex $samples 0]] 10.1 1e-6]}
set offset_pair [measure::conversions [synthetic $pair offset -2.4e-3] 2 $cases::half_clock]
check "an output 2.4 mV low reads 1 mV more at VOUT" {[near [measure::output_reading_mv [lindex $offset_pair 0]] 11.0 1e-6]}
check "and 1 mV more at the ADC" {[near [measure::reading_mv [lindex $offset_pair 0]] 11.0 1e-6]}
set adc_charge [measure::conversions [synthetic $pair adc_offset -2.4e-3] 2 $cases::half_clock]
check "charge on the ADC sample moves the ADC reading" {[near [measure::reading_mv [lindex $adc_charge 0]] 11.0 1e-6]}
check "and leaves the reading at VOUT" {[near [measure::output_reading_mv [lindex $adc_charge 0]] 10.0 1e-6]}
check "supply current from the charge slope" {[near [measure::supply_ua $table [lindex $samples 0]] 17.0 1e-6]}
check "settled output reads no settling" {[near [measure::settle_mv [lindex $samples 0]] 0.0 1e-9]}

# factor of 2 and a swapped sign
set doubled [measure::conversions [synthetic $pair gain 4.8] 2 $cases::half_clock]
check "a doubled gain reads 4.8" {[near [lindex [measure::gains $pair $doubled] 0] 4.8 1e-9]}
check "a doubled gain reads 10 mV of error at 10 mV" {[near [measure::error_mv [lindex $doubled 0]] 10.0 1e-6]}
set kicked [measure::conversions [synthetic $pair kick 50e-6] 2 $cases::half_clock]
check "a plate switch's kick after it opens is not the pin's level" {[near [dict get [lindex $kicked 0] va] 0.9 1e-9]}
check "nor part of the pin's step" {[near [dict get [lindex $kicked 0] dv] 0.010 1e-9]}
set pulled_table [synthetic $pair pull 0.3]
set pulled [measure::conversions $pulled_table 2 $cases::half_clock]
check "a 0.3 V pull as S1a closes reads 0.3 V" {[near [measure::pin_kick $pulled_table [dict get [lindex $pulled 0] start] $cases::half_clock] 0.3 1e-9]}
check "and a still pin reads none" {[near [measure::pin_kick $table [dict get [lindex $samples 0] start] $cases::half_clock] 0.0 1e-12]}
check "the pull is not the pin's level" {[near [dict get [lindex $pulled 0] va] 0.9 1e-9]}
set swapped [measure::conversions [synthetic $pair sign -1] 2 $cases::half_clock]
check "a non-inverting output reads 20 mV of error at 10 mV" {[near [measure::error_mv [lindex $swapped 0]] 20.0 1e-6]}

# settling tails with a 0.5 ms time constant, 0.83 of the start left at the last sample
# The last quarter clock moves such a tail by 2.5% only.
set tail [measure::conversions [synthetic $pair tail 1.2e-3 tau 0.5e-3] 2 $cases::half_clock]
check "a 1.2 mV tail of 0.5 ms reads 0.415 mV input-referred" {[near [measure::settle_mv [lindex $tail 0]] 0.4145 0.008]}
set double_tail [measure::conversions [synthetic $pair tail 2.4e-3 tau 0.5e-3] 2 $cases::half_clock]
check "a 2.4 mV tail of 0.5 ms reads 0.829 mV" {[near [measure::settle_mv [lindex $double_tail 0]] 0.8290 0.016]}
set falling_tail [measure::conversions [synthetic $pair tail -1.2e-3 tau 0.5e-3] 2 $cases::half_clock]
check "a tail from below reads the same as one from above" {[near [measure::settle_mv [lindex $falling_tail 0]] 0.4145 0.008]}
set fast_tail [measure::conversions [synthetic $pair tail 0.5 tau 2e-6] 2 $cases::half_clock]
check "a 0.5 V step with a 2 us time constant reads settled" {[measure::settle_mv [lindex $fast_tail 0]] < 0.001}
set slow_tail [measure::conversions [synthetic $pair tail 12e-3 tau 10e-3] 2 $cases::half_clock]
check "a 10 ms tail reads 49 times its last movement" {[near [measure::settle_mv [lindex $slow_tail 0]] [expr {49 * 12e-3 * exp(-81.25e-6 / 10e-3) * (1 - exp(-12.5e-6 / 10e-3)) / 2.4 * 1e3}] 0.01]}
set ringing [measure::conversions [synthetic $pair tail 1e-3 tau 30e-6 ring 1] 2 $cases::half_clock]
check "a ringing output reads its larger step" {[near [measure::settle_mv [lindex $ringing 0]] [expr {1e-3 * (exp(-68.75 / 30) * abs(cos(acos(-1) * 68.75 / 10)) + exp(-81.25 / 30) * abs(cos(acos(-1) * 81.25 / 10))) / 2.4 * 1e3}] 0.002]}

# the pair in either order
set reversed [cases::read [file join $here cases pair_10mv_reversed.cases]]
set reversed_samples [measure::conversions [synthetic $reversed gain 2.424] 2 $cases::half_clock]
set forward_gain [lindex [measure::gains $pair $samples] 0]
set reversed_gain [lindex [measure::gains $reversed $reversed_samples] 0]
check "gain does not depend on the order of the pair" {[near $forward_gain $reversed_gain 1e-9]}
check "one gain for one pair" {[llength [measure::gains $reversed $reversed_samples]] == 1}

# edges in both directions, to within the 1 us sample step
set rises [measure::edges $table phi1a rise]
set falls [measure::edges $table phi1a fall]
check "phi1a rises one half clock into each conversion" {[near [lindex $rises 0] [expr {1 * $cases::half_clock}] 1e-6]}
check "phi1a falls six half clocks after it rose" {[near [expr {[lindex $falls 0] - [lindex $rises 0]}] [expr {6 * $cases::half_clock}] 1e-6]}

# bench checks
check "a correct stimulus passes its own check" {[catch {measure::check_stimulus $table $pair $samples}] == 0}
fails "a step 3% short fails" {
    set short [synthetic $pair step_scale 0.97]
    measure::check_stimulus $short $pair [measure::conversions $short 2 $cases::half_clock]
} "pin stepped*"
fails "a stimulator within 0.5 V of its rail fails" {
    set high [synthetic $pair drive_peak -11.6]
    measure::check_stimulus $high $pair [measure::conversions $high 2 $cases::half_clock]
} "stimulator reached*"

# missing and garbled input
fails "a missing table fails" {measure::read_table [file join $here cases absent.dat]} "no waveform table*"
fails "a non-number fails" {measure::read_table [file join $here cases garbled.dat]} "*non-number*"
fails "a nan fails" {measure::read_table [file join $here cases nan.dat]} "*non-number: nan*"
fails "a short line fails" {measure::read_table [file join $here cases short_line.dat]} "*fields*"
fails "a garbled case list fails" {cases::read [file join $here cases garbled.cases]} "*not a level and a step*"
fails "a window past 255 fails" {cases::read [file join $here cases bad_window.cases]} "*not a window*"
fails "a case list with no window fails" {cases::read [file join $here cases no_window.cases]} "*gives no window*"
cases::read [file join $here cases pair_10mv.cases]
check "a window of 0 runs one clock, so a slot is 19 clocks" {[near [cases::slot] 0.95e-3 1e-12]}
set cases::window 255
check "a window of 255 makes a slot of 273 clocks" {[near [cases::slot] 13.65e-3 1e-12]}
cases::read [file join $here cases idle_20ms.cases]
check "an idle of 20 ms moves the first trigger to 20.31 ms" {[near [cases::trigger 0] 20.31e-3 1e-12]}
cases::read [file join $here cases pair_10mv.cases]
check "and the next list starts at 0.31 ms again" {[near [cases::trigger 0] 0.31e-3 1e-12]}
fails "an idle time with a unit fails" {cases::read [file join $here cases bad_idle.cases]} "*not an idle time*"
fails "a case with no step fails" {cases::read [file join $here cases no_step.cases]} "*no step*"
fails "a missing conversion fails" {measure::conversions $table 3 $cases::half_clock} "*edges where 3 conversions*"
fails "a flat logic column fails" {
    dict set flat_table time {0 1 2}
    dict set flat_table valid {0 0 0}
    measure::edges $flat_table valid fall
} "*never swings*"

finish

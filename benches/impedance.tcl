#!/usr/bin/env tclsh
# Impedance-mode figures

source [file join [file dirname [info script]] cases.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval impedance {
    # datasheet's gain magnitude in the impedance mode, |G_Z|
    # The capacitor ratio gives 0.4. The drawn array's island loads, balanced for
    # the charge-balance excursions, take the simulated gain 0.2 to 0.55% below it
    # over 200 ohm to 5 kohm and the three corners. 0.3985 centres that spread.
    variable gain 0.3985
    variable phase_length 200e-6
    # blocking capacitance at its -10% value, which the current rule assumes
    variable rule_capacitance 0.9e-6
    variable pin_low 0.2
    variable pin_high 1.6
    # largest tissue resistance of the range, at which an open lead is probed
    variable open_rule_resistance 5e3
    # one impedance conversion with 3 clocks of trigger synchroniser and spare
    variable slot_clocks 24
    variable columns {time phi1a phi1a_bot phi1b_bot phi3 valid vin vadc vref vout vdrive stim phase vdd zcurrent}
    variable level_tolerance 0.05
    variable step_tolerance 0.02
    variable reversal_tolerance 0.2e-6
    # band beyond the supply that an open lead may take the pin to (V)
    variable band 0.1
    # the pre-probe level is read this long before STIM rises
    variable lead_time 2e-6
    # a probe's pin samples are the mean of the pin this long either side of the edge
    variable straddle 1e-6
}

# Largest cathodic-first probe current from a pre-pulse level into a resistance (A)
proc impedance::largest_current {resistance level} {
    variable phase_length
    variable rule_capacitance
    variable pin_low
    variable pin_high
    set falling [expr {($level - $pin_low) / ($resistance + $phase_length / $rule_capacitance)}]
    set rising [expr {($pin_high - $level) / $resistance}]
    return [expr {min($falling, $rising)}]
}

# Currents of a probe's two phases
# The case's current is the programmed one, which the chip divides by, and a ratio r
# splits it as 2/(1 + r) and 2r/(1 + r) of it, so the second phase carries 1 - r less
# than the first while the mean stays programmed. The trim loop leaves such a
# mismatch about the programmed current.
proc impedance::phase_currents {case} {
    set current [dict get $case current]
    set ratio [dict get $case ratio]
    set first [expr {2.0 * $current / (1.0 + $ratio)}]
    return [list $first [expr {$first * $ratio}]]
}

# Refuse a probe that the current rule does not allow
# Both phases are held to the rule, so that a mismatch cannot hide a larger phase.
proc impedance::check_rule {case} {
    variable open_rule_resistance
    set resistance [dict get $case resistance]
    if {[dict get $case kind] eq "open"} {
        set resistance $open_rule_resistance
    }
    set level [dict get $case level]
    set limit [largest_current $resistance $level]
    set peak [tcl::mathfunc::max {*}[phase_currents $case]]
    if {$peak > $limit} {
        error [format "%s probe of %.4g uA from %.3f V exceeds the %.4g uA that the current rule allows at %g ohm" \
            [dict get $case kind] [expr {$peak * 1e6}] $level [expr {$limit * 1e6}] $resistance]
    }
}

# Read a case list into a list of dicts, and set the window
proc impedance::read_cases {path} {
    set cases::window ""
    set result {}
    foreach {number line} [cases::entries $path] {
        if {![string is list $line]} {
            error "$path line $number is not a case: $line"
        }
        set fields [lrange $line 1 end]
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number holds a non-number: $line"
            }
        }
        set kind [lindex $line 0]
        switch -- $kind {
            window {
                set value [lindex $fields 0]
                if {[llength $fields] != 1 || ![string is integer -strict $value] || $value < 0 || $value > 255} {
                    error "$path line $number is not a window of 0 to 255 clocks: $line"
                }
                set cases::window $value
                continue
            }
            impedance - open {
                set count [llength $fields]
                if {$count != 4 && !($kind eq "impedance" && $count == 5)} {
                    error "$path line $number is not a resistance, capacitance, level, current and ratio: $line"
                }
                lassign $fields resistance capacitance level current ratio
                if {$ratio eq ""} { set ratio 1.0 }
                if {$resistance <= 0 || $capacitance <= 0 || $current <= 0 || $ratio <= 0} {
                    error "$path line $number holds a value that must be positive: $line"
                }
                set case [dict create kind $kind resistance [expr {double($resistance)}] \
                    capacitance [expr {$capacitance * 1e-6}] level [expr {double($level)}] \
                    current [expr {$current * 1e-6}] ratio [expr {double($ratio)}]]
                if {[catch {check_rule $case} message]} {
                    error "$path line $number: $message"
                }
            }
            balance {
                if {[llength $fields] != 4} {
                    error "$path line $number is not a resistance, capacitance, level and step: $line"
                }
                lassign $fields resistance capacitance level step_mv
                if {$resistance <= 0 || $capacitance <= 0} {
                    error "$path line $number holds a value that must be positive: $line"
                }
                if {$step_mv == 0} {
                    error "$path line $number asks for no step"
                }
                set case [dict create kind balance resistance [expr {double($resistance)}] \
                    capacitance [expr {$capacitance * 1e-6}] level [expr {double($level)}] \
                    dv [expr {$step_mv * 1e-3}]]
            }
            default {
                error "$path line $number is not a case: $line"
            }
        }
        lappend result $case
    }
    if {$cases::window eq ""} {
        error "$path gives no window"
    }
    if {[llength $result] == 0} {
        error "$path lists no conversion"
    }

    # Refuse what the bench's two electrodes cannot make
    set balance_electrodes [lsort -unique [lmap case $result {
        if {[dict get $case kind] ne "balance"} continue
        list [dict get $case resistance] [dict get $case capacitance]
    }]]
    if {[llength $balance_electrodes] > 1} {
        error "$path gives the charge-balance conversions more than one electrode"
    }
    if {[llength [capacitances $result]] > 2} {
        error "$path asks for more than two blocking capacitances"
    }
    return $result
}

# Blocking capacitances of the impedance-mode cases, smallest first
proc impedance::capacitances {case_list} {
    return [lsort -real -unique [lmap case $case_list {
        if {[dict get $case kind] eq "balance"} continue
        dict get $case capacitance
    }]]
}

# Length of the slot of one case
proc impedance::slot {case} {
    variable slot_clocks
    if {[dict get $case kind] eq "balance"} {
        return [cases::slot]
    }
    return [expr {$slot_clocks * 2 * $cases::half_clock}]
}

# Trigger time of every case
proc impedance::triggers {case_list} {
    set time $cases::first_trigger
    set result {}
    foreach case $case_list {
        lappend result $time
        set time [expr {$time + [slot $case]}]
    }
    return $result
}

# Simulated time for a list of cases
proc impedance::stop_time {case_list} {
    return [expr {[lindex [triggers $case_list] end] + [slot [lindex $case_list end]]}]
}

# Index of the last point at or before a time
proc impedance::index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} { return 0 }
    if {$time >= [lindex $times end]} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    return $low
}

# Time at which the probe current first turns from sinking to sourcing
proc impedance::reversal {table start end} {
    set times [dict get $table time]
    set current [dict get $table zcurrent]
    set first [index $times $start]
    set last [index $times $end]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set previous [lindex $current [expr {$i - 1}]]
        set value [lindex $current $i]
        if {$previous < 0 && $value >= 0} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($t1 - $t0) * (0 - $previous) / ($value - $previous)}]
        }
    }
    error [format "the probe current never reverses between %.6f and %.6f s" $start $end]
}

# Smallest distance by which the pin stays inside the band around the supply (V)
proc impedance::band_margin {table start end} {
    variable band
    set times [dict get $table time]
    set pin [dict get $table vin]
    set supply [dict get $table vdd]
    set first [index $times $start]
    set last [index $times $end]
    set margin ""
    for {set i $first} {$i <= $last} {incr i} {
        set v [lindex $pin $i]
        set distance [expr {min($v + $band, [lindex $supply $i] + $band - $v)}]
        if {$margin eq "" || $distance < $margin} {
            set margin $distance
        }
    }
    return $margin
}

# Probe timing and pin of every conversion
# STIM gives each case its probe, and PHASE rises once in each impedance-mode
# probe. The pin is read before STIM rises, since the probe's edge starts on it.
# Each pin sample is the mean of the pin 1 us either side of the plate switch's
# opening. The pin ramps at I/C there, so a reading taken only before the edge
# would shorten dV by 2 I t/C, and one on the edge would hold the switch's kick.
# The band margin runs from the probe's start to the end of its conversion.
proc impedance::probes {table case_list samples} {
    variable lead_time
    variable straddle
    set starts [measure::edges $table stim rise]
    set ends [measure::edges $table stim fall]
    set first_samples [measure::edges $table phi1a_bot fall]
    set second_samples [measure::edges $table phi1b_bot fall]
    set count [llength $case_list]
    foreach {name list} [list "STIM rises" $starts "STIM falls" $ends] {
        if {[llength $list] != $count} {
            error "$name [llength $list] times where $count conversions were run"
        }
    }
    set probe_count [llength [lmap case $case_list {
        if {[dict get $case kind] eq "balance"} continue
        set case
    }]]
    if {$probe_count > 0} {
        set phases [measure::edges $table phase rise]
    } else {
        set phases {}
    }
    if {[llength $phases] != $probe_count} {
        error "PHASE rises [llength $phases] times where $probe_count probes were run"
    }

    set result {}
    set k 0
    foreach case $case_list sample $samples start $starts end $ends \
            first [lrange $first_samples 0 [expr {$count - 1}]] second [lrange $second_samples 0 [expr {$count - 1}]] {
        set probe [dict create start $start end $end before [measure::at $table vin [expr {$start - $lead_time}]]]
        if {[dict get $case kind] ne "balance"} {
            set phase [lindex $phases $k]
            incr k
            if {$phase <= $start || $phase >= $end} {
                error [format "PHASE rose at %.6f s, outside its probe from %.6f to %.6f s" $phase $start $end]
            }
            dict set probe phase $phase
            # A probe's pin is read in the middle of each of its phases, where the
            # sequencer should sample it, so that the stimulus check does not depend
            # on where the sequencer does.
            set first [expr {($start + $phase) / 2.0}]
            set second [expr {($phase + $end) / 2.0}]
        }
        foreach name {va vb} edge [list $first $second] {
            dict set probe $name [expr {([measure::at $table vin [expr {$edge - $straddle}]] \
                + [measure::at $table vin [expr {$edge + $straddle}]]) / 2.0}]
        }
        dict set probe dv [expr {[dict get $probe vb] - [dict get $probe va]}]
        if {[dict get $case kind] ne "balance"} {
            if {[dict get $case kind] eq "impedance"} {
                dict set probe reversal [reversal $table $start $end]
            } else {
                dict set probe margin [band_margin $table $start [dict get $sample end]]
            }
        }
        lappend result $probe
    }
    return $result
}

# Resistance read from the ADC's sample with the datasheet's gain (ohm)
proc impedance::resistance {sample current} {
    variable gain
    return [expr {([dict get $sample vref] - [dict get $sample vadc]) / (2.0 * $gain * $current)}]
}

# Reading error of one probe in percent of its resistance
proc impedance::error_pct {case sample} {
    set read [resistance $sample [dict get $case current]]
    return [expr {abs($read / [dict get $case resistance] - 1.0) * 100.0}]
}

# Check that the bench made the probes and steps that were asked for
proc impedance::check_stimulus {table case_list samples probes} {
    variable level_tolerance
    variable step_tolerance
    variable reversal_tolerance
    set balance_cases {}
    set balance_samples {}
    foreach case $case_list sample $samples probe $probes {
        set kind [dict get $case kind]
        if {$kind eq "balance"} {
            lappend balance_cases [list [dict get $case level] [dict get $case dv]]
            lappend balance_samples $sample
            continue
        }
        set before [dict get $probe before]
        if {abs($before - [dict get $case level]) > $level_tolerance} {
            error [format "pin at %.4f V before the probe where %.3f V was asked for" $before [dict get $case level]]
        }
        if {$kind ne "impedance"} continue
        set expected [expr {2.0 * [dict get $case current] * [dict get $case resistance]}]
        set dv [dict get $probe dv]
        if {abs($dv - $expected) > $step_tolerance * $expected} {
            error [format "pin moved %.5f V between its samples where 2 I R is %.5f V at %g ohm" \
                $dv $expected [dict get $case resistance]]
        }
        set lag [expr {[dict get $probe reversal] - [dict get $probe phase]}]
        if {abs($lag) > $reversal_tolerance} {
            error [format "probe current reversed %.3f us after PHASE rose, beyond %.1f us" \
                [expr {$lag * 1e6}] [expr {$reversal_tolerance * 1e6}]]
        }
    }
    if {[llength $balance_cases] > 0} {
        measure::check_stimulus $table $balance_cases $balance_samples
    }
}

# One readable line for a case
proc impedance::describe {case sample probe} {
    set kind [dict get $case kind]
    set head [format "%-9s %8.4g ohm %.2f uF" $kind [dict get $case resistance] [expr {[dict get $case capacitance] * 1e6}]]
    if {$kind eq "balance"} {
        return [format "%s level %.3f V step %+.1f mV: pin %+.4f mV, VOUT %.5f V, reading %+.4f mV, error %.4f mV" \
            $head [dict get $case level] [expr {[dict get $case dv] * 1e3}] [expr {[dict get $sample dv] * 1e3}] \
            [dict get $sample vadc] [measure::reading_mv $sample] [measure::error_mv $sample]]
    }
    set current [dict get $case current]
    set text [format "%s %7.1f uA ratio %.3f: before %.4f V, samples %.5f %.5f V, dV %.5f V" \
        $head [expr {$current * 1e6}] [dict get $case ratio] [dict get $probe before] \
        [dict get $probe va] [dict get $probe vb] [dict get $probe dv]]
    if {$kind eq "open"} {
        return [format "%s, VOUT %.5f V, band margin %.1f mV" $text [dict get $sample vadc] [expr {[dict get $probe margin] * 1e3}]]
    }
    return [format "%s (2IR %.5f V), R at the pin %.3f ohm, reversal %+.3f us, VOUT %.5f V, R_read %.3f ohm, error %.4f%%" \
        $text [expr {2.0 * $current * [dict get $case resistance]}] [expr {[dict get $probe dv] / (2.0 * $current)}] \
        [expr {([dict get $probe reversal] - [dict get $probe phase]) * 1e6}] [dict get $sample vadc] \
        [resistance $sample $current] [error_pct $case $sample]]
}

proc impedance::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc impedance::main {argv} {
    variable columns
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: impedance.tcl CASES \[FOLDER\]"
    }
    lassign $argv case_path folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no run folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set case_list [read_cases $case_path]
    puts "case list within the current rule"
    set path [file join $folder conversions.dat]
    puts "reading $path for [llength $case_list] conversions"
    set table [measure::read_table $path $columns]
    set samples [measure::conversions $table [llength $case_list] $cases::half_clock]
    set probes [probes $table $case_list $samples]
    foreach case $case_list sample $samples probe $probes {
        puts [describe $case $sample $probe]
    }
    check_stimulus $table $case_list $samples $probes
    puts "stimulus: pin levels within 50 mV, probe steps and charge-balance steps within 2%, reversals within 0.2 us of PHASE"

    set previous ""
    foreach case $case_list sample $samples probe $probes {
        switch -- [dict get $case kind] {
            impedance {
                report z_err_pct [error_pct $case $sample]
            }
            open {
                report open_margin_mv [expr {[dict get $probe margin] * 1e3}]
                report open_vout_v [dict get $sample vadc]
            }
            balance {
                if {$previous eq "open"} {
                    report open_err_mv [measure::error_mv $sample]
                }
            }
        }
        set previous [dict get $case kind]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {impedance::main $::argv} message]} {
        puts stderr "impedance: $message"
        exit 1
    }
}

# Conversion measurements

namespace eval measure {
    variable gain_nominal 2.4
    variable columns {time phi1a phi1a_bot phi1b_bot phi3 valid vin vadc vref vout vdrive charge}
    variable rail 12.0
    variable rail_margin 0.5
    variable step_tolerance 0.02
    # movement below which the output counts as numerically still (V)
    variable still 1e-6
    # how long before a plate switch opens the pin is read (s)
    variable lead 1e-6
    # largest ratio of successive half-clock movements that is extrapolated
    variable ratio_limit 0.98
}

# Read an ngspice wrdata table into a dict of column lists
proc measure::read_table {path {names ""}} {
    variable columns
    if {$names ne ""} {
        set columns_read $names
    } else {
        set columns_read $columns
    }
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set width [llength $columns_read]
    foreach name $columns_read { dict set table $name {} }
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $width} {
            error "waveform line [expr {$count + 1}] has [llength $line] fields, expected $width"
        }
        foreach field $line {
            # Tcl reads nan and inf as doubles, so a diverged run needs its own check.
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "waveform line [expr {$count + 1}] holds a non-number: $field"
            }
        }
        foreach name $columns_read value $line {
            dict lappend table $name $value
        }
        incr count
    }
    if {$count < 2} {
        error "waveform table $path holds $count rows"
    }
    return $table
}

# Find the times at which a logic column falls or rises through half its swing
proc measure::edges {table name direction} {
    set values [dict get $table $name]
    set times [dict get $table time]
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low < 0.5} {
        error "column $name never swings, so its edges cannot be found"
    }
    set threshold [expr {($high + $low) / 2.0}]
    set found {}
    set previous [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [lindex $values $i]
        set falling [expr {$previous >= $threshold && $value < $threshold}]
        set rising [expr {$previous < $threshold && $value >= $threshold}]
        if {($direction eq "fall" && $falling) || ($direction eq "rise" && $rising)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * ($threshold - $previous) / ($value - $previous)}]
        }
        set previous $value
    }
    return $found
}

# Interpolate a column at one time
proc measure::at {table name time} {
    set times [dict get $table time]
    set values [dict get $table $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Sample every conversion of a run
# Each conversion gives the pin levels as S1ae and S1be open, the ADC sample just
# after VALID falls, VREF at that time, and VOUT at three points a quarter clock
# apart while VALID is high. The points lie a quarter of a half clock off every clock
# edge, because the trapezoidal rule rings for a few microseconds after one. The pin
# is read 1 us before each plate switch opens, so that the switch's own kick, which
# the table's 0.5 us points spread over a microsecond, does not count as the pin's
# level.
proc measure::conversions {table count half_clock} {
    variable lead
    set before [edges $table phi1a_bot fall]
    set after [edges $table phi1b_bot fall]
    set valid [edges $table valid fall]
    set amplify [edges $table phi3 fall]
    set starts [edges $table phi1a rise]
    foreach {name list} [list PHI1A_BOT $before PHI1B_BOT $after VALID $valid PHI3 $amplify PHI1A $starts] {
        if {[llength $list] != $count} {
            error "$name has [llength $list] edges where $count conversions were run"
        }
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set end_phi3 [lindex $amplify $k]
        set sample_time [expr {[lindex $valid $k] + 0.04 * $half_clock}]
        set va [at $table vin [expr {[lindex $before $k] - $lead}]]
        set vb [at $table vin [expr {[lindex $after $k] - $lead}]]
        lappend result [dict create \
            start [lindex $starts $k] end $end_phi3 \
            va $va vb $vb dv [expr {$vb - $va}] \
            vadc [at $table vadc $sample_time] vref [at $table vref $sample_time] \
            vout_tail [lmap back {1.25 0.75 0.25} {at $table vout [expr {[lindex $valid $k] - $back * $half_clock}]}]]
    }
    return $result
}

# Largest move of the pin in the half clock after S1a closes, against its level
# 1 us before, in V
proc measure::pin_kick {table start half_clock} {
    variable lead
    set base [at $table vin [expr {$start - $lead}]]
    set stop [expr {$start + $half_clock}]
    set largest 0.0
    foreach time [dict get $table time] value [dict get $table vin] {
        if {$time < $start} continue
        if {$time > $stop} break
        set largest [expr {max($largest, abs($value - $base))}]
    }
    return $largest
}

# Check that the bench stimulator made the step that was asked for
proc measure::check_stimulus {table cases samples} {
    variable rail
    variable rail_margin
    variable step_tolerance
    set drive [dict get $table vdrive]
    set peak [tcl::mathfunc::max {*}[lmap v $drive {expr {abs($v)}}]]
    if {$peak > $rail - $rail_margin} {
        error [format "stimulator reached %.2f V, within %.1f V of its %.0f V rail" $peak $rail_margin $rail]
    }
    foreach case $cases sample $samples {
        lassign $case level dv_nominal
        set dv [dict get $sample dv]
        if {abs($dv - $dv_nominal) > $step_tolerance * abs($dv_nominal)} {
            error [format "pin stepped %.4f mV where %.4f mV was asked for at %.2f V" \
                [expr {$dv * 1e3}] [expr {$dv_nominal * 1e3}] $level]
        }
        set va [dict get $sample va]
        if {abs($va - $level) > 0.05} {
            error [format "pre-pulse level %.3f V where %.3f V was asked for" $va $level]
        }
    }
}

# Input-referred error of one conversion in mV
proc measure::error_mv {sample} {
    variable gain_nominal
    set reading [expr {([dict get $sample vadc] - [dict get $sample vref]) / -$gain_nominal}]
    return [expr {abs($reading - [dict get $sample dv]) * 1e3}]
}

# Reading of one conversion in mV
proc measure::reading_mv {sample} {
    variable gain_nominal
    return [expr {([dict get $sample vadc] - [dict get $sample vref]) / -$gain_nominal * 1e3}]
}

# Reading of one conversion at VOUT itself, in mV, from the last settling sample
# 6 us before VALID falls, so that neither the ADC switch's charge nor its kick on
# VOUT as it opens is in it
proc measure::output_reading_mv {sample} {
    variable gain_nominal
    set vout [lindex [dict get $sample vout_tail] end]
    return [expr {($vout - [dict get $sample vref]) / -$gain_nominal * 1e3}]
}

# Settling of one conversion, input-referred in mV
# The output is read over the last 31 us of VALID, before the ADC takes it (a half
# clock before phi3 ends), so neither the ADC load's connection nor the kick of its
# switch opening falls between the samples. The distance to the final
# value is extrapolated from three samples a quarter clock apart as a geometric
# series, so a slow tail counts in full and not by its last movement. Time constants
# up to 0.6 ms are seen in full. The ratio is held at 0.98, because leakage into the
# summing node at 70 C ramps the output by a few uV each quarter clock, and a ramp
# never converges. A slower tail reads 49 times its last movement.
proc measure::settle_mv {sample} {
    variable gain_nominal
    variable still
    variable ratio_limit
    lassign [dict get $sample vout_tail] first middle last
    set early [expr {$middle - $first}]
    set late [expr {$last - $middle}]
    if {abs($early) <= $still && abs($late) <= $still} {
        set remaining [expr {abs($late)}]
    } else {
        set ratio [expr {abs($early) > 0 ? $late / $early : 1.0}]
        if {$ratio <= 0} {
            # ringing, so no tail to extrapolate: take the larger step
            set remaining [expr {max(abs($early), abs($late))}]
        } else {
            set ratio [expr {min($ratio, $ratio_limit)}]
            set remaining [expr {abs($late) * $ratio / (1.0 - $ratio)}]
        }
    }
    return [expr {$remaining / $gain_nominal * 1e3}]
}

# Gain magnitudes from the +dV and -dV pairs at each level, for |dV| of 10 mV or more
proc measure::gains {cases samples} {
    set gains {}
    foreach case $cases sample $samples {
        lassign $case level dv
        if {$dv < 0.0099} continue
        set partner -1
        set index 0
        foreach other $cases {
            lassign $other other_level other_dv
            if {abs($other_level - $level) < 1e-6 && abs($other_dv + $dv) < 1e-9} {
                set partner $index
            }
            incr index
        }
        if {$partner < 0} {
            error "no -dV partner for [expr {$dv * 1e3}] mV at $level V"
        }
        set negative [lindex $samples $partner]
        set swing [expr {[dict get $sample vadc] - [dict get $negative vadc]}]
        set step [expr {[dict get $sample dv] - [dict get $negative dv]}]
        lappend gains [expr {abs($swing / $step)}]
    }
    return $gains
}

# Average supply current over a conversion in uA
proc measure::supply_ua {table sample} {
    set t0 [dict get $sample start]
    set t1 [dict get $sample end]
    set q0 [at $table charge $t0]
    set q1 [at $table charge $t1]
    return [expr {abs($q1 - $q0) / ($t1 - $t0) * 1e6}]
}

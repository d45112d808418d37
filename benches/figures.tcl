#!/usr/bin/env tclsh
# Figures of the whole-circuit benches

set here [file dirname [info script]]
source [file join $here cases.tcl]
source [file join $here measure.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {argv} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: figures.tcl conv|func CASES \[FOLDER\]"
    }
    lassign $argv bench case_path folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no run folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set case_list [cases::read $case_path]
    puts "reading [file join $folder conversions.dat] for [llength $case_list] conversions"
    set table [measure::read_table [file join $folder conversions.dat]]
    set samples [measure::conversions $table [llength $case_list] $cases::half_clock]
    measure::check_stimulus $table $case_list $samples
    puts "stimulus steps within 2% of the case list, stimulator clear of its rail"

    switch -- $bench {
        conv {
            foreach case $case_list sample $samples {
                lassign $case level dv
                puts [format "level %.2f V step %+7.1f mV: pin %+9.4f mV, reading %+9.4f mV, at VOUT %+9.4f mV, error %.4f mV, settling %.4f mV, pin moved %.2f mV as S1a closed" \
                    $level [expr {$dv * 1e3}] [expr {[dict get $sample dv] * 1e3}] \
                    [measure::reading_mv $sample] [measure::output_reading_mv $sample] \
                    [measure::error_mv $sample] [measure::settle_mv $sample] \
                    [expr {[measure::pin_kick $table [dict get $sample start] $cases::half_clock] * 1e3}]]
            }
            foreach gain [measure::gains $case_list $samples] { report gain $gain }
            foreach sample $samples { report err_mv [measure::error_mv $sample] }
            foreach sample $samples { report settle_mv [measure::settle_mv $sample] }
        }
        func {
            set sample [lindex $samples 0]
            report read_mv [measure::reading_mv $sample]
            report idd_ua [measure::supply_ua $table $sample]
        }
        default {
            error "unknown bench $bench"
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "figures: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Records made outside CI

set config benches/records.toml
set crossings {ss_1v62_0c ff_1v62_70c sf_1v8_0c sf_1v8_70c fs_1v8_0c fs_1v8_70c tt_rc_high tt_rc_low}

# Run signoff sim and return its output, failing on a crash but not on a missed row
proc simulate {args} {
    puts "signoff sim $args"
    if {[catch {exec signoff sim {*}$args 2>@1} output]} {
        if {![string match "*Not a sign-off*" $output]} {
            error "signoff sim $args failed:\n$output"
        }
    }
    return $output
}

# Lines of a run's output that carry figures, rows and the netlists used
proc summary {output} {
    set kept {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+ [\w.]+( mismatch)?: |row |Not a sign-off)} $line]} {
            lappend kept $line
        }
    }
    if {[llength $kept] == 0} {
        error "the run printed no figure:\n$output"
    }
    return $kept
}

proc write_record {name title text} {
    file mkdir doc/records
    set path doc/records/$name.md
    set handle [open $path w]
    puts $handle "# $title\n"
    puts $handle "Written by benches/records.tcl (make [string map {_ -} $name]) from benches/records.toml. Do not edit.\n"
    puts -nonewline $handle $text
    close $handle
    puts "wrote $path"
}

proc block {lines} {
    return "```\n[join $lines \n]\n```\n"
}

# Crossings: each block's shortest bench once at every crossing corner
proc crossings {} {
    global config crossings
    set text "The start-up bench (bias), the stability bench (OTA and buffer) and the function bench (switches, capacitors and the whole circuit) run once at each crossing of the supply, temperature, process and passive ranges. Each row is judged by signoff against the specification's limit.\n\n"
    foreach corner $crossings {
        set output [simulate $config startup stab func --corner $corner --samples 0 --out build/records/crossings_$corner]
        append text "## $corner\n\n[block [summary $output]]\n"
    }
    write_record crossings "Crossings" $text
}

# Mismatch: 100 fixed seeds at tt of +-200 mV from 0.4 and 1.4 V
proc mismatch {} {
    global config
    set output [simulate $config conv -D run=mismatch --corner tt --samples 100 --out build/records/mismatch]
    set values {}
    set handle [open build/records/mismatch/spec/values.csv r]
    foreach line [lrange [split [read $handle] \n] 1 end] {
        if {$line eq ""} continue
        lassign [split $line ,] row where value
        if {$row eq "error" && [string match "*sample*" $where]} {
            if {![string is double -strict $value]} {
                error "values.csv holds a non-number: $line"
            }
            lappend values $value
        }
    }
    close $handle
    if {[llength $values] != 400} {
        error "expected 400 error values from 100 samples of 4 conversions, read [llength $values]"
    }

    # histogram in 0.05 mV bins
    set width 0.05
    set counts {}
    foreach value $values {
        set bin [expr {int($value / $width)}]
        dict incr counts $bin
    }
    set table "| Error (mV) | Conversions |\n|---|---|\n"
    foreach bin [lsort -integer [dict keys $counts]] {
        append table [format "| %.2f to %.2f | %d |\n" [expr {$bin * $width}] [expr {($bin + 1) * $width}] [dict get $counts $bin]]
    }
    set text "Four conversions (+-200 mV from 0.4 and 1.4 V) at tt, each at 100 fixed mismatch seeds.\n\n"
    append text "[block [summary $output]]\n$table"
    write_record mismatch "Mismatch, 100 seeds" $text
}

# Longest window: a window of 255 clocks at ff_hot
proc long_window {} {
    global config
    set output [simulate $config conv -D run=long_window --corner ff_hot --samples 0 --out build/records/long_window]
    set handle [open build/records/long_window/spec/conv/ff_hot/post.log r]
    set conversions {}
    foreach line [split [read $handle] \n] {
        if {[string match "level *" $line]} { lappend conversions $line }
    }
    close $handle
    set text "Two conversions of +-200 mV from 0.9 V with a stimulation window of 255 clocks (12.75 ms), at ff_hot, where the islands leak most.\n\n"
    append text "[block $conversions]\n[block [summary $output]]"
    write_record long_window "Longest window" $text
}

# First conversions after power-up: C1's plates float until S1a first closes
proc first_conversion {} {
    global config
    set text "Two conversions of +-100 mV from 0.9 V through 1.1 uF and 5 kohm, the first triggered 20 ms after power-up, at each corner. Until S1a first closes, C1a's and C1b's plates float and drift with the switches' leakage, so the first closing pulls the pin through the tissue resistance. Each line gives the largest move of the pin in the half clock after S1a closes.\n\n"
    foreach corner {tt ss_cold ff_hot} {
        set folder build/records/first_conversion_$corner
        set output [simulate $config conv -D run=first_conversion --corner $corner --samples 0 --out $folder]
        set handle [open $folder/spec/conv/$corner/post.log r]
        set conversions {}
        foreach line [split [read $handle] \n] {
            if {[string match "level *" $line]} { lappend conversions $line }
        }
        close $handle
        if {[llength $conversions] != 2} {
            error "the run at $corner printed [llength $conversions] conversions, not 2"
        }
        append text "## $corner\n\n[block $conversions]\n[block [summary $output]]\n"
    }
    write_record first_conversion "First conversions after power-up" $text
}

# Linearity: the model, with its parameters from this corner's block simulations,
# converts -300 to +300 mV in 1 mV steps from 0.4, 0.9 and 1.4 V
proc linearity {} {
    global config
    source benches/model/linearity.tcl
    set text "The real-number model converts dV from -300 to +300 mV in 1 mV steps from 0.4, 0.9 and 1.4 V, driven by the sequencer's RTL. At each corner its parameters come from the model bench's block simulations (every analog block from its extracted layout). The reading is (VREF - VOUT)/2.4 at VALID's falling edge. Note that the model does not limit VOUT, so steps beyond +-200 mV, where VOUT leaves 0.42 to 1.38 V, show the ideal line.\n\n"
    append text "| Corner | Level (V) | Gain | Offset (mV) | Deviation from the line (uV) | Worst error, +-200 mV (mV) | Worst error, +-300 mV (mV) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach corner {tt ss_cold ff_hot} {
        set folder build/records/linearity_$corner
        set output [simulate $config model --corner $corner --samples 0 --out $folder]
        set parameters [glob -nocomplain $folder/spec/model/$corner/model/model_parameters.svh]
        if {[llength $parameters] != 1} {
            error "the model bench left no parameters at $corner:\n$output"
        }
        set work [file normalize [file dirname [lindex $parameters 0]]]
        # Compile in the run's folder, because Icarus takes an included file from the
        # working folder ahead of every -I folder.
        set root [pwd]
        exec sh -c {cd "$1" && shift && exec iverilog "$@"} sh $work -g2012 -I $work -I $root/benches/model \
            -o $work/linearity.vvp $root/benches/model/linearity_tb.sv \
            $root/model/seccds_model.sv $root/rtl/seccds_seq.sv 2>@1
        puts "sweeping at $corner"
        set vref 0.9
        set log [exec vvp -n $work/linearity.vvp +vref=$vref]
        set sweep [linearity::read_sweep $log]
        set channel [open build/records/linearity_$corner.txt w]
        foreach conversion $sweep {
            lassign $conversion level step vout
            puts $channel [format "%.3f %.4f %.9f" $level [expr {$step * 1e3}] \
                [expr {(($vref - $vout) / 2.4 - $step) * 1e3}]]
        }
        close $channel
        foreach level {0.4 0.9 1.4} {
            set points {}
            set worst_200 0.0
            set worst_300 0.0
            foreach conversion $sweep {
                lassign $conversion at step vout
                if {abs($at - $level) > 1e-6} continue
                set reading [expr {($vref - $vout) / 2.4}]
                lappend points [list $step [expr {$vref - $vout}]]
                set error [expr {abs($reading - $step) * 1e3}]
                set worst_300 [expr {max($worst_300, $error)}]
                if {abs($step) <= 0.2 + 1e-9} {
                    set worst_200 [expr {max($worst_200, $error)}]
                }
            }
            set line [linearity::fit $points]
            append text [format "| %s | %.1f | %.5f | %+.4f | %.2f | %.4f | %.4f |\n" $corner $level \
                [dict get $line slope] [expr {[dict get $line intercept] / 2.4 * 1e3}] \
                [expr {[linearity::worst_deviation $points $line] * 1e6}] $worst_200 $worst_300]
        }
    }
    append text "\nThe offset is the line's input-referred intercept and the deviation is output-referred. The sweep's readings are in build/records/linearity_CORNER.txt (level, step in mV, input-referred error in mV), which the datasheet's plots read.\n"
    write_record linearity "Linearity from the model" $text
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {crossings mismatch long_window first_conversion linearity}} {
    puts stderr "usage: records.tcl crossings|mismatch|long_window|first_conversion|linearity"
    exit 2
}
if {[catch {[lindex $argv 0]} message]} {
    puts stderr "records: $message"
    exit 1
}

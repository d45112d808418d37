#!/usr/bin/env tclsh
# Datasheet plots

# usage: tclsh doc/plots/plots.tcl [SIGN-OFF RUN FOLDER]
# The run folder is a whole `signoff run signoff/seccds.toml` (build/signoff/seccds by
# default). The model lines come from `make linearity` and the histogram from
# doc/records/mismatch.md.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set run [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build signoff seccds]}]
set out [file join $root doc plots]
set work [file join $root build plots]
file mkdir $work
set corners {tt ss_cold ff_hot}
set colours {tt "#1f77b4" ss_cold "#2ca02c" ff_hot "#d62728"}

proc slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc gnuplot {name script} {
    global work
    set path [file join $work $name.gp]
    write $path [string map {"set terminal pngcairo" "set terminal pngcairo noenhanced"} $script]
    exec gnuplot $path 2>@1
    puts "wrote doc/plots/$name.png"
}

# Find one run's folder of a bench at a corner
proc run_folder {bench corner} {
    global run
    set folders [glob -nocomplain -types d [file join $run * $bench $corner]]
    if {[llength $folders] != 1} {
        error "expected one $bench run at $corner under $run, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# Collect the conv bench's conversions: pin step and signed error, in mV, read
# at the ADC or at VOUT itself
proc conversions {corner where} {
    set points {}
    foreach line [split [slurp [file join [run_folder conv $corner] post.log]] \n] {
        if {[regexp {pin\s+([-+0-9.]+) mV, reading\s+([-+0-9.]+) mV, at VOUT\s+([-+0-9.]+) mV} \
                $line -> pin adc vout]} {
            lappend points [list $pin [expr {[set $where] - $pin}]]
        }
    }
    if {[llength $points] != 24} {
        error "expected 24 conversions at $corner, read [llength $points]"
    }
    return $points
}

# Plot the error against the step at the three corners
set plot ""
set data {}
foreach corner $corners {
    set path [file join $work error_$corner.dat]
    write $path [join [lmap point [conversions $corner adc] {join $point " "}] \n]\n
    write [file join $work vout_error_$corner.dat] \
        [join [lmap point [conversions $corner vout] {join $point " "}] \n]\n
    lappend data "'$path' using 1:2 with points pt 7 ps 1.2 lc rgb '[dict get $colours $corner]' title '$corner'"
}
gnuplot error_vs_dv "set terminal pngcairo size 640,400 font ',10'
set output '[file join $out error_vs_dv.png]'
set xlabel 'pin step dV (mV)'
set ylabel 'input-referred error (mV)'
set title 'Error at the ADC sample, extracted circuit, conv bench, 24 conversions a corner'
set grid
set key top right
set xrange \[-220:220\]
plot [join $data {, }]
"

# Collect the impedance bench's probes: resistance and signed reading error in percent
proc probes {corner} {
    set points {}
    foreach line [split [slurp [file join [run_folder zconv $corner] post.log]] \n] {
        if {[regexp {^impedance\s+([0-9.]+) ohm .* R_read ([0-9.]+) ohm} $line -> resistance read]} {
            lappend points [list $resistance [expr {($read / $resistance - 1.0) * 100.0}]]
        }
    }
    if {[llength $points] != 13} {
        error "expected 13 probes at $corner, read [llength $points]"
    }
    return $points
}

# Plot the impedance reading's error against the resistance at the three corners
set data {}
foreach corner $corners {
    set path [file join $work impedance_$corner.dat]
    write $path [join [lmap point [probes $corner] {join $point " "}] \n]\n
    lappend data "'$path' using 1:2 with points pt 7 ps 1.2 lc rgb '[dict get $colours $corner]' title '$corner'"
}
gnuplot impedance_error "set terminal pngcairo size 640,400 font ',10'
set output '[file join $out impedance_error.png]'
set xlabel 'tissue resistance R (ohm)'
set ylabel 'R read with G_Z = 0.3985, error (%)'
set title 'Impedance mode, extracted circuit, zconv bench, 13 probes a corner'
set grid
set logscale x
set key top left
set xrange \[150:7000\]
set xtics (200, 500, 1000, 2000, 5000)
set yrange \[-1:1\]
plot [join $data {, }]
"

# Plot one conversion of +100 mV at tt
set table [file join [run_folder func tt] conversions.dat]
if {![file readable $table]} {
    error "no waveform table at $table"
}
gnuplot conversion "set terminal pngcairo size 640,520 font ',10'
set output '[file join $out conversion.png]'
set multiplot layout 2,1
set grid
set xrange \[0.25:1.75\]
set ylabel 'V'
set title 'One +100 mV conversion at tt, func bench, extracted circuit'
set key outside right
plot '$table' using (\$1*1e3):7 with lines lw 2 title 'VIN', \\
     '' using (\$1*1e3):10 with lines lw 2 title 'VOUT', \\
     '' using (\$1*1e3):9 with lines dt 2 title 'VREF'
set title ''
set xlabel 'time (ms)'
set ylabel 'control'
set yrange \[-0.2:5.2\]
set ytics ('phi1a' 0.4, 'phi1b\\_bot' 1.4, 'phi3' 2.4, 'valid' 3.4, 'phi1a\\_bot' 4.4)
plot '$table' using (\$1*1e3):(\$2/2.2+0) with lines notitle, \\
     '' using (\$1*1e3):(\$4/2.2+1) with lines notitle, \\
     '' using (\$1*1e3):(\$5/2.2+2) with lines notitle, \\
     '' using (\$1*1e3):(\$6/2.2+3) with lines notitle, \\
     '' using (\$1*1e3):(\$3/2.2+4) with lines notitle
unset multiplot
"

# Plot the 100-seed histogram from its record
set bins {}
foreach line [split [slurp [file join $root doc records mismatch.md]] \n] {
    if {[regexp {^\| ([0-9.]+) to ([0-9.]+) \| ([0-9]+) \|$} $line -> low high count]} {
        lappend bins "[expr {($low + $high) / 2}] $count"
    }
}
if {[llength $bins] == 0} {
    error "no histogram in doc/records/mismatch.md"
}
write [file join $work histogram.dat] [join $bins \n]\n
gnuplot mismatch_histogram "set terminal pngcairo size 640,400 font ',10'
set output '[file join $out mismatch_histogram.png]'
set xlabel 'input-referred error (mV)'
set ylabel 'conversions'
set title 'Error over 100 mismatch seeds at tt, +-200 mV from 0.4 and 1.4 V, extracted circuit'
set grid
set style fill solid 0.6
set boxwidth 0.045
set xrange \[0:1.0\]
plot '[file join $work histogram.dat]' using 1:2 with boxes lc rgb '#1f77b4' notitle
"

# Plot the model against the transistors
set data {}
foreach corner $corners {
    set path [file join $root build records linearity_$corner.txt]
    if {![file readable $path]} {
        error "no model sweep at $path; run make linearity"
    }
    set colour [dict get $colours $corner]
    lappend data "'< awk \"\\\$1 == 0.900\" $path' using 2:3 with lines lw 2 lc rgb '$colour' title 'model, $corner'"
    lappend data "'[file join $work vout_error_$corner.dat]' using 1:2 with points pt 6 ps 1.3 lc rgb '$colour' title 'transistors, $corner'"
}
gnuplot model_vs_transistors "set terminal pngcairo size 640,420 font ',10'
set output '[file join $out model_vs_transistors.png]'
set xlabel 'pin step dV (mV)'
set ylabel 'input-referred error (mV)'
set title 'Error at VOUT, model (lines, from 0.9 V) and transistors (points)'
set grid
set key outside right
set xrange \[-220:220\]
plot [join $data {, }]
"

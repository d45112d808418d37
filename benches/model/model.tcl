#!/usr/bin/env tclsh
# Real-number model against the transistors

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here extract.tcl]
source [file join $root benches cases.tcl]
source [file join $root benches measure.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Pin step of the impedance-mode run (V)
set step_z 0.4

# Largest distance of a model reading from the model's own settled value (V)
set settled_tolerance 10e-6

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the sign-off runs this bench"
    }
    return $::env($name)
}

# Simulate one deck and return its log
proc simulate {name deck} {
    global root folder cells header netlist
    set work [file join $folder $name]
    file mkdir $work
    model::deck [file join $root $deck] $root $cells $header $netlist [file join $work run.sp]
    puts "simulating $deck"
    set code [catch {exec sh -c "cd [list $work] && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open [file join $work run.log]]
    set log [read $channel]
    close $channel
    if {$code} {
        error "ngspice failed on $deck, see [file join $work run.log]"
    }
    return $log
}

proc main {} {
    global root folder cells header netlist
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set channel [open $netlist]
    set cells [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)} [read $channel]]
    close $channel
    set cells [lmap {line name} $cells {set name}]
    puts "cells from the sign-off netlist: $cells"

    # Characterise the blocks
    set parameters [model::capacitances [model::figures [simulate caps benches/model/caps.sp]]]
    set terminal [dict get [model::pick [model::figures [simulate switch benches/model/switch.sp]] \
        switch_terminal] switch_terminal]
    set channel [open [file join $root ip seccds.spice]]
    set top_level [read $channel]
    close $channel
    set loads [model::top_loads $top_level $terminal]
    dict for {port load} $loads {
        puts [format "top-level load on %-6s %.4g F" $port $load]
    }
    set parameters [model::with_top_loads $parameters $loads]
    set parameters [dict merge $parameters [model::loops [model::figures [simulate stab benches/stab.sp]]]]
    dict set parameters vos_left \
        [model::offset_left [model::figures [simulate inject benches/inject.sp]] [dict get $parameters c3]]
    set gates [model::gate_counts $top_level]
    set supply [model::pick [model::figures [simulate supply benches/model/supply.sp]] \
        {idd_disabled idd_enabled q_edge vos_ota vos_buf t_start}]
    set parameters [dict merge $parameters [model::switch_charge $supply $gates] $gates]
    dict for {name value} $parameters {
        puts [format "model parameter %-13s %.6g" $name $value]
    }
    puts [format "capacitor ratio: gain %.6g, %.6g in the impedance mode" \
        [model::ratio_gain $parameters 0] [model::ratio_gain $parameters 1]]

    # Convert +100 mV on the transistors
    simulate transistors benches/func.sp
    set case_list [cases::read [file join $root benches func.cases]]
    set table [measure::read_table [file join $folder transistors conversions.dat]]
    set sample [lindex [measure::conversions $table 1 $cases::half_clock] 0]
    measure::check_stimulus $table $case_list [list $sample]
    # VOUT just before VALID falls, as the ADC switch's kick on it begins at the edge
    set transistor_vout [lindex [dict get $sample vout_tail] end]
    set vref [dict get $sample vref]
    set window $cases::window

    # Run the model on the same pin levels
    set work [file join $folder model]
    file mkdir $work
    set channel [open [file join $work model_parameters.svh] w]
    puts $channel "// written by benches/model/model.tcl from the block simulations of this run"
    puts $channel [model::parameter_define $parameters]
    close $channel
    # Compile in the run's folder, because Icarus takes an included file from the
    # working directory ahead of the -I folders.
    puts "compiling the model"
    exec sh -c {cd "$1" && shift && exec iverilog "$@"} sh $work -g2012 -I $work -I [file join $root benches model] \
        -o [file join $work model.vvp] [file join $root benches model model_tb.sv] \
        [file join $root model seccds_model.sv] [file join $root rtl seccds_seq.sv] 2>@1
    puts "running the model"
    set log [exec vvp -n [file join $work model.vvp] \
        +va=[dict get $sample va] +vb=[dict get $sample vb] +vref=$vref +window=$window +step_z=$::step_z]
    foreach line [split $log \n] { puts "  [string map {{ = } {: }} $line]" }
    set run [model::pick [model::figures $log] \
        {vout_valid expected_vout vout_valid_z expected_vout_z violations idd_ua}]
    if {[dict get $run violations] != 0} {
        error "the model saw [dict get $run violations] control states that it does not cover"
    }
    model::check_settled $run vout_valid expected_vout $::settled_tolerance
    model::check_settled $run vout_valid_z expected_vout_z $::settled_tolerance

    puts [format "transistors: VOUT %.6f V at VALID, model %.6f V" $transistor_vout [dict get $run vout_valid]]
    report model_gain [expr {([dict get $run vout_valid] - $vref) / -[dict get $sample dv]}]
    report model_gain_z [expr {([dict get $run vout_valid_z] - $vref) / -$::step_z}]
    report model_idd_ua [dict get $run idd_ua]
    report diff_mv [model::diff_mv [dict get $run vout_valid] $transistor_vout]
}

if {[catch {main} message]} {
    puts stderr "model: $message"
    exit 1
}

# Routed sequencer timing at one corner

# Check the inputs
foreach name {SEQUENCER_LIBERTY SEQUENCER_NETLIST SEQUENCER_SPEF SEQUENCER_SDC SEQUENCER_TIMING} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set out $::env(SEQUENCER_TIMING)

# Load the routed design
read_liberty $::env(SEQUENCER_LIBERTY)
read_verilog $::env(SEQUENCER_NETLIST)
link_design seccds_seq
read_spef $::env(SEQUENCER_SPEF)

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derate. It is set again here because the printed
# figures promise it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write the reports
# Each holds the worst path of every path group.
check_setup -verbose > $out/check_setup.rpt
foreach {name side} {setup max hold min} {
    sta::redirect_file_begin $out/$name.rpt
    report_units
    report_checks -path_delay $side -format full_clock_expanded -digits 4
    sta::redirect_file_end
}

# Write one report for each max_delay bound of the SDC
foreach {name from to} [list \
    reset_bound [get_ports rst_n] {} \
    trig_bound [get_clocks trig] [get_clocks clk] \
    trig_clear_bound [get_clocks clk] [get_clocks trig]] {
    set ends [list -from $from]
    if {$to ne ""} { lappend ends -to $to }
    sta::redirect_file_begin $out/$name.rpt
    report_units
    report_checks {*}$ends -path_delay max -format full_clock_expanded -digits 4
    sta::redirect_file_end
}

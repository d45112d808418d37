# Antenna check of the routed sequencer

# Check the inputs
foreach name {SEQUENCER_ODB SEQUENCER_CHECKS} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

# Check the final database
read_db $::env(SEQUENCER_ODB)
check_antennas -report_file $::env(SEQUENCER_CHECKS)/antennas.rpt

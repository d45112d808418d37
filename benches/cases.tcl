# Conversion case lists

namespace eval cases {
    # half clock of the 20 kHz bench clock
    variable half_clock 25e-6
    # first trigger, 10 us after a rising clock edge, once EN has been high for 4 clocks
    variable first_trigger 310e-6
    # one conversion slot, 28 clocks: 23 for the conversion and up to 3 for the trigger synchroniser
    variable slot 1.4e-3
    # level and step change this long before each trigger
    variable setup 60e-6
    variable ramp 5e-6
}

# Read a case list into {level dv} pairs, dv in volts
proc cases::read {path} {
    if {![file readable $path]} {
        error "no case list at $path"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "$path line $number is not a level and a step: $line"
        }
        lassign $line level step_mv
        if {$step_mv == 0} {
            error "$path line $number asks for no step"
        }
        lappend result [list $level [expr {$step_mv * 1e-3}]]
    }
    if {[llength $result] == 0} {
        error "$path lists no conversion"
    }
    return $result
}

# Trigger time of conversion k
proc cases::trigger {k} {
    variable first_trigger
    variable slot
    return [expr {$first_trigger + $k * $slot}]
}

# Simulated time for a list of cases
proc cases::stop_time {cases} {
    return [trigger [llength $cases]]
}

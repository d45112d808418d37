# Conversion case lists

namespace eval cases {
    # half clock of the 20 kHz bench clock
    variable half_clock 25e-6
    # first trigger, 10 us after a rising clock edge, once EN has been high for 4 clocks
    variable ready_trigger 310e-6
    variable first_trigger 310e-6
    # stimulation window in clocks, from the case list
    variable window 10
    # level and step change this long before each trigger
    variable setup 60e-6
    variable ramp 5e-6
}

# Numbered lines of a case list, without blank lines and comments
proc cases::entries {path} {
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
        lappend result $number $line
    }
    return $result
}

# Read a case list into {level dv} pairs, dv in volts, and its window
proc cases::read {path} {
    variable window
    variable ready_trigger
    variable first_trigger
    set window ""
    set first_trigger $ready_trigger
    set result {}
    foreach {number line} [entries $path] {
        if {[lindex $line 0] eq "window"} {
            set value [lindex $line 1]
            if {[llength $line] != 2 || ![string is integer -strict $value] || $value < 0 || $value > 255} {
                error "$path line $number is not a window of 0 to 255 clocks: $line"
            }
            set window $value
            continue
        }
        if {[lindex $line 0] eq "idle"} {
            set value [lindex $line 1]
            if {[llength $line] != 2 || ![string is double -strict $value] || $value < 0 || $value > 1000} {
                error "$path line $number is not an idle time of 0 to 1000 ms: $line"
            }
            set first_trigger [expr {$ready_trigger + $value * 1e-3}]
            continue
        }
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
    if {$window eq ""} {
        error "$path gives no window"
    }
    if {[llength $result] == 0} {
        error "$path lists no conversion"
    }
    return $result
}

# Length of one conversion slot
# A conversion takes 13 clocks and the window, and up to 3 more pass in the trigger
# synchroniser, so 5 spare clocks keep the slots apart.
proc cases::slot {} {
    variable window
    variable half_clock
    return [expr {(max($window, 1) + 18) * 2 * $half_clock}]
}

# Trigger time of conversion k
proc cases::trigger {k} {
    variable first_trigger
    return [expr {$first_trigger + $k * [slot]}]
}

# Simulated time for a list of cases
proc cases::stop_time {cases} {
    return [trigger [llength $cases]]
}

# Sequencer bench logs

namespace eval seqlog {}

# Read one "name = count" figure from a bench log
# The figure must stand exactly once, as a whole number, and the bench's
# final line must follow it, so a run that stopped early gives no figure.
proc seqlog::figure {path name final} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set values {}
    set figure_at -1
    set final_at -1
    set number 0
    foreach line $lines {
        incr number
        if {$line eq $final} {
            if {$final_at >= 0} {
                error "$path: final line printed twice"
            }
            set final_at $number
        } elseif {[string match "$name*" [string trimleft $line]]} {
            if {![regexp "^$name = (0|\[1-9\]\[0-9\]{0,8})\$" $line -> value]} {
                error "$path line $number: garbled figure line \"$line\""
            }
            lappend values $value
            set figure_at $number
        }
    }

    if {[llength $values] == 0} {
        error "$path: no \"$name = \" line"
    }
    if {[llength $values] > 1} {
        error "$path: \"$name = \" printed [llength $values] times"
    }
    if {$final_at < 0} {
        error "$path: the bench stopped before its final line \"$final\""
    }
    if {$final_at < $figure_at} {
        error "$path: \"$name = \" comes after the final line"
    }
    return [lindex $values 0]
}

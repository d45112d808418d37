# Linearity of a sweep of readings

namespace eval linearity {}

# Read the model sweep's 'conversion LEVEL STEP_MV VOUT' lines into
# {level step_v vout} triples, requiring the count that the sweep reports
proc linearity::read_sweep {text} {
    set result {}
    set count ""
    foreach line [split $text \n] {
        if {[regexp {^conversion (\S+) (\S+) (\S+)$} $line -> level step vout]} {
            foreach value [list $level $step $vout] {
                if {![string is double -strict $value]} {
                    error "unparsed conversion line: $line"
                }
            }
            lappend result [list $level [expr {$step * 1e-3}] $vout]
            continue
        }
        regexp {^conversions = (\d+)$} $line -> count
    }
    if {$count eq ""} {
        error "the sweep did not finish"
    }
    if {$count != [llength $result]} {
        error "the sweep reports $count conversions and printed [llength $result]"
    }
    return $result
}

# Least-squares line y = intercept + slope x through {x y} pairs
proc linearity::fit {points} {
    set n [llength $points]
    if {$n < 2} {
        error "a line needs two points, got $n"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "every point has the same x"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [dict create slope $slope intercept [expr {($sy - $slope * $sx) / $n}]]
}

# Largest distance of a point from a line
proc linearity::worst_deviation {points line} {
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set distance [expr {abs($y - [dict get $line intercept] - [dict get $line slope] * $x)}]
        set worst [expr {max($worst, $distance)}]
    }
    return $worst
}

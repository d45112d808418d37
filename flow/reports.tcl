# Figures read from flow reports

namespace eval reports {}

proc reports::read {path} {
    if {![file isfile $path]} { error "no report at $path" }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Group and slack in ns of every path of an OpenSTA report holding
# report_units and report_checks. side is max (setup, recovery) or min
# (hold, removal).
proc reports::paths {path side} {
    if {$side ni {max min}} { error "no path type $side" }
    set text [read $path]
    if {![regexp -line {^\s*time 1ns\s*$} $text]} { error "$path does not give its time unit as 1ns" }
    if {[regexp -line {^No paths found} $text]} { error "$path has no paths" }
    set found {}
    set group ""
    set paths 0
    foreach line [split $text \n] {
        if {[regexp {^Path Group:\s*(.*\S)\s*$} $line -> name]} {
            set group $name
        } elseif {[regexp {^Path Type:\s*(\S+)} $line -> type]} {
            if {$type ne $side} { error "$path holds a $type path where $side paths were asked for" }
            incr paths
        } elseif {[string match *slack* $line]} {
            if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
                error "unreadable slack line in $path: [string trim $line]"
            }
            if {([string index $slack 0] eq "-") != ($verdict eq "VIOLATED")} {
                error "slack $slack marked $verdict in $path"
            }
            if {$group eq ""} { error "a slack in $path has no path group" }
            lappend found $group $slack
            set group ""
        }
    }
    set slacks [expr {[llength $found] / 2}]
    if {$slacks == 0} { error "no slack in $path" }
    if {$slacks != $paths} { error "$path has $paths paths but $slacks slacks" }
    return $found
}

# Worst slack in ns of a report, over every path
proc reports::worst_slack {path side} {
    set slacks {}
    foreach {group slack} [paths $path $side] { lappend slacks $slack }
    return [worst $slacks]
}

# Worst slack in ns of each path group of a report, as a dictionary
proc reports::group_slacks {path side} {
    set worst [dict create]
    foreach {group slack} [paths $path $side] {
        if {![dict exists $worst $group] || $slack < [dict get $worst $group]} {
            dict set worst $group $slack
        }
    }
    return $worst
}

# Worst slack in ns of one path group, which the report must hold
proc reports::group_slack {path side group} {
    set worst [group_slacks $path $side]
    if {![dict exists $worst $group]} { error "$path has no path in the group $group" }
    return [dict get $worst $group]
}

# Slack in ns of a max_delay bound's own report, whose every path must be
# in the path delay group
proc reports::bound_slack {path} {
    set worst [group_slacks $path max]
    set others [lsearch -all -inline -not -exact [dict keys $worst] "path delay"]
    if {[llength $others]} { error "$path holds paths of the groups [join $others {, }] beside the bound" }
    return [dict get $worst "path delay"]
}

# The least of several slacks, as read
proc reports::worst {slacks} {
    if {![llength $slacks]} { error "no slack to compare" }
    set worst [lindex $slacks 0]
    foreach slack $slacks {
        if {![string is double -strict $slack]} { error "slack $slack is not a number" }
        if {$slack < $worst} { set worst $slack }
    }
    return $worst
}

# Final violation count of the detailed router, from its log
proc reports::router_violations {path} {
    set text [read $path]
    set count ""
    set done 0
    foreach line [split $text \n] {
        if {[string match {*Number of violations*} $line]} {
            if {![regexp {Number of violations = ([0-9]+)\.\s*$} $line -> count]} {
                error "unreadable violation count in $path: [string trim $line]"
            }
            set done 0
        } elseif {[string match {*Complete detail routing*} $line]} {
            set done 1
        }
    }
    if {$count eq ""} { error "no violation count in $path" }
    if {!$done} { error "detailed routing did not complete after its last count in $path" }
    return $count
}

# Net and pin violations of check_antennas, from its log
proc reports::antenna_violations {path} {
    set text [read $path]
    set total 0
    foreach kind {net pin} {
        set pattern [format {^\[INFO ANT-[0-9]+\] Found (\S+) %s violations\.\s*$} $kind]
        set counts [regexp -all -inline -line $pattern $text]
        if {[llength $counts] != 2} { error "expected one count of $kind violations in $path" }
        set count [lindex $counts 1]
        if {![string is digit -strict $count]} { error "unreadable count of $kind violations in $path: $count" }
        incr total $count
    }
    return $total
}

# Every finding of check_setup
proc reports::setup_findings {path} {
    set findings {}
    foreach line [split [read $path] \n] {
        if {[string trim $line] ne ""} { lappend findings [string trim $line] }
    }
    return $findings
}

# Test helpers

set passed 0
set failed 0

proc check {name condition} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        puts "FAIL  $name"
    }
}

proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr ::passed
            puts "pass  $name"
            return
        }
        puts "FAIL  $name: wrong error: $message"
    } else {
        puts "FAIL  $name: no error"
    }
    incr ::failed
}

proc finish {} {
    puts "$::passed passed, $::failed failed"
    exit [expr {$::failed > 0}]
}

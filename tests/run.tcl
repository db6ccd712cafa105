# Unit test runner

namespace eval harness {
    variable passed 0
    variable failed 0
}

proc harness::fail {name detail} {
    variable failed
    incr failed
    puts "FAIL $name: $detail"
}

proc harness::pass {} {
    variable passed
    incr passed
}

proc harness::matches {actual expected tolerance} {
    if {$tolerance eq ""} {
        return [expr {$actual eq $expected}]
    }
    if {[llength $actual] != [llength $expected]} {
        return 0
    }
    foreach value $actual want $expected {
        if {![string is double -strict $value] || !(abs($value - $want) <= $tolerance)} {
            return 0
        }
    }
    return 1
}

# Numbers, and lists of numbers, compare within the tolerance when one is given.
proc harness::check {interpreter name script expected {tolerance ""}} {
    if {[catch {$interpreter eval $script} actual]} {
        fail $name "error: $actual"
    } elseif {[matches $actual $expected $tolerance]} {
        pass
    } else {
        fail $name "got {$actual}, expected {$expected}[expr {$tolerance eq "" ? "" : " within $tolerance"}]"
    }
}

proc harness::check_error {interpreter name script pattern} {
    if {![catch {$interpreter eval $script} message]} {
        fail $name "no error, returned {$message}"
    } elseif {[string match -nocase $pattern $message]} {
        pass
    } else {
        fail $name "error {$message} does not match {$pattern}"
    }
}

set directory [file dirname [file normalize [info script]]]
foreach file [lsort [glob -nocomplain -directory $directory test_*.tcl]] {
    set interpreter [interp create]
    interp alias $interpreter check {} harness::check $interpreter
    interp alias $interpreter check_error {} harness::check_error $interpreter
    if {[catch {$interpreter eval [list source $file]} message]} {
        harness::fail [file tail $file] "stopped: $message"
    }
    interp delete $interpreter
}

puts "unit: $harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0 || $harness::passed == 0}]

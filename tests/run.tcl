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

# A bench's sim::fail exits. Inside a test it raises an error instead, so the remaining files still run.
proc harness::exit {{code 0}} {
    error "exit $code called"
}

# Every test_*.tcl, or only the files named on the command line (test_pump or test_pump.tcl)
set directory [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $directory test_*.tcl]]
if {[llength $argv]} {
    set files {}
    foreach name $argv {
        set path [file join $directory [file rootname [file tail $name]].tcl]
        if {![file isfile $path]} {
            puts "FAIL $name: no such test file"
            exit 1
        }
        lappend files $path
    }
}
foreach file $files {
    set interpreter [interp create]
    interp alias $interpreter check {} harness::check $interpreter
    interp alias $interpreter check_error {} harness::check_error $interpreter
    interp hide $interpreter exit
    interp alias $interpreter exit {} harness::exit
    if {[catch {$interpreter eval [list source $file]} message]} {
        harness::fail [file tail $file] "stopped: $message"
    }
    interp delete $interpreter
}

puts "unit: $harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0 || $harness::passed == 0}]

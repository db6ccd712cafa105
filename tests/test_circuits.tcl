# Circuit rules: transistors and scaled passives only, wire loads on every local net, no m= on own subcircuits

proc statements {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set joined {}
    foreach line $lines {
        set line [string trim [regsub {\$.*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

proc nodes_of {words} {
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        n { return [lrange $words 1 4] }
        c - r { return [lrange $words 1 2] }
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            return [lrange $nodes 0 end-1]
        }
    }
    return {}
}

# Every broken rule of one file, as a list of short messages
proc violations {path} {
    set found {}
    set ports {}
    set nets {}
    set loaded {}
    set name ""
    foreach statement [statements $path] {
        set words [regexp -all -inline {\S+} $statement]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set nets {}
                set loaded {}
            }
            .ends {
                foreach net [lsort -unique $nets] {
                    if {$net ni $ports && $net ni $loaded && [string tolower $net] ni {0 vss vdd}} {
                        lappend found "$name: net $net has no wire load"
                    }
                }
                set name ""
            }
            .param {}
            .* { lappend found "$name: control line $first" }
            n* - x* {
                if {[regexp -nocase {(^|\s)m\s*=} $statement] && [string match x* $first]} {
                    lappend found "$name: m= on $first"
                }
                lappend nets {*}[nodes_of $words]
            }
            c* {
                if {[string first cwire $statement] >= 0} {
                    lappend loaded {*}[nodes_of $words]
                } elseif {[string first cpass $statement] < 0} {
                    lappend found "$name: $first is not scaled by cpass"
                }
                lappend nets {*}[nodes_of $words]
            }
            r* {
                if {[string first rpass $statement] < 0} { lappend found "$name: $first is not scaled by rpass" }
                lappend nets {*}[nodes_of $words]
            }
            default { lappend found "$name: $first is not a transistor, scaled passive or subcircuit" }
        }
    }
    return $found
}

set root [file join [file dirname [info script]] ..]
foreach path [lsort [glob -nocomplain -directory [file join $root circuits] *.sp]] {
    check "rules_[file rootname [file tail $path]]" [list violations $path] {}
}
check rules_circuits_present {llength [glob -nocomplain -directory [file join $root circuits] *.sp]} 14

# The rules themselves, on a circuit that breaks each of them once
check rules_catch_each [list llength [violations [file join $root tests cases circuit_bad.sp]]] 7
check rules_clean_case [list violations [file join $root tests cases circuit_good.sp]] {}
check_error rules_missing_file [list violations [file join $root tests cases no_such_circuit.sp]] "*no such file*"

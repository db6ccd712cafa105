# Reset of mdll_ctrl in Icarus: no output bit unknown after reset, and every output at its reset value during it
source [file join [file dirname [info script]] sim.tcl]

namespace eval reset {
    variable reset_values {
        band 00000 n_code 10000 trim 00000 bleed_source_n 11111 bleed_sink 000000 inj_en 0 preset 1 cp_en 0 rstb 0 enb 1
        lock 0 freq_err 0 cal_fail 0 reg_rdata 0000000000000000
    }
    variable phases {start reset run again}
}

# Samples and the end line of one run
proc reset::parse {text} {
    variable reset_values
    variable phases
    set samples {}
    set end ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [regexp {^\S+:\d+: \$finish called at} $line]} continue
        if {$end ne ""} { error "line $number: output after the end line" }
        set words [split $line]
        switch -- [lindex $words 0] {
            sample {
                set record {}
                foreach word [lrange $words 1 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { error "line $number: garbled field \"$word\"" }
                    dict set record $key $value
                }
                if {![dict exists $record cycle] || ![string is integer -strict [dict get $record cycle]]} {
                    error "line $number: no cycle"
                }
                if {![dict exists $record phase] || [dict get $record phase] ni $phases} {
                    error "line $number: no known phase"
                }
                dict for {name value} $reset_values {
                    if {![dict exists $record $name]} { error "line $number: no $name" }
                    set bits [dict get $record $name]
                    if {[string length $bits] != [string length $value] || ![regexp {^[01xzXZ]+$} $bits]} {
                        error "line $number: $name is \"$bits\", not [string length $value] bits"
                    }
                }
                lappend samples $record
            }
            end {
                if {![regexp {^end cycles=(\d+) lock_cycles=(\d+)$} $line -> cycles lock_cycles]} {
                    error "line $number: garbled end line"
                }
                set end [dict create cycles $cycles lock_cycles $lock_cycles]
            }
            default { error "line $number: unexpected output \"$line\"" }
        }
    }
    if {$end eq ""} { error "the run stopped before its end line" }
    set seen {}
    foreach record $samples { dict set seen [dict get $record phase] 1 }
    foreach phase {reset run again} {
        if {![dict exists $seen $phase]} { error "no sample in phase $phase" }
    }
    return [dict create samples $samples end $end]
}

# Distinct output bits that were unknown after reset, and that missed their reset value during it
proc reset::figures {run} {
    variable reset_values
    set unknown {}
    set wrong {}
    set checked 0
    foreach record [dict get $run samples] {
        set phase [dict get $record phase]
        if {$phase eq "start"} continue
        incr checked
        dict for {name value} $reset_values {
            set bits [dict get $record $name]
            set width [string length $bits]
            for {set i 0} {$i < $width} {incr i} {
                set bit [string index $bits $i]
                set label "$name\[[expr {$width - 1 - $i}]\]"
                if {$bit ni {0 1}} { dict set unknown $label 1 }
                if {$phase eq "reset" && $bit ne [string index $value $i]} { dict set wrong $label 1 }
            }
        }
    }
    return [dict create unknown_outputs [dict size $unknown] unknown_bits [lsort [dict keys $unknown]] \
        reset_value_errors [dict size $wrong] wrong_bits [lsort [dict keys $wrong]] samples $checked \
        lock_cycles [dict get $run end lock_cycles]]
}

proc reset::main {} {
    set root $sim::root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build run reset]
    }
    file mkdir $folder

    set image [file join $folder reset_tb.vvp]
    set sources [concat [list [file join $root tb reset_tb.sv]] [lsort [glob [file join $root rtl *.sv]]]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} { sim::fail "iverilog: $message" }

    set log [file join $folder reset.log]
    if {[catch {exec vvp -n $image > $log 2>@1} message]} { sim::fail "vvp: $message" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[catch {reset::parse $text} run]} { sim::fail "$run ($log)" }

    set figures [reset::figures $run]
    foreach bit [dict get $figures unknown_bits] { puts "unknown after reset: $bit" }
    foreach bit [dict get $figures wrong_bits] { puts "wrong during reset: $bit" }
    foreach name {unknown_outputs reset_value_errors samples lock_cycles} {
        sim::figure $name [dict get $figures $name]
    }
    sim::figure cpu_s [sim::cpu_s]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    reset::main
}

# Frequency monitor of mdll_ctrl in Icarus, N = 14 to 18 or MONITOR_N alone
source [file join [file dirname [info script]] sim.tcl]

namespace eval monitor {
    # Fields every line of the bench must carry
    variable fields {
        start  {n seed phases}
        window {n start_ppm end_ppm steady count freq_err cycle}
        change {n offset_ppm phase delay cycle}
        flag   {n offset_ppm phase cycles}
        end    {n windows}
    }
    variable flag_limit 512
}

# One line of key=value pairs after its kind, every value an integer
proc monitor::parse_line {number line} {
    variable fields
    set words [split [string trim $line]]
    set kind [lindex $words 0]
    if {![dict exists $fields $kind]} { error "line $number: unexpected output \"$line\"" }
    set record [dict create kind $kind]
    foreach word [lrange $words 1 end] {
        if {![regexp {^(\w+)=(-?\d+)$} $word -> key value]} { error "line $number: garbled field \"$word\"" }
        dict set record $key $value
    }
    foreach key [dict get $fields $kind] {
        if {![dict exists $record $key]} { error "line $number: $kind has no $key" }
    }
    return $record
}

# Records of one run, which must begin with start and end with end for the same N
proc monitor::parse {text} {
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [regexp {^\S+:\d+: \$finish called at} $line]} continue
        lappend records [parse_line $number $line]
    }
    if {[llength $records] == 0} { error "no output" }
    set first [lindex $records 0]
    set last [lindex $records end]
    if {[dict get $first kind] ne "start"} { error "the run does not begin with its start line" }
    if {[dict get $last kind] ne "end"} { error "the run stopped before its end line" }
    set n [dict get $first n]
    foreach record $records {
        if {[dict get $record n] != $n} { error "a line for N = [dict get $record n] in the run for N = $n" }
    }
    set windows [llength [lsearch -all -index 1 $records window]]
    if {$windows != [dict get $last windows]} {
        error "$windows window lines, the end line counts [dict get $last windows]"
    }
    return $records
}

# Name of a flagged case, e.g. flagged_n14_minus1p5
proc monitor::case_name {n ppm} {
    set sign [expr {$ppm < 0 ? "minus" : "plus"}]
    set percent [string map {. p} [format %g [expr {abs($ppm) / 1.0e4}]]]
    return flagged_n${n}_$sign$percent
}

# Figures over the records of every run. The reading error covers every steady window, because at the exact
# frequency the window holds a whole number of mon_clk periods and the count carries no error at all.
proc monitor::figures {records} {
    variable flag_limit
    set read_error ""
    set exact_error ""
    set offset_windows 0
    set false_flags 0
    set flag_cycles ""
    set cases {}
    foreach record $records {
        switch [dict get $record kind] {
            window {
                set n [dict get $record n]
                set start [dict get $record start_ppm]
                set end [dict get $record end_ppm]
                if {abs($start) <= 5000 && abs($end) <= 5000 && [dict get $record freq_err]} { incr false_flags }
                if {![dict get $record steady] || $start != $end} continue
                set expected [expr {32.0 * $n * (1.0 + $start / 1.0e6)}]
                set error [expr {abs([dict get $record count] / $expected - 1.0) * 100.0}]
                if {$read_error eq "" || $error > $read_error} { set read_error $error }
                if {$start != 0} {
                    incr offset_windows
                } elseif {$exact_error eq "" || $error > $exact_error} {
                    set exact_error $error
                }
            }
            flag {
                set n [dict get $record n]
                set ppm [dict get $record offset_ppm]
                set cycles [dict get $record cycles]
                if {abs($ppm) == 20000} {
                    if {$cycles < 0} { error "a [expr {$ppm / 1.0e4}]% error at N = $n was never flagged" }
                    if {$flag_cycles eq "" || $cycles > $flag_cycles} { set flag_cycles $cycles }
                } elseif {abs($ppm) == 15000 || abs($ppm) == 25000} {
                    set name [case_name $n $ppm]
                    set flagged [expr {$cycles >= 0 && $cycles <= $flag_limit}]
                    if {![dict exists $cases $name]} { dict set cases $name 1 }
                    if {!$flagged} { dict set cases $name 0 }
                }
            }
        }
    }
    if {$exact_error eq ""} { error "no steady window at the exact frequency" }
    if {$offset_windows == 0} { error "no steady window at an offset frequency" }
    if {$flag_cycles eq ""} { error "no 2% case" }
    if {[dict size $cases] == 0} { error "no 1.5% or 2.5% case" }
    return [dict create read_error_pct $read_error read_error_exact_pct $exact_error \
        flag_cycles $flag_cycles false_flags $false_flags cases $cases]
}

# Checks against the specification's limits, for the bench's own verdict
proc monitor::failures {figures} {
    variable flag_limit
    set failures 0
    if {[dict get $figures read_error_pct] > 0.5} { incr failures }
    if {[dict get $figures flag_cycles] > $flag_limit} { incr failures }
    if {[dict get $figures false_flags] > 0} { incr failures }
    dict for {name flagged} [dict get $figures cases] {
        if {[string match *2p5 $name] && !$flagged} { incr failures }
    }
    return $failures
}

proc monitor::main {} {
    set root $sim::root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build run monitor]
    }
    file mkdir $folder

    set counts {14 15 16 17 18}
    if {[info exists ::env(MONITOR_N)] && $::env(MONITOR_N) ne ""} {
        set counts $::env(MONITOR_N)
        foreach n $counts {
            if {![string is integer -strict $n] || $n < 14 || $n > 18} { sim::fail "MONITOR_N must be 14 to 18, not $n" }
        }
    }

    # Compile
    set image [file join $folder monitor_tb.vvp]
    set sources [concat [list [file join $root tb monitor_tb.sv]] [lsort [glob [file join $root rtl *.sv]]]]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} { sim::fail "iverilog: $message" }

    # One run for each N, with a fixed seed for the phases
    set records {}
    foreach n $counts {
        set log [file join $folder monitor_n$n.log]
        if {[catch {exec vvp -n $image +n=$n +seed=[expr {1000 + $n}] > $log 2>@1} message]} {
            sim::fail "vvp at N = $n: $message"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {[catch {monitor::parse $text} run]} { sim::fail "N = $n: $run ($log)" }
        lappend records {*}$run
    }

    if {[catch {monitor::figures $records} figures]} { sim::fail $figures }
    sim::figure read_error_pct [format %.3f [dict get $figures read_error_pct]]
    sim::figure read_error_exact_pct [format %.3f [dict get $figures read_error_exact_pct]]
    sim::figure flag_cycles [dict get $figures flag_cycles]
    sim::figure false_flags [dict get $figures false_flags]
    dict for {name flagged} [dict get $figures cases] { sim::figure $name $flagged }
    sim::figure failures [monitor::failures $figures]
    sim::figure cpu_s [sim::cpu_s]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    monitor::main
}

# Generic Yosys synthesis of mdll_ctrl: no errors, no latches, no problems from check, and its cell count
source [file join [file dirname [info script]] sim.tcl]

namespace eval synth {}

# Cell count, flops, latches and check problems from the log of the script in synth::main
proc synth::parse {text} {
    if {[regexp -line {^ERROR:.*$} $text line]} { error "yosys: $line" }
    set start [string last "Printing statistics" $text]
    if {$start < 0} { error "no statistics in the log" }
    set statistics [string range $text $start end]
    if {![regexp -line {^=== mdll_ctrl ===$} $statistics]} { error "no statistics for mdll_ctrl" }
    if {![regexp -line {^\s*(\d+)\s+cells$} $statistics -> cells]} { error "no cell count in the statistics" }

    set flops 0
    set latches 0
    set listed 0
    foreach {-> count type} [regexp -all -inline -line {^\s*(\d+)\s+(\$\S+)$} $statistics] {
        incr listed $count
        # Set-reset latches ($_SR_*) count as latches too
        if {[regexp -nocase {dlatch|^\$_sr_|^\$sr$} $type]} { incr latches $count }
        if {[regexp -nocase {dff} $type]} { incr flops $count }
    }
    if {$listed != $cells} { error "the cell types add up to $listed, the count is $cells" }

    set problems [regexp -all -inline -line {^Found and reported (\d+) problems\.$} $text]
    if {[llength $problems] == 0} { error "no report from check" }
    set worst 0
    foreach {-> count} $problems { if {$count > $worst} { set worst $count } }
    return [dict create cells $cells flops $flops latches $latches problems $worst]
}

proc synth::main {} {
    set root $sim::root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build run synth]
    }
    file mkdir $folder

    set sources [lsort [glob [file join $root rtl *.sv]]]
    set log [file join $folder synth.log]
    set script "read_slang $sources; synth -top mdll_ctrl; check; stat"
    if {[catch {exec yosys -p $script > $log 2>@1} message]} { sim::fail "yosys failed, see $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[catch {synth::parse $text} figures]} { sim::fail "$figures ($log)" }

    foreach name {cells flops latches problems} { sim::figure $name [dict get $figures $name] }
    sim::figure cpu_s [sim::cpu_s]
    if {[dict get $figures latches] > 0 || [dict get $figures problems] > 0} {
        sim::fail "[dict get $figures latches] latches and [dict get $figures problems] problems from check"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    synth::main
}

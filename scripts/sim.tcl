# Deck assembly and ngspice runs for the benches, under signoff or standalone
source [file join [file dirname [info script]] mismatch.tcl]

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable folder ""

    # Group enables of the pump's bleed DAC, as mdll_ctrl drives them (bleed_source_n MSB first, then
    # bleed_sink). The source enables are active low.
    variable bleed_nets {src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e}
}

# Levels (1 high) of the bleed enables for a signed trim code from -16 to 15, decoded as mdll_ctrl
# decodes it: sources of 4, 4, 4, 2 and 1 units for a positive code, sinks of the same sizes plus
# one extra unit, ~code[3:0] + 1 of them, for a negative one
proc sim::bleed_bits {code} {
    if {![string is integer -strict $code] || $code < -16 || $code > 15} { error "sim::bleed_bits: \"$code\" is not a trim code" }
    set t [expr {$code & 31}]
    lassign [lmap bit {0 1 2 3 4} { expr {($t >> $bit) & 1} }] t0 t1 t2 t3 t4
    set sources [list [expr {$t3 | $t2}] $t3 [expr {$t3 & $t2}] $t1 $t0]
    set sinks [list [expr {!($t3 & $t2)}] [expr {!$t3}] [expr {!$t3 && !$t2}] [expr {!$t1}] [expr {!$t0}] 1]
    set source_n [lmap on $sources { expr {$t4 || !$on} }]
    set sink [lmap on $sinks { expr {$t4 && $on} }]
    return [concat $source_n $sink]
}

# Voltage sources holding the bleed enables of CODE, at SUPPLY (an expression) for a high level
proc sim::bleed_sources {code {supply vdd}} {
    variable bleed_nets
    set lines {}
    foreach net $bleed_nets bit [bleed_bits $code] {
        lappend lines "v$net $net 0 [expr {$bit ? "{$supply}" : 0}]"
    }
    return [join $lines \n]
}

# Bleed units a set of enable levels turns on, sources counted positive, as the pump's groups weigh them
proc sim::bleed_units {bits} {
    if {[llength $bits] != 11} { error "sim::bleed_units: 11 enables, got [llength $bits]" }
    foreach bit $bits { if {$bit ni {0 1}} { error "sim::bleed_units: enable \"$bit\" is not 0 or 1" } }
    set units 0
    foreach weight {4 4 4 2 1} bit [lrange $bits 0 4] { if {!$bit} { incr units $weight } }
    foreach weight {4 4 4 2 1 1} bit [lrange $bits 5 10] { if {$bit} { incr units -$weight } }
    return $units
}

# Corner name: signoff's, else CORNER from the environment, else tt
proc sim::corner {} {
    foreach name {SIGNOFF_CORNER CORNER} {
        if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    }
    return tt
}

# Corner table read from the locked limits, for standalone runs
proc sim::corner_table {name} {
    variable root
    set path [file join $root signoff mdll.limits.toml]
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> found] || $found ne $name} continue
        set corner [dict create name $name]
        foreach key {process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                error "corner $name has no $key in $path"
            }
            dict set corner $key $value
        }
        set params {}
        if {[regexp -line {^params\s*=\s*\{(.*)\}} $block -> list]} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value]} { lappend params $key $value }
            }
        }
        dict set corner params $params
        return $corner
    }
    error "no corner named $name in $path"
}

# Corner parameter (vdd, temp, cpass, rpass, cwire) as a number
proc sim::param {name} {
    set upper [string toupper $name]
    if {[info exists ::env(SIGNOFF_$upper)] && $::env(SIGNOFF_$upper) ne ""} { return $::env(SIGNOFF_$upper) }
    set corner [corner_table [corner]]
    if {[dict exists $corner $name]} { return [dict get $corner $name] }
    set params [dict get $corner params]
    if {[dict exists $params $name]} { return [dict get $params $name] }
    error "corner [corner] has no parameter $name"
}

# Models, temperature, vdd and the corner parameters
proc sim::header {} {
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        return ".include \"$::env(SIGNOFF_HEADER)\""
    }
    set corner [corner_table [corner]]
    set process [string toupper [dict get $corner process]]
    set lines [list ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm"]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach {key value} [dict get $corner params] { lappend lines ".param $key=$value" }
    return [join $lines \n]
}

# Leaf cells: signoff's netlist when given, else the schematics themselves
proc sim::cells {names} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        return ".include \"$::env(SIGNOFF_NETLIST)\""
    }
    set lines {}
    foreach name $names { lappend lines ".include \"[file join $root circuits $name.sp]\"" }
    return [join $lines \n]
}

# Parents that only connect leaves (dline, mdll_core)
proc sim::parents {names} {
    variable root
    set lines {}
    foreach name $names { lappend lines ".include \"[file join $root circuits $name.sp]\"" }
    return [join $lines \n]
}

# Run folder: signoff's, else build/run/BENCH/CORNER
proc sim::folder {bench} {
    variable root
    variable folder
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build run $bench [corner]]
        if {[catch {mismatch::seed} seed]} { fail $seed }
        if {$seed ne ""} { append folder -$seed }
    }
    file mkdir $folder
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
        puts $handle "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
        close $handle
        set ::env(SPICE_USERINIT_DIR) $folder
    }
    return $folder
}

# The pump's input diode on NET, as the pump has it, for benches that load the bias without the pump
proc sim::pump_input {net} {
    return [lmap unit {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} { string cat "Npump_input_$unit $net $net 0 0 nmos_slvt l=1400n nfin=1" }]
}

# Last line of every .control block: the run counts only when the log shows it
proc sim::end_marker {} { return "echo sim_end_marker" }

# DECK with the transistors that share all four nets, model and parameters within one subcircuit (or
# at the top) merged into the first of them, its nfin the sum of theirs. Without threshold offsets
# such repeated units are one device electrically, and the simulator then evaluates the model once
# for each group. Units whose nfin is a subcircuit's parameter stay apart. Included netlists are
# read in. A transistor line with fewer than seven fields, a parameter that is not KEY=VALUE or an
# nfin under one is an error.
proc sim::merge_parallel {deck} {
    set control ""
    set start [string first "\n.control" [string tolower $deck]]
    if {$start >= 0} {
        set control [string range $deck $start end]
        set deck [string range $deck 0 [expr {$start - 1}]]
    }
    set lines {}
    set scope top
    set groups [dict create]
    foreach line [mismatch::expand $deck] {
        set text [string trimright [lindex [split $line \$] 0]]
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set scope [string tolower [lindex $words 1]] }
        if {$first eq ".ends"} { set scope top }
        if {[string index $first 0] ne "n" || ![regexp -nocase {^[np]mos_} [lindex $words 5]]} {
            lappend lines $line
            continue
        }
        if {[llength $words] < 7} { error "sim::merge_parallel: transistor line \"$text\" has too few fields" }
        set fins ""
        set params {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]\w*)=(\S+)$} $word -> key value]} { error "sim::merge_parallel: \"$word\" in \"$text\" is not KEY=VALUE" }
            if {[string tolower $key] eq "nfin"} {
                if {[string is integer -strict $value] && $value < 1} { error "sim::merge_parallel: nfin \"$value\" in \"$text\"" }
                set fins $value
            } else {
                lappend params [string tolower $word]
            }
        }
        if {$fins eq ""} { set fins 1 }
        # A unit sized by a subcircuit's parameter stays as it is
        if {![string is integer -strict $fins]} {
            lappend lines $line
            continue
        }
        set key [list $scope {*}[string tolower [lrange $words 1 5]] {*}[lsort $params]]
        if {[dict exists $groups $key]} {
            lassign [dict get $groups $key] index sum head
            dict set groups $key [list $index [expr {$sum + $fins}] $head]
            continue
        }
        dict set groups $key [list [llength $lines] $fins [list [lindex $words 0] {*}[lrange $words 1 5] {*}[lrange $words 6 end]]]
        lappend lines ""
    }
    dict for {key group} $groups {
        lassign $group index sum head
        set words [lsearch -all -inline -not -regexp $head {(?i)^nfin=}]
        lset lines $index "[join $words] nfin=$sum"
    }
    return [join $lines \n]$control
}

# Write a deck to PATH, with the device offsets of the seed in SEED when one is set, else with
# repeated units merged (sim::merge_parallel)
proc sim::write_deck {path deck} {
    if {[catch {mismatch::seed} seed]} { fail $seed }
    if {$seed ne "" && [catch {mismatch::apply $deck $seed} deck]} { fail "seed $seed: $deck" }
    if {$seed eq "" && [catch {merge_parallel $deck} deck]} { fail $deck }
    set handle [open $path w]
    puts $handle $deck
    close $handle
}

# Write NAME.sp, run ngspice on it, and return the log; any error or a missing end marker stops the bench.
# With STALL "report", a run that stops on a too small time step returns "stalled" instead, so
# the caller can run it again on a finer step.
proc sim::run {name deck {stall fail}} {
    variable folder
    if {$folder eq ""} { error "sim::folder must be called before sim::run" }
    write_deck [file join $folder $name.sp] $deck
    set log [file join $folder $name.log]
    file delete $log
    # ngspice runs in the folder, so wrdata files land beside the deck
    set here [pwd]
    cd $folder
    set failed [catch {exec -ignorestderr ngspice -b -o $log [file join $folder $name.sp] < /dev/null 2>@1} output]
    cd $here
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$stall eq "report" && [regexp {Timestep too small} $text]} { return stalled }
    if {$failed} { fail "ngspice $name exited with an error: [string range $output 0 300]" }
    set patterns {{(?n)^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)} {(?n)^\s*error:} {simulation\(s\) aborted}
        {interrupted due to error} {Timestep too small} {no such command} {Unable to open input file}
        {(?n)^Undefined parameter} {(?n)^Too (few|many) parameters for subcircuit} {(?n)failed!}}
    foreach pattern $patterns {
        if {[regexp $pattern $text line]} { fail "ngspice $name: '[string trim $line]' in $log" }
    }
    if {[string first sim_end_marker $text] < 0} { fail "ngspice $name did not reach its end marker ($log)" }
    return $text
}

# Value of a measure or echo NAME = NUMBER in a log
proc sim::meas {text name} {
    set pattern "(?n)^\\s*[string tolower $name]\\s*=\\s*(\\S+)"
    if {![regexp $pattern [string tolower $text] -> value] || ![string is double -strict $value]
        || $value != $value || abs($value) == Inf} {
        fail "no value for $name in the log"
    }
    return $value
}

# CPU seconds of this process and its finished children
proc sim::cpu_s {} {
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    set fields [lrange $fields 1 end]
    set ticks 0
    foreach index {11 12 13 14} { incr ticks [lindex $fields $index] }
    return [format %.1f [expr {$ticks / 100.0}]]
}

proc sim::figure {name value} { puts "$name = $value" }

proc sim::fail {message} {
    puts stderr "bench failed: $message"
    exit 1
}

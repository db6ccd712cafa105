# mdll_ctrl in Icarus under ngspice's d_cosim, bridged to the behavioural model
# Needs sim.tcl sourced first.

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fref 250e6
    variable sense_delay 1e-12
    variable logic_delay 1e-12
    variable drive_edge 10e-12
    variable reference_edge 20e-12
}

# Compile

proc cosim::sources {} {
    variable root
    set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {![llength $sources]} { error "cosim: no SystemVerilog in [file join $root rtl]" }

    # Packages first, since Icarus needs them before their users
    set packages {}
    set modules {}
    foreach path $sources {
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[regexp -line {^\s*package\s+\w+} $text]} { lappend packages $path } else { lappend modules $path }
    }
    return [list [file join $root tb logic_cosim.sv] {*}$packages {*}$modules]
}

proc cosim::compile {folder} {
    if {[auto_execok iverilog] eq ""} { error "cosim: iverilog is not installed" }
    set output [file join $folder logic_cosim.vvp]
    file delete $output
    if {[catch {exec iverilog -g2012 -s logic_cosim -o $output {*}[sources] 2>@1} message]} {
        error "cosim: iverilog failed: $message"
    }
    if {![file isfile $output]} { error "cosim: iverilog wrote no $output" }
    build_shim $folder
    return $output
}

# Shim

# Header folders for the shim: ngspice's co-simulation headers beside its scripts, and Icarus's vpi_user.h
proc cosim::shim_includes {} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} { error "cosim: ngspice is not installed" }
    set prefix [file dirname [file dirname [file normalize [lindex $ngspice 0]]]]
    set headers [file join $prefix share ngspice scripts src]
    if {![file isfile [file join $headers ngspice cosim.h]]} { error "cosim: no ngspice/cosim.h under $headers" }
    if {[auto_execok iverilog-vpi] eq "" || [catch {exec iverilog-vpi --cflags} flags]} {
        error "cosim: iverilog-vpi gives no compiler flags"
    }
    foreach flag $flags {
        if {[string match -I* $flag] && [file isfile [file join [string range $flag 2 end] vpi_user.h]]} {
            return [list -I$headers $flag]
        }
    }
    error "cosim: no vpi_user.h in the folders of iverilog-vpi --cflags ($flags)"
}

# Path of the shim that d_cosim loads and ngspice preloads, in the run folder
proc cosim::shim {folder} { return [file join $folder cosim_shim.vpi] }

proc cosim::build_shim {folder} {
    variable root
    if {[auto_execok gcc] eq ""} { error "cosim: gcc is not installed" }
    set target [shim $folder]
    set partial $target.[pid]
    set source [file join $root tb cosim_shim.c]
    if {[catch {exec gcc -O2 -shared -fPIC {*}[shim_includes] -o $partial $source -lm 2>@1} message]} {
        file delete $partial
        error "cosim: gcc failed on $source: $message"
    }
    file rename -force $partial $target
    return $target
}

# sim::run with the shim preloaded into ngspice, which also runs OpenMP serially (tb/cosim_shim.c)
proc cosim::run {name deck} {
    set shim [shim $sim::folder]
    if {![file isfile $shim]} { error "cosim: no $shim, which cosim::compile builds" }
    set saved [expr {[info exists ::env(LD_PRELOAD)] ? $::env(LD_PRELOAD) : ""}]
    set ::env(LD_PRELOAD) $shim
    try {
        set log [sim::run $name $deck]
    } finally {
        if {$saved eq ""} { unset ::env(LD_PRELOAD) } else { set ::env(LD_PRELOAD) $saved }
    }
    return $log
}

# Netlist

# The harness's outputs in its port order, each vector MSB first as d_cosim expects
proc cosim::logic_outputs {} {
    set nets {}
    foreach prefix {b n} {
        for {set bit 4} {$bit >= 0} {incr bit -1} { lappend nets $prefix$bit }
    }
    return [concat $nets $sim::bleed_nets {inj_en preset cp_en rstb enb lock freq_err cal_fail done}]
}

# d_cosim instance with its bridges. The model's clk_ref, mon_clk and early are sensed at vdd/2; every
# logic output drives its analog net with real edges. Each net has a bridge of its own: one bridge
# of all 30 outputs took a fifth of a cold start's CPU in ngspice, and 30 bridges gave the same
# waveforms.
proc cosim::netlist {vvp plusargs vdd} {
    variable sense_delay
    variable logic_delay
    variable drive_edge
    set arguments [list "\"$vvp\""]
    foreach argument $plusargs { lappend arguments "\"+$argument\"" }
    set outputs [logic_outputs]
    set digital [lmap net $outputs { set net "d_$net" }]
    set lines [list "* logic in co-simulation"]
    foreach net {clk_ref mon_clk early} { lappend lines "asense_$net \[$net\] \[d_$net\] cosim_sense" }
    lappend lines ".model cosim_sense adc_bridge in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}]\
        rise_delay=$sense_delay fall_delay=$sense_delay"
    lappend lines "acontrol \[d_clk_ref d_mon_clk d_early\] \[$digital\] cosim_logic"
    lappend lines ".model cosim_logic d_cosim simulation=\"[shim [file dirname $vvp]]\" delay=$logic_delay\
        sim_args=\[[join $arguments]\]"
    foreach net $outputs { lappend lines "adrive_$net \[d_$net\] \[$net\] cosim_drive" }
    lappend lines ".model cosim_drive dac_bridge out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}]\
        t_rise=$drive_edge t_fall=$drive_edge"
    return [join $lines \n]
}

# Reference clock at fref through 200 ohm, stepped in frequency by ratio from the given cycle on. Each edge
# takes reference_edge and has a corner just past half swing, so the model's bridge on ref_in switches on
# the time point of the crossing. A pulse source left it to the next time point, which moved the model's
# reference by up to 0.6 ps from one cycle to the next. Without a step, one period repeats (r=), because
# ngspice searches a PWL source's points from the first at every evaluation: a cold start's 3800 points
# took 6% of its CPU, and the repeat moved the model's edges by under 0.01 ps.
proc cosim::reference {cycles vdd {step_cycle -1} {ratio 1.0}} {
    variable fref
    variable reference_edge
    set period [expr {1.0 / $fref}]
    set half [expr {$reference_edge / 2}]
    set above [format %.6g [expr {$vdd * (0.5 + 1e-5)}]]
    set below [format %.6g [expr {$vdd * (0.5 - 1e-5)}]]
    set points {0 0}
    set start [expr {$period / 2}]
    set last [expr {$step_cycle < 0 ? 1 : $cycles + 10}]
    for {set cycle 0} {$cycle < $last} {incr cycle} {
        if {$cycle == $step_cycle} { set period [expr {$period / $ratio}] }
        set fall [expr {$start + $period / 2}]
        foreach {time level} [list $start 0 [expr {$start + $half}] $above [expr {$start + $reference_edge}] $vdd \
                $fall $vdd [expr {$fall + $half}] $below [expr {$fall + $reference_edge}] 0] {
            lappend points [format %.12e $time] $level
        }
        set start [expr {$start + $period}]
    }
    if {$step_cycle < 0} { lappend points [format %.12e $start] 0 r=[lindex $points 2] }
    return "vref ref_src 0 pwl([join $points])\nrref ref_src ref_in {200*rpass}"
}

# Time of the given reference rise, the period changing by ratio from step_cycle on
proc cosim::reference_time {cycle {step_cycle -1} {ratio 1.0}} {
    variable fref
    set period [expr {1.0 / $fref}]
    if {$step_cycle < 0 || $cycle <= $step_cycle} { return [expr {$period / 2 + $cycle * $period}] }
    return [expr {$period / 2 + $step_cycle * $period + ($cycle - $step_cycle) * $period / $ratio}]
}

# Events

# The harness's event log as a list of dicts: time (ps), cycle, name, value and any key=value fields.
# A line that does not parse, or a log without its start line, is an error.
proc cosim::events {path} {
    if {![file isfile $path]} { error "cosim: no event log $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse_events $text $path]
}

proc cosim::parse_events {text path} {
    set events {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\d+) (\d+) (\w+)(?: (.*))?$} $line -> time cycle name rest]} {
            error "cosim: $path line $number does not parse: \"$line\""
        }
        set event [dict create time $time cycle $cycle name $name]
        set words [split $rest " "]
        switch -- $name {
            start {
                set values {}
            }
            end {
                dict set event value [lindex $words 0]
                set words [lrange $words 1 end]
                set values {}
            }
            read - write {
                set values [lrange $words 0 1]
                set words [lrange $words 2 end]
                dict set event address [lindex $values 0]
                dict set event value [lindex $values 1]
            }
            rst_n - band - n_code - trim - preset - cp_en - rstb - enb - lock - freq_err - cal_fail - inj_en {
                set values [lrange $words 0 0]
                set words [lrange $words 1 end]
                dict set event value [lindex $values 0]
            }
            script_error {
                error "cosim: $path line $number: the harness could not read its register script ($rest)"
            }
            default {
                error "cosim: $path line $number: unknown event \"$name\""
            }
        }
        foreach value $values {
            if {![regexp {^(-?\d+|[xz])$} $value]} {
                error "cosim: $path line $number: \"$value\" is not a value"
            }
        }
        foreach word $words {
            if {![regexp {^(\w+)=(\S+)$} $word -> key field]} {
                error "cosim: $path line $number: \"$word\" is not a key=value field"
            }
            dict set event $key $field
        }
        lappend events $event
    }
    if {![llength $events] || [dict get [lindex $events 0] name] ne "start"} {
        error "cosim: $path has no start line"
    }
    return $events
}

# Events of one name, in order
proc cosim::named {events name} {
    return [lmap event $events {
        if {[dict get $event name] ne $name} continue
        set event
    }]
}

# Cycles at which a one-bit signal rose or fell
proc cosim::edges {events name direction} {
    set wanted [expr {$direction eq "rise" ? 1 : 0}]
    set previous 0
    set cycles {}
    foreach event [named $events $name] {
        set value [dict get $event value]
        if {$value eq $wanted && $previous ne $wanted} { lappend cycles [dict get $event cycle] }
        set previous $value
    }
    return $cycles
}

# Value of a signal just after the given cycle (the last change at or before it), or "none"
proc cosim::value_at {events name cycle} {
    set value none
    foreach event [named $events $name] {
        if {[dict get $event cycle] > $cycle} break
        set value [dict get $event value]
    }
    return $value
}

# Lengths in cycles of every low pulse of a signal, the last one cut at the end cycle
proc cosim::low_pulses {events name end} {
    set pulses {}
    set fall -1
    foreach event [named $events $name] {
        set value [dict get $event value]
        set cycle [dict get $event cycle]
        if {$value eq "0" && $fall < 0} {
            set fall $cycle
        } elseif {$value eq "1" && $fall >= 0} {
            lappend pulses [expr {$cycle - $fall}]
            set fall -1
        }
    }
    if {$fall >= 0} { lappend pulses [expr {$end - $fall}] }
    return $pulses
}

# The end line, which the harness writes when the case has reached its goal or its cycle limit
proc cosim::finish {events} {
    set ends [named $events end]
    if {[llength $ends] != 1} { error "cosim: the run has [llength $ends] end lines, not one" }
    return [lindex $ends 0]
}

# Band search

# Bands that the logic's search can keep, from the ring's frequency in every band at vpreset. Each step
# sets the next bit and keeps it when the count reaches 4N + margin in 32 reference cycles (8N + margin
# in 64 for the last bit), margin being 1 in the logic. A count reads floor or ceil of the exact count, so
# a band whose exact count lies within one of the threshold, widened by guard counts on both sides for
# the model's own error, may go either way and both branches are followed. Returns a list of
# {band confirmed} pairs. A band with a kept bit passed its own count, so it is confirmed (1); band 0
# was never counted, and its sixth count over 64 cycles gives 1, 0 or "either".
proc cosim::search {frequencies n {margin 1} {guard 0}} {
    if {[llength $frequencies] != 32} { error "cosim::search: needs 32 band frequencies, got [llength $frequencies]" }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "cosim::search: \"$frequency\" is not a frequency"
        }
    }
    set outcomes [search_from $frequencies $n $margin $guard 0 4]
    set result {}
    foreach band [lsort -integer -unique [dict keys $outcomes]] {
        set confirmed [expr {$band == 0 ? [decide [lindex $frequencies 0] $n 64 $margin $guard] : 1}]
        lappend result [list $band $confirmed]
    }
    return $result
}

# Whether a band keeps over a window: 1, 0, or "either" within one count of the threshold
proc cosim::decide {frequency n window {margin 1} {guard 0}} {
    variable fref
    set exact [expr {$frequency / 8.0 * $window / $fref}]
    set threshold [expr {$window / 8 * $n + $margin}]
    if {$exact >= $threshold + $guard} { return 1 }
    if {$exact <= $threshold - 1 - $guard} { return 0 }
    return either
}

proc cosim::search_from {frequencies n margin guard kept bit} {
    if {$bit < 0} { return [dict create $kept 1] }
    set trial [expr {$kept | (1 << $bit)}]
    set window [expr {$bit == 0 ? 64 : 32}]
    switch -- [decide [lindex $frequencies $trial] $n $window $margin $guard] {
        1 { set branches [list $trial] }
        0 { set branches [list $kept] }
        default { set branches [list $trial $kept] }
    }
    set outcomes {}
    foreach branch $branches {
        set outcomes [dict merge $outcomes [search_from $frequencies $n $margin $guard $branch [expr {$bit - 1}]]]
    }
    return $outcomes
}

# Deck

# One co-simulation run. settings holds the model's netlist lines (model_lines: parameters and includes),
# its subcircuit and knobs (model_call), the lines that must open the .control block (control_lines,
# such as the model's OSDI loads), cycles (the harness's limit), plusargs for the harness, the time step
# (step, max_step, and tran_options such as uic), an optional reference step (step_cycle, ratio), and
# optional probes (a table file and its vectors, written by wrdata from the reference cycle store_from on).
# The run stops when the harness raises done, and prints the time it stopped at.
proc cosim::deck {title vvp settings} {
    variable fref
    set vdd [sim::param vdd]
    set cycles [dict get $settings cycles]
    set step_cycle -1
    set ratio 1.0
    if {[dict exists $settings step_cycle]} {
        set step_cycle [dict get $settings step_cycle]
        set ratio [dict get $settings ratio]
    }
    set control_lines [expr {[dict exists $settings control_lines] ? [dict get $settings control_lines] : {}}]
    set options [expr {[dict exists $settings tran_options] ? [dict get $settings tran_options] : ""}]
    set plusargs [concat [list limit:$cycles] [dict get $settings plusargs]]
    set saved {v(done) v(vctrl)}
    set probe_lines {}
    set store 0
    if {[dict exists $settings probes]} {
        lassign [dict get $settings probes] table vectors
        lappend saved {*}$vectors
        set probe_lines [list "set wr_singlescale" "set wr_vecnames" "wrdata $table [join $vectors]"]
        if {[dict exists $settings store_from]} {
            set store [format %.6e [reference_time [dict get $settings store_from] $step_cycle $ratio]]
        }
    }
    set stop [format %.6e [reference_time [expr {$cycles + 8}] $step_cycle $ratio]]
    set pins "vdd 0 ref_in clk_out mon_clk clk_ref early vctrl b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 $sim::bleed_nets"
    append pins " inj_en preset cp_en enb rstb"

    set deck [list "* $title" [sim::header] {*}[dict get $settings model_lines]]
    lappend deck ".options method=trap" "vdd vdd 0 {vdd}" [reference $cycles $vdd $step_cycle $ratio]
    lappend deck "xmodel $pins [dict get $settings model_call]" "cload clk_out 0 {20f*cpass}"
    lappend deck [netlist $vvp $plusargs $vdd]
    lappend deck ".control" {*}$control_lines "save [join $saved]" "stop when v(done) > [expr {$vdd / 2}]"
    lappend deck [string trim "tran [dict get $settings step] $stop $store [dict get $settings max_step] $options"]
    lappend deck "let stop_time = time\[length(time) - 1\]" "print stop_time" {*}$probe_lines [sim::end_marker] ".endc" ".end"
    return [join $deck \n]
}

# Time in us from the release of rst_n to the first rise of lock, from a run's events
proc cosim::lock_delay {events} {
    set release {}
    foreach event [named $events rst_n] {
        if {[dict get $event value] eq "1"} { set release $event; break }
    }
    if {![llength $release]} { error "cosim: rst_n never released" }
    foreach event [named $events lock] {
        if {[dict get $event value] eq "1"} {
            return [expr {([dict get $event time] - [dict get $release time]) * 1e-6}]
        }
    }
    error "cosim: lock never rose"
}

# The behavioural model for a deck, from a fit of behav::fit and the model's knobs (fscale, stuck, offset, pump).
# Needs behav.tcl sourced.
proc cosim::model_settings {fit {knobs {}}} {
    set call mdll_model
    dict for {knob value} $knobs { append call " $knob=$value" }
    return [dict create \
        model_lines [list [behav::params_text $fit] ".include \"[file join $behav::root model mdll_model.sp]\""] \
        model_call $call control_lines [list [behav::loads]] step $behav::step max_step $behav::step \
        tran_options uic]
}

# Lock read against the loop: the first lock rise after the release of rst_n (flag_us), and the first
# reference rise after it at which lock is still high and the injection error is within limit
# (lock_us, both in us from the release), with the error there and at the first rise after the flag
# (error_ps, flag_error_ps). Event times are in ps, edges and errors in s and matched by index. An
# error when lock never rose, or when no such reference rise follows while lock holds.
proc cosim::settled_lock {events ref_rises errors {limit 10e-12}} {
    if {[llength $ref_rises] != [llength $errors]} {
        error "cosim::settled_lock: [llength $ref_rises] reference rises against [llength $errors] errors"
    }
    set release {}
    foreach event [named $events rst_n] {
        if {[dict get $event value] eq "1"} { set release [expr {[dict get $event time] * 1e-12}]; break }
    }
    if {$release eq ""} { error "cosim: rst_n never released" }
    set flag {}
    set fall {}
    foreach event [named $events lock] {
        set time [expr {[dict get $event time] * 1e-12}]
        if {$flag eq ""} {
            if {[dict get $event value] eq "1" && $time > $release} { set flag $time }
        } elseif {[dict get $event value] ne "1"} {
            set fall $time
            break
        }
    }
    if {$flag eq ""} { error "cosim: lock never rose" }
    if {![llength $ref_rises] || [lindex $ref_rises 0] > $flag} {
        error "cosim::settled_lock: the reference edges start after lock rose"
    }
    set first {}
    foreach rise $ref_rises error $errors {
        if {$rise <= $flag} continue
        if {$fall ne "" && $rise >= $fall} break
        if {$first eq ""} { set first $error }
        if {abs($error) <= $limit} {
            return [dict create flag_us [expr {($flag - $release) * 1e6}] lock_us [expr {($rise - $release) * 1e6}] \
                error_ps [expr {$error * 1e12}] flag_error_ps [expr {$first * 1e12}]]
        }
    }
    set worst [expr {$first eq "" ? "none" : [format %.3f [expr {$first * 1e12}]]}]
    error "cosim: the injection error stays beyond [expr {$limit * 1e12}] ps while lock holds (first error after the flag: $worst ps)"
}

# Cold start, from the release of the logic's reset, for the fitted model at the corner and N, with
# mdll_ctrl in co-simulation. The model starts from zero with the bias off, so the bias and vpreset
# settle inside the measured time. knobs go to the model (for example a coarser resolution). The
# model's edges are stored from reference cycle 300 on, which is before the earliest lock the
# sequence allows, and the run stops 8 cycles after lock rises. lock rises only after the trim's walk
# has found the detector's flip, so the error is read at the first reference rise after it, and a
# lock that does not settle within those 8 cycles fails. Runs in sim::folder's folder and returns the
# dict of settled_lock; an error when the run fails or lock does not rise within the cycle limit.
proc cosim::lock_time {fit n {cycles 750} {knobs {}}} {
    variable vvp
    set folder $sim::folder
    if {![info exists vvp] || [file dirname $vvp] ne $folder} { set vvp [compile $folder] }
    set name lock_n$n
    set script [file join $folder $name.script]
    set handle [open $script w]
    puts $handle [format "reset 0 w 0 %x" [expr {0x0001 | ($n << 8)}]]
    close $handle
    set settings [model_settings $fit $knobs]
    set table [file join $folder $name.txt]
    file delete $table
    dict set settings cycles $cycles
    dict set settings plusargs [list events:[file join $folder $name.events] script:$script locks:1 hold:8]
    dict set settings probes [list $table {v(ref_in) v(xmodel.ring_p)}]
    dict set settings store_from 300
    run $name [deck "cold start at N = $n, logic in co-simulation" $vvp $settings]
    set events [events [file join $folder $name.events]]
    set waves [measure::read_table $table]
    set half [expr {[sim::param vdd] / 2}]
    set time [dict get $waves time]
    set ref_in_rises [measure::crossings $time [dict get $waves v(ref_in)] $half rise]
    set ring_falls [measure::crossings $time [dict get $waves v(xmodel.ring_p)] $half fall]
    file delete $table
    set errors [behav::injection_errors $fit $n $ref_in_rises $ring_falls]
    return [settled_lock $events [behav::model_ref $fit $n $ref_in_rises] $errors]
}

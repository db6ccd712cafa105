# Current mirrors on the mismatch seeds at tt: the bias's currents and settling, the pump's units and the trim's scale
source [file join [file dirname [info script]] behav.tcl]

namespace eval mirrors {
    variable levels {0.25 0.35 0.45}
    variable tref 4e-9
}

# Figures of one seed from the bias's settling (behav::bias_settling) and the pump's currents at each
# vctrl level (a dict of behav::pump_currents by level, 0.35 among them). Up and dn are compared as
# dn over up less one, and the trim's step is its full scale, code +15 to code -16, over 31 codes, in
# ps of the pump current at 0.35 V over a reference period.
proc mirrors::seed_figures {bias pumps} {
    variable tref
    foreach key {ibias ibias_before iramp iramp_before held vsc tau_bias} {
        if {![dict exists $bias $key]} { error "mirrors: the bias run has no $key" }
        number [dict get $bias $key]
    }
    foreach current {ibias iramp} {
        if {[dict get $bias $current] <= 0} { error "mirrors: $current is not positive ([dict get $bias $current] A)" }
    }
    if {![dict exists $pumps 0.35]} { error "mirrors: no pump currents at vctrl 0.35 V" }

    set figures [dict create]
    dict set figures ibias_ua [expr {[dict get $bias ibias] * 1e6}]
    dict set figures ibias_moves_pct [expr {100.0 * ([dict get $bias ibias] / [dict get $bias ibias_before] - 1)}]
    dict set figures iramp_ua [expr {[dict get $bias iramp] * 1e6}]
    dict set figures iramp_moves_pct [expr {100.0 * ([dict get $bias iramp] / [dict get $bias iramp_before] - 1)}]
    dict set figures tau_bias_ns [expr {[dict get $bias tau_bias] * 1e9}]
    dict set figures ota_offset_mv [expr {([dict get $bias held] - [dict get $bias vsc]) * 1e3}]

    foreach level [lsort -real [dict keys $pumps]] {
        set pump [dict get $pumps $level]
        foreach key {i_up i_dn i_bleed_source i_bleed_sink} {
            if {![dict exists $pump $key]} { error "mirrors: the pump at $level V has no $key" }
            number [dict get $pump $key]
            if {[dict get $pump $key] <= 0} { error "mirrors: $key at $level V is not positive" }
        }
        set suffix [format %.0f [expr {$level * 1000}]]
        dict set figures up_ua_$suffix [expr {[dict get $pump i_up] * 1e6}]
        dict set figures dn_ua_$suffix [expr {[dict get $pump i_dn] * 1e6}]
        dict set figures updn_pct_$suffix [expr {100.0 * ([dict get $pump i_dn] / [dict get $pump i_up] - 1)}]
    }

    set pump [dict get $pumps 0.35]
    set icp [expr {([dict get $pump i_up] + [dict get $pump i_dn]) / 2.0}]
    set full [expr {15 * [dict get $pump i_bleed_source] + 16 * [dict get $pump i_bleed_sink]}]
    dict set figures icp_ua [expr {$icp * 1e6}]
    dict set figures trim_full_scale_ps [expr {$full * $tref / $icp * 1e12}]
    dict set figures trim_step_ps [expr {$full / 31.0 * $tref / $icp * 1e12}]
    return $figures
}

# Figures printed by one seed's run, "name = value" a line. Any other line, a figure printed twice
# or a run without figures is an error.
proc mirrors::parse {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { error "mirrors: unparsed line \"$line\"" }
        number $value
        if {[dict exists $figures $name]} { error "mirrors: $name printed twice" }
        dict set figures $name $value
    }
    if {![dict size $figures]} { error "mirrors: no figures" }
    return $figures
}

# Largest deviation of VALUES from NOMINAL in percent, signed
proc mirrors::worst_deviation {nominal values} {
    number $nominal {*}$values
    if {![llength $values]} { error "mirrors: no values" }
    if {$nominal == 0} { error "mirrors: the nominal value is zero" }
    return [worst [lmap value $values { expr {100.0 * ($value / $nominal - 1)} }]]
}

# Value of largest size, signed
proc mirrors::worst {values} {
    number {*}$values
    if {![llength $values]} { error "mirrors: no values" }
    set found [lindex $values 0]
    foreach value $values { if {abs($value) > abs($found)} { set found $value } }
    return $found
}

proc mirrors::number {args} {
    foreach value $args {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} { error "mirrors: \"$value\" is not a number" }
    }
}

# One seed's run: the figures of the seed in SEED, in FOLDER
proc mirrors::child {folder} {
    variable levels
    sim::folder mirrors_mm
    set sim::folder $folder
    file mkdir $folder
    set bias [behav::bias_settling 140]
    set pumps [dict create]
    foreach level $levels { dict set pumps $level [behav::pump_currents $level [dict get $bias ibias]] }
    if {[catch {seed_figures $bias $pumps} figures]} { sim::fail $figures }
    dict for {name value} $figures { puts [format "%s = %.4f" $name $value] }
}

# The tests source this file for the procs above
if {![info exists ::argv0] || [file tail $::argv0] ne [file tail [info script]]} return

if {[lindex $argv 0] eq "child"} {
    mirrors::child [lindex $argv 1]
    exit 0
}

set folder [sim::folder mirrors_mm]
set seeds [concat nominal $mismatch::names]

# Every seed in its own folder and process, three at a time
set script [file normalize [info script]]
set queue $seeds
set running [dict create]
set outputs [dict create]
set failures [dict create]
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < 3} {
        set seed [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set value [expr {$seed eq "nominal" ? "" : $seed}]
        set channel [open [list | env SEED=$value [info nameofexecutable] $script child [file join $folder $seed] 2>@1] r]
        dict set running $seed $channel
        dict set outputs $seed ""
    }
    after 200
    dict for {seed channel} $running {
        fconfigure $channel -blocking 0
        dict append outputs $seed [read $channel]
        if {[eof $channel]} {
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message]} { dict set failures $seed $message }
            dict unset running $seed
        }
    }
}

# Figures of each seed; a seed whose run failed is a failed figure
set figures [dict create]
dict for {seed text} $outputs {
    set reason ""
    if {[regexp -line {^bench failed: (.*)$} $text -> found]} { set reason $found }
    if {$reason eq "" && [dict exists $failures $seed]} { set reason [dict get $failures $seed] }
    if {$reason eq "" && [catch {mirrors::parse $text} found]} { set reason $found }
    if {$reason ne ""} {
        puts "seed $seed failed: $reason"
        dict set failures $seed $reason
        continue
    }
    dict set figures $seed $found
    dict for {name value} $found { puts "${seed}_$name = $value" }
}

# Spread over the seeds: the largest signed deviation from the nominal run, and the worst figure
set good [lsearch -all -inline -not -exact [dict keys $figures] nominal]
if {[dict exists $figures nominal] && [llength $good]} {
    foreach {name figure} {ibias_spread_pct ibias_ua iramp_spread_pct iramp_ua icp_spread_pct icp_ua
            trim_step_spread_pct trim_step_ps trim_full_scale_spread_pct trim_full_scale_ps} {
        set values [lmap seed $good { dict get $figures $seed $figure }]
        sim::figure $name [format %+.2f [mirrors::worst_deviation [dict get $figures nominal $figure] $values]]
    }
    set ratios {}
    foreach seed $good { foreach level $mirrors::levels { lappend ratios [dict get $figures $seed updn_pct_[format %.0f [expr {$level * 1000}]]] } }
    sim::figure updn_worst_pct [format %+.2f [mirrors::worst $ratios]]
    sim::figure ota_offset_worst_mv [format %+.2f [mirrors::worst [lmap seed $good { dict get $figures $seed ota_offset_mv }]]]
    sim::figure bias_moves_worst_pct [format %+.3f [mirrors::worst [concat \
        [lmap seed $good { dict get $figures $seed ibias_moves_pct }] [lmap seed $good { dict get $figures $seed iramp_moves_pct }]]]]
    sim::figure tau_bias_worst_ns [format %.1f [tcl::mathfunc::max {*}[lmap seed $good { dict get $figures $seed tau_bias_ns }]]]
}
sim::figure seeds_failed [llength [lsearch -all -inline -not -exact [dict keys $failures] nominal]]
sim::figure cpu_s [sim::cpu_s]
if {[dict size $failures]} { sim::fail "[dict size $failures] of [llength $seeds] runs failed: [dict keys $failures]" }

# Ring over all 32 bands at both ends of the fine range, with its real loads
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] ring.tcl]

namespace eval bands {}

# Figures from the band table. slow and fast are lists of frequencies, band 0 first, at the
# slow and fast ends of vctrl. Band k+1 must be slower than band k.

# Smallest overlap of band k+1 with band k, as a share of the step between their slow ends,
# (f_fast(k+1) - f_slow(k)) / (f_slow(k) - f_slow(k+1)), in percent
proc bands::overlap {slow fast} {
    check_table $slow $fast
    set overlap Inf
    for {set band 0} {$band < [llength $slow] - 1} {incr band} {
        set next [expr {$band + 1}]
        set step [expr {[lindex $slow $band] - [lindex $slow $next]}]
        if {$step <= 0} {
            error [format "bands: band %d (%.4f GHz) is not slower than band %d (%.4f GHz)" \
                $next [lindex $slow $next] $band [lindex $slow $band]]
        }
        set share [expr {100.0 * ([lindex $fast $next] - [lindex $slow $band]) / $step}]
        if {$share < $overlap} { set overlap $share }
    }
    return $overlap
}

# Margin of a band's FREQUENCY in Hz over the logic's keep threshold for N (a count of 4N + 1 in 32
# reference cycles at FREF), in percent
proc bands::keep_margin {frequency n fref} {
    if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
        error "bands::keep_margin: \"$frequency\" is not a frequency"
    }
    return [expr {100.0 * ($frequency / [ring::threshold $n $fref] - 1.0)}]
}

# Tuning gain of each band, ln(f_fast / f_slow) / (vfast - vslow), in 1/V
proc bands::kappas {slow fast vslow vfast} {
    check_table $slow $fast
    if {![string is double -strict $vslow] || ![string is double -strict $vfast] || $vfast <= $vslow} {
        error "bands: the fast end of vctrl ($vfast) must lie above the slow end ($vslow)"
    }
    set kappas {}
    foreach low $slow high $fast {
        if {$high <= $low} { error "bands: a band is not faster at the fast end ($low, $high)" }
        lappend kappas [expr {log($high / $low) / ($vfast - $vslow)}]
    }
    return $kappas
}

# Fine range left after the search's error, per band in use: f_fast / f_slow - 1 - (1.2 step + counts),
# where step = f_slow(k) / f_slow(k+1) - 1 is the error of keeping band k when k+1 was just too slow,
# 1.2 adds 20% of a step and counts is the count error as a fraction. A band is in use when its range
# reaches into low..high GHz. Returns the smallest spare in percent and its band.
proc bands::spare {slow fast counts low high} {
    check_table $slow $fast
    set spare Inf
    set worst -1
    for {set band 0} {$band < [llength $slow] - 1} {incr band} {
        set next [expr {$band + 1}]
        set f_slow [lindex $slow $band]
        set f_fast [lindex $fast $band]
        if {$f_fast < $low || $f_slow > $high} continue
        set step [expr {$f_slow / [lindex $slow $next] - 1}]
        set left [expr {100.0 * ($f_fast / $f_slow - 1 - 1.2 * $step - $counts)}]
        if {$left < $spare} { set spare $left; set worst $band }
    }
    if {$worst < 0} { error "bands: no band reaches into $low to $high GHz" }
    return [list $spare $worst]
}

# Whole span of the bands with the real switches (slow ends of band 0 and the last band, in GHz)
# over the span with the capacitors hard-wired, from the periods of the off and on lines
proc bands::step_ratio {slow off_period on_period} {
    check_table $slow $slow
    foreach value [list $off_period $on_period] {
        if {![string is double -strict $value] || $value != $value || !($value > 0 && $value < Inf)} {
            error "bands: \"$value\" is not a period"
        }
    }
    set real_span [expr {[lindex $slow 0] - [lindex $slow end]}]
    set hard_span [expr {1e-9 / $off_period - 1e-9 / $on_period}]
    if {$hard_span <= 0} { error "bands: the hard-wired line is not slower with every capacitor on" }
    return [expr {$real_span / $hard_span}]
}

proc bands::check_table {slow fast} {
    if {[llength $slow] < 2 || [llength $slow] != [llength $fast]} {
        error "bands: [llength $slow] slow and [llength $fast] fast frequencies"
    }
    foreach value [concat $slow $fast] {
        if {![string is double -strict $value] || $value != $value || $value <= 0 || $value == Inf} {
            error "bands: \"$value\" is not a frequency"
        }
    }
}

# Leaf cells as simulated: signoff's netlist or the schematics
proc cell_text {} {
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set paths [list $::env(SIGNOFF_NETLIST)]
    } else {
        set paths [list [file join $sim::root circuits capbank.sp]]
    }
    set text ""
    foreach path $paths {
        set handle [open $path]
        append text [read $handle] \n
        close $handle
    }
    return $text
}

# Body of one subcircuit from a netlist, continuation lines joined
proc subckt_lines {text name} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim [regsub {\s\$.*} $line ""]]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $trimmed]} { set inside 1; continue }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $trimmed]} { return $lines }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }
    sim::fail "no subcircuit $name in the cells"
}

# Capacitor banks with the switches left out: every capacitor (a device whose gate
# is the bank's node) hard-wired to vss, or left out altogether
proc hardwired_line {} {
    set capacitors {}
    foreach line [subckt_lines [cell_text] capbank] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase n* [lindex $words 0]] && [lindex $words 2] eq "node"} {
            lappend capacitors [lreplace $words 1 4 vss node vss vss]
        }
    }
    if {[llength $capacitors] != 5} { sim::fail "expected 5 band capacitors in capbank, found [llength $capacitors]" }

    set handle [open [file join $sim::root circuits dline.sp]]
    set parent [read $handle]
    close $handle
    set body [subckt_lines $parent dline]
    set lines {}
    foreach state {on off} {
        lappend lines ".subckt bank_$state vdd vss node b0 b1 b2 b3 b4"
        if {$state eq "on"} { foreach device $capacitors { lappend lines [join $device] } }
        lappend lines ".ends bank_$state"
        lappend lines ".subckt line_$state vdd vss in_p in_n out_p out_n vctrl b0 b1 b2 b3 b4"
        foreach line $body { lappend lines [regsub {\s+capbank$} $line " bank_$state"] }
        lappend lines ".ends line_$state"
    }
    return [join $lines \n]
}

# One ring: sel high for the first 50 ps so the line starts differential, then free running
proc deck {band vctrl stop step {line dline} {fallback 0} {supply vdd} {extra {}}} {
    global first_rise periods
    set lines [list "* ring, band $band, vctrl $vctrl" [sim::header] [sim::cells {dlstage capbank injmux sq}]]
    lappend lines [sim::parents dline]
    if {$line ne "dline"} { lappend lines [hardwired_line] }
    # At -40 C about a third of the runs stall their first step (2.1 to 3.5 ps) on a singular
    # internal node of a MOS capacitor or a long control device. KLU at the same step mostly
    # stalled as well (ff, band 20, 3.6 ps), while 2 ps ran and read the period 0.08% longer than
    # 1 ps. A stalled run is repeated at 2 ps at most, then with KLU and 1 ps.
    set options "method=trap rshunt=1e12"
    if {$fallback >= 1} { set step [expr {min($step, 2e-12)}] }
    if {$fallback >= 2} { append options " klu"; set step 1e-12 }
    lappend lines ".options $options" {*}$extra "vsupply vdd 0 {$supply}" "vground vss 0 0" "vctl vctrl 0 $vctrl"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vband$bit b$bit 0 [expr {($band >> $bit) & 1 ? {{vdd}} : 0}]"
    }

    # select and reference drivers
    lappend lines "vsel_src sel_src 0 pwl(0 0 50p 0 68p {vdd})" "rsel sel_src sel_in {200*rpass}"
    lappend lines "vselb_src selb_src 0 pwl(0 {vdd} 50p {vdd} 68p 0)" "rselb selb_src selb_in {200*rpass}"
    lappend lines "vref_src ref_in 0 {vdd}" "vrefb_src refb_in 0 0"
    foreach {out in} {sel sel_in selb selb_in ref ref_in refb refb_in} {
        lappend lines "Ndrive_${out}_up $out $in vdd vdd pmos_lvt l=20n nfin=4"
        lappend lines "Ndrive_${out}_dn $out $in vss vss nmos_lvt l=20n nfin=4"
    }

    # ring, closed through the squaring gates as in the core
    lappend lines "xmux vdd vss fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend lines "xline vdd vss mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 $line"
    lappend lines "xsq vdd vss ring_p ring_n fb_p fb_n sq"

    # input stages of the output buffer (ring_p), the prescaler (ring_n), the PFD and the counter (fb_p)
    lappend lines "Nload_out_up load_out ring_p vdd vdd pmos_lvt l=20n nfin=2" "Nload_out_dn load_out ring_p vss vss nmos_lvt l=20n nfin=2"
    lappend lines "Nload_pre_up load_pre ring_n vdd vdd pmos_lvt l=20n nfin=2" "Nload_pre_dn load_pre ring_n vss vss nmos_lvt l=20n nfin=2"
    lappend lines "Nload_pfd_up load_pfd fb_p vdd vdd pmos_lvt l=20n nfin=2" "Nload_pfd_dn load_pfd fb_p vss vss nmos_lvt l=20n nfin=2"
    lappend lines "Nload_cnt_up load_cnt fb_p vdd vdd pmos_lvt l=20n nfin=2" "Nload_cnt_dn load_cnt fb_p vss vss nmos_lvt l=20n nfin=1"
    lappend lines "Nload_lat vss fb_p vss vdd pmos_lvt l=20n nfin=1"

    # the counter's mux input on mux_p, as injmux copies it on mux_n
    lappend lines "Nload_mux_up load_mux mux_p vdd vdd pmos_lvt l=20n nfin=3" "Nload_mux_dn load_mux mux_p vss vss nmos_lvt l=20n nfin=2"
    foreach net {sel selb ref refb sel_in selb_in mux_p mux_n ring_p ring_n fb_p fb_n load_out load_pre load_pfd load_cnt load_mux} {
        lappend lines "cw_$net $net vss {cwire*cpass}"
    }

    set last [expr {$first_rise + $periods}]
    lappend lines ".tran 1p $stop 0 $step" ".control" "run" "let diff = v(ring_p) - v(ring_n)"
    lappend lines "meas tran start_time when diff=0 rise=$first_rise" "meas tran end_time when diff=0 rise=$last"
    lappend lines "let period = (end_time - start_time) / $periods" "print period" [sim::end_marker] ".endc" ".end"
    return [join $lines \n]
}

# Same checks as sim::run, except that a count the run was too short for asks for a longer run
proc log_state {log} {
    if {![file exists $log]} { return "failed: no log $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp {operating point could not be simulated|Timestep too small} $text]} { return numeric }
    foreach pattern {{simulation\(s\) aborted} {interrupted due to error}} {
        if {[regexp $pattern $text line]} { return "failed: '[string trim $line]' in $log" }
    }
    if {[regexp {measure\s+\S+\s+when\(WHEN\)\s*:\s*out of interval} $text]} { return short }
    set patterns {{(?n)^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)} {(?n)^\s*error:} {simulation\(s\) aborted}
        {interrupted due to error} {Timestep too small} {no such command} {Unable to open input file}
        {(?n)^Undefined parameter} {(?n)^Too (few|many) parameters for subcircuit} {(?n)failed!}}
    foreach pattern $patterns {
        if {[regexp $pattern $text line]} { return "failed: '[string trim $line]' in $log" }
    }
    if {[string first sim_end_marker $text] < 0} { return "failed: no end marker in $log" }
    if {![regexp -line {^period\s*=\s*(\S+)} $text -> period] || ![string is double -strict $period] || !($period > 0 && $period < Inf)} {
        return "failed: no period in $log"
    }
    return [list period $period]
}

# Runs NAME -> {band vctrl stop step line ?fallback? ?supply? ?extra?}, at most $parallel ngspice jobs at once; returns NAME -> period
proc run_all {jobs} {
    global folder parallel retries
    set queue [dict keys $jobs]
    set tries [dict create]
    set results [dict create]
    set ::running 0
    set ::finished {}
    set here [pwd]
    cd $folder
    while {[llength $queue] || $::running} {
        while {[llength $queue] && $::running < $parallel} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [dict get $jobs $name] band vctrl stop step line fallback supply extra
            if {$fallback eq ""} { set fallback 0 }
            if {$supply eq ""} { set supply vdd }
            set path [file join $folder $name.sp]
            sim::write_deck $path [deck $band $vctrl $stop $step $line $fallback $supply $extra]
            file delete [file join $folder $name.log]
            set channel [open "|ngspice -b -o [file join $folder $name.log] $path < /dev/null 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list job_output $channel $name]
            incr ::running
        }
        if {![llength $::finished]} { vwait ::finished }
        set done $::finished
        set ::finished {}
        foreach entry $done {
            lassign $entry name status
            set state [log_state [file join $folder $name.log]]
            if {$state eq "numeric"} {
                set job [dict get $jobs $name]
                set fallback [expr {[llength $job] > 5 && [lindex $job 5] ne "" ? [lindex $job 5] + 1 : 1}]
                if {$fallback > 2} { sim::fail "$name: the run fails numerically with every fallback" }
                set job [lrange [concat $job {{} {} {}}] 0 7]
                dict set jobs $name [lreplace $job 5 5 $fallback]
                lappend queue $name
                continue
            }
            if {$state eq "short"} {
                dict incr tries $name
                if {[dict get $tries $name] > $retries} { sim::fail "$name: the ring did not make its count of periods" }
                set job [dict get $jobs $name]
                dict set jobs $name [lreplace $job 2 2 [expr {2 * [lindex $job 2]}]]
                lappend queue $name
            } elseif {$status ne ""} {
                sim::fail "ngspice $name exited with an error: $status"
            } elseif {[lindex $state 0] eq "period"} {
                dict set results $name [lindex $state 1]
            } else {
                sim::fail "ngspice $state"
            }
        }
    }
    cd $here
    return $results
}

proc job_output {channel name} {
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message]} { set status [string range $message 0 300] }
    incr ::running -1
    lappend ::finished [list $name $status]
}

# Run length for a period guess: the first crossing, the counted periods and a spare
proc stop_for {period} {
    global first_rise periods
    return [format %.4g [expr {60e-12 + ($first_rise + $periods + 0.6) * $period}]]
}

# Largest time step: 80 a period, within 1.5 to 4 ps. Against a 0.5 ps step this reads
# the period about 0.2% long, nearly the same in neighbouring bands.
proc step_for {period} {
    return [format %.3g [expr {min(4e-12, max(1.5e-12, $period / 80))}]]
}

# The tests and the drift bench source this file for the procs above
if {![info exists ::argv0] || [file tail $::argv0] ne [file tail [info script]]} return

set folder [sim::folder bands]
set vdd [sim::param vdd]
set corner [sim::corner]

# Fine range ends (slow, fast) in volts of vctrl, per corner
set spans {tt {0.25 0.45} ss {0.25 0.45} ff {0.25 0.45}}
if {[dict exists $spans $corner]} {
    lassign [dict get $spans $corner] vslow vfast
} else {
    lassign [dict get $spans tt] vslow vfast
}
if {[info exists env(BANDS_VCTRL)] && $env(BANDS_VCTRL) ne ""} { lassign $env(BANDS_VCTRL) vslow vfast }

set bands 32
set periods 3
# One ngspice at a time: sign-off gives each bench one core and runs the corners side by side
set parallel 1
if {[info exists env(BANDS_PARALLEL)] && [string is integer -strict $env(BANDS_PARALLEL)]} { set parallel $env(BANDS_PARALLEL) }

# The ring starts one period in, so the count begins at the second rising crossing.
# A run too short for its count is repeated at twice the length, at most three times.
set first_rise 2
set retries 3

# Lowest and highest bands first, at generous lengths, then the rest from a linear guess in the code
set top [expr {$bands - 1}]
set jobs [dict create]
foreach band [list 0 $top] guess {200e-12 500e-12} step {1.5e-12 4e-12} {
    foreach end {slow fast} vctrl [list $vslow $vfast] {
        dict set jobs ring_${end}_$band [list $band $vctrl [stop_for $guess] $step dline]
    }
}
dict set jobs hard_off [list 0 $vslow [stop_for 200e-12] 1.5e-12 line_off]

# Band 0 at vpreset, where the search judges it: N = 18 needs it fastest
set vpreset [ring::vpreset]
dict set jobs keep_0 [list 0 $vpreset [stop_for 200e-12] 1.5e-12 dline]
dict set jobs hard_on [list $top $vslow [stop_for 500e-12] 4e-12 line_on]
set period [run_all $jobs]

set jobs [dict create]
foreach end {slow fast} vctrl [list $vslow $vfast] {
    set low [dict get $period ring_${end}_0]
    set high [dict get $period ring_${end}_$top]
    for {set band 1} {$band < $top} {incr band} {
        set guess [expr {1.1 * ($low + ($high - $low) * $band / double($top))}]
        dict set jobs ring_${end}_$band [list $band $vctrl [stop_for $guess] [step_for $guess] dline]
    }
}
set period [dict merge $period [run_all $jobs]]

# Frequencies in GHz and the band table
set table [open [file join $folder bands.csv] w]
puts $table "band,f_slow_ghz,f_fast_ghz"
for {set band 0} {$band < $bands} {incr band} {
    set slow($band) [expr {1e-9 / [dict get $period ring_slow_$band]}]
    set fast($band) [expr {1e-9 / [dict get $period ring_fast_$band]}]
    puts $table [format "%d,%.5f,%.5f" $band $slow($band) $fast($band)]
}
close $table

# Figures
set slow_list {}
set fast_list {}
for {set band 0} {$band < $bands} {incr band} {
    lappend slow_list $slow($band)
    lappend fast_list $fast($band)
}
if {[catch {bands::overlap $slow_list $fast_list} overlap]} { sim::fail $overlap }
if {[catch {bands::kappas $slow_list $fast_list $vslow $vfast} kappas]} { sim::fail $kappas }
# Fine range left for twice the drift after lock, over the bands that reach into 3.5 to 4.6 GHz,
# with the count error of the search at N = 14 (two counts of 1/56 over 32 reference cycles)
set counts [expr {2.0 / 56}]
if {[catch {bands::spare $slow_list $fast_list $counts 3.5 4.6} spare]} { sim::fail $spare }

# Whole span with the real switches over the span with the capacitors hard-wired, slow end of the fine range
if {[catch {bands::step_ratio $slow_list [dict get $period hard_off] [dict get $period hard_on]} ratio]} { sim::fail $ratio }

sim::figure fmin_ghz [format %.4f $slow($top)]
sim::figure fmax_ghz [format %.4f $fast(0)]
sim::figure overlap_pct [format %.2f $overlap]
sim::figure step_ratio [format %.4f $ratio]
sim::figure kappa_min [format %.4f [tcl::mathfunc::min {*}$kappas]]
sim::figure kappa_max [format %.4f [tcl::mathfunc::max {*}$kappas]]
sim::figure spare_pct [format %+.2f [lindex $spare 0]]
sim::figure spare_band [lindex $spare 1]
if {[catch {bands::keep_margin [expr {1.0 / [dict get $period keep_0]}] 18 250e6} keep]} { sim::fail $keep }
sim::figure vpreset_v [format %.4f $vpreset]
sim::figure keep_margin_n18_pct [format %+.2f $keep]
sim::figure cpu_s [sim::cpu_s]

# Select counter from its squaring gate up past the fastest frequency at which injection can start
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]

namespace eval selcnt {
    # Start-up cycles before inj_en, and the ring-like edge fed to the squaring gate
    variable startup_cycles 4
    variable edge 30e-12
}

# Run length in clock cycles: the start-up cycles, PERIODS checked reference periods and ten to spare.
# The first sel after inj_en can come again on the next few edges (see selcnt::check), which
# started the count six cycles late at 5.5 GHz, and the last release needs one more.
proc selcnt::cycles {n periods} {
    variable startup_cycles
    return [expr {$startup_cycles + $periods * $n + 10}]
}

# Sweep in GHz: the lowest output frequency (N = 14 locked), the specification's 4.6 and the top
proc selcnt::points {top_ghz} {
    if {![string is double -strict $top_ghz] || !($top_ghz > 4.6 && $top_ghz < Inf)} {
        error "selcnt::points: top \"$top_ghz\" is not a frequency above 4.6 GHz"
    }
    return [list 3.5 4.6 $top_ghz]
}

# Top of the sweep in GHz: 5% above the need or 4.6 GHz, whichever is higher, rounded up to 0.1 GHz
proc selcnt::top {need_ghz} {
    if {![string is double -strict $need_ghz] || !($need_ghz > 0 && $need_ghz < Inf)} {
        error "selcnt::top: \"$need_ghz\" is not a frequency"
    }
    return [expr {ceil(max(4.6, $need_ghz) * 1.05 * 10.0) / 10.0}]
}

# Highest frequency of the sweep at which RUN GHZ and every lower point return no faults, 0 when
# the first fails. The sweep stops at the first point with faults.
proc selcnt::sweep {frequencies run} {
    set fmax 0
    foreach ghz $frequencies {
        if {[llength [{*}$run $ghz]]} break
        set fmax $ghz
    }
    return $fmax
}

# Mean supply power of the counter runs from the average currents of their vcnt sources
proc selcnt::power {currents vdd} {
    if {[llength $currents] == 0} { error "selcnt::power: no currents" }
    measure::require_numbers power currents [concat $currents $vdd]
    set powers [lmap current $currents { expr {abs($current) * $vdd} }]
    return [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]
}

# Latest release of sel after the injected edge
proc selcnt::release {delays} {
    if {[llength $delays] == 0} { error "selcnt::release: no release delays" }
    measure::require_numbers release delays $delays
    return [tcl::mathfunc::max {*}$delays]
}

# One counter and its mux at one frequency. The clock comes from the squaring gate, which is fed
# a ring-like edge through 200 ohm, and the mux closes the clock onto itself as its reference, so
# every injected edge is the would-be edge.
proc selcnt::deck {ghz n periods} {
    variable startup_cycles
    variable edge
    set period [expr {1e-9 / $ghz}]
    set start 50e-12
    set high [expr {$period / 2 - $edge}]
    set inject [expr {$start + ($startup_cycles - 0.3) * $period}]
    set stop [expr {$start + [cycles $n $periods] * $period}]
    set lines [list "* select counter, N = $n at $ghz GHz" [sim::header] [sim::cells {selcnt injmux sq}]]
    # rshunt: the dynamic nodes float at DC, and at ff -40 C the operating point fails without it
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "vcnt vcnt 0 {vdd}" "vhi hi 0 {vdd}" "vlo lo 0 0"

    # fb_p is ring_p inverted, so ring_p falls where the clock rises
    lappend lines "vring_p src_p 0 pulse({vdd} 0 $start $edge $edge $high $period)"
    lappend lines "vring_n src_n 0 pulse(0 {vdd} $start $edge $edge $high $period)"
    lappend lines "rring_p src_p ring_p {200*rpass}" "rring_n src_n ring_n {200*rpass}"
    lappend lines "xsq vdd 0 ring_p ring_n fb_p fb_n sq"
    lappend lines "vrst rstb 0 pwl(0 0 [expr {$start + 1.5 * $period}] 0 [expr {$start + 1.5 * $period + 20e-12}] {vdd})"
    lappend lines "vinj inj_en 0 pwl(0 0 $inject 0 [expr {$inject + 20e-12}] {vdd})"

    set bits [lmap bit {0 1 2 3 4} { expr {($n >> $bit) & 1 ? "hi" : "lo"} }]
    lappend lines "xcnt vcnt 0 fb_p mux_p inj_en $bits rstb sel selb gate lo selcnt"
    lappend lines "xmux vdd 0 fb_p fb_n fb_p fb_n sel selb mux_p mux_n injmux"

    # delay line input, PFD fb and gate inputs as next stages
    foreach side {p n} {
        lappend lines "Nline_${side}_up line_$side mux_$side vdd vdd pmos_lvt l=40n nfin=6"
        lappend lines "Nline_${side}_dn line_$side mux_$side 0 0 nmos_lvt l=40n nfin=6"
    }
    lappend lines "Nfb_up pfd_fb fb_p vdd vdd pmos_lvt l=20n nfin=2" "Nfb_dn pfd_fb fb_p 0 0 nmos_lvt l=20n nfin=2"
    lappend lines "Ngate_up pfd_gate gate vdd vdd pmos_lvt l=20n nfin=2" "Ngate_dn pfd_gate gate 0 0 nmos_lvt l=20n nfin=2"
    foreach net {ring_p ring_n fb_p fb_n mux_p mux_n line_p line_n pfd_fb pfd_gate gate sel selb} {
        lappend lines "cw_$net $net 0 {cwire*cpass}"
    }

    set window [expr {$start + $startup_cycles * $period}]
    # 2 ps gave the same faults as 1 ps from 3.5 to 5.5 GHz at tt, with releases within 1 ps, in half the time
    lappend lines ".save v(fb_p) v(mux_p) v(sel) v(selb) i(vcnt)" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 2p $stop 0 2p"
    lappend lines "meas tran icnt avg i(vcnt) from=$window to=$stop"
    lappend lines "wrdata edges.txt v(fb_p) v(mux_p) v(sel) v(selb)" [sim::end_marker] ".endc" ".end"
    return [list [join $lines \n] $period $inject]
}

# First edge in a sorted list after t, or "" if none
proc selcnt::after_time {edges t} {
    foreach edge $edges { if {$edge > $t} { return $edge } }
    return ""
}

proc selcnt::last_before {edges t} {
    set found ""
    foreach edge $edges { if {$edge < $t} { set found $edge } else break }
    return $found
}

proc selcnt::count_between {edges t0 t1} {
    set total 0
    foreach edge $edges { if {$edge > $t0 && $edge <= $t1} { incr total } }
    return $total
}

# Checks of one counter from its table (time, v(fb_p), v(mux_p), v(sel), v(selb)): the first sel
# after inj_en, N clock cycles between sels over at least PERIODS reference periods, sel and selb
# overlapping, the release after the injected edge, and no runt on mux_p. Returns the faults and
# the release delays.
proc selcnt::check {table n periods period inject vdd} {
    foreach name {time v(fb_p) v(mux_p) v(sel) v(selb)} {
        if {![dict exists $table $name]} { error "selcnt::check: the table has no column $name" }
    }
    set time [dict get $table time]
    set half [expr {$vdd / 2}]
    set fb_falls [measure::crossings $time [dict get $table v(fb_p)] $half fall]
    set fb_rises [measure::crossings $time [dict get $table v(fb_p)] $half rise]
    set mux [dict get $table v(mux_p)]
    set mux_rises [measure::crossings $time $mux $half rise]
    set mux_falls [measure::crossings $time $mux $half fall]
    set sel_rises [measure::crossings $time [dict get $table v(sel)] $half rise]
    set sel_falls [measure::crossings $time [dict get $table v(sel)] $half fall]
    set selb_rises [measure::crossings $time [dict get $table v(selb)] $half rise]
    set selb_falls [measure::crossings $time [dict get $table v(selb)] $half fall]
    set faults {}
    set releases {}

    set rises [lmap edge $sel_rises { if {$edge < $inject} continue; set edge }]
    if {[llength $rises] < $periods + 1} {
        return [list [list "N $n: [llength $rises] sel pulses, [expr {$periods + 1}] wanted"] {}]
    }

    # inj_en passes a latch open in the clock high phase, so sel comes on the first or second falling edge
    set first [lindex $rises 0]
    if {[count_between $fb_falls $inject $first] ni {1 2}} {
        lappend faults "N $n: first sel not within two falling edges after inj_en"
    }
    set would_be [after_time $fb_rises [last_before $fb_falls $first]]
    set selb_fall [after_time $selb_falls $first]
    if {$would_be eq "" || $selb_fall eq "" || $selb_fall > $would_be} {
        lappend faults "N $n: first selb falls after the would-be edge"
    }

    # The bench injects on the very next edge, where the real ring waits for ref, so the counter
    # has no time to clear after the first sel, and sel came again on the next few edges (four
    # more at 5.5 GHz at tt). The count starts from the last of them, and their releases are
    # left out.
    set start $first
    foreach rise [lrange $rises 1 end] {
        if {$rise - $start > $n * $period / 2} break
        set start $rise
    }
    set rises [lmap edge $rises { if {$edge < $start + ($n - 0.5) * $period} continue; set edge }]
    if {[llength $rises] == 0} {
        return [list [concat $faults [list "N $n: sel never settles to one pulse a reference period"]] {}]
    }
    set previous $start
    foreach rise $rises {
        set fall [last_before $fb_falls $rise]
        set would_be [after_time $fb_rises $fall]
        set selb_fall [after_time $selb_falls $fall]
        set injected [after_time $mux_rises $rise]
        set selb_rise [after_time $selb_rises $rise]
        set sel_fall [after_time $sel_falls $rise]
        if {$fall eq "" || $would_be eq "" || $injected eq "" || $selb_rise eq "" || $sel_fall eq ""} {
            # a pulse cut by the end of the run
            break
        }
        set at [format %.1f [expr {$rise * 1e12}]]
        if {$selb_fall eq "" || $selb_fall < $rise || $selb_fall > $would_be} {
            lappend faults "N $n: selb at $at ps does not fall between sel rising and the would-be edge"
        }
        if {!($injected < $selb_rise && $selb_rise < $sel_fall)} {
            lappend faults "N $n: release at $at ps not after the injected edge with selb first"
        }
        if {$sel_fall > $injected + $period / 2} {
            lappend faults "N $n: sel at $at ps held over half a period past the injected edge"
        }
        lappend releases [expr {$sel_fall - $injected}]
        set edges [count_between $fb_falls $previous $rise]
        if {$edges != $n} { lappend faults "N $n: $edges clock cycles before sel at $at ps" }
        set previous $rise
    }
    if {[llength $releases] < $periods} {
        lappend faults "N $n: only [llength $releases] complete sel pulses, $periods wanted"
    }

    # runts on mux_p after injection starts
    set edges [lsort -real [concat $mux_rises $mux_falls]]
    set edges [lmap edge $edges { if {$edge < $inject} continue; set edge }]
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        if {$t1 - $t0 < 0.35 * $period} {
            lappend faults "N $n: mux_p pulse of [format %.1f [expr {($t1 - $t0) * 1e12}]] ps at [format %.1f [expr {$t0 * 1e12}]] ps"
            break
        }
    }
    return [list $faults $releases]
}

# Device count of the cell as simulated
proc selcnt::devices {path} {
    if {![file isfile $path]} { error "selcnt::devices: no such file: $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set devices 0
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+selcnt\s} $line]} { set inside 1; continue }
        if {$inside && [regexp {^\.ends} $line]} { break }
        if {$inside && [string index $line 0] eq "n"} { incr devices }
    }
    if {$devices == 0} { error "selcnt::devices: no selcnt devices in $path" }
    return $devices
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder selcnt]
set vdd [sim::param vdd]
if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
    set netlist $env(SIGNOFF_NETLIST)
} else {
    set netlist [file join $sim::root circuits selcnt.sp]
}
if {[catch {selcnt::devices $netlist} devices]} { sim::fail $devices }

# Frequency to reach: injection starts after the search with vctrl still at vpreset, so at the
# band the search keeps. N = 18 keeps the fastest band.
set vpreset [ring::vpreset]
lassign [ring::walk [list ring::probe $vpreset 18] 18 250e6] kept visited
set fneed [dict get $visited $kept]

# The sweep ends 5% above the need, since the stated drift after lock (2% of supply) moves the
# ring by about 2%. The top of the sweep caps fmax_ghz. N = 15 to 17 take other decode terms
# and join at 4.6 GHz. Each run checks one reference period, since the counter starts every
# period from the same cleared state.
set need_ghz [expr {$fneed / 1e9}]
set frequencies [selcnt::points [selcnt::top $need_ghz]]
set power_point 4.6
set checked_periods 1

set currents {}
set release {}
proc run_point {ghz} {
    global power_point checked_periods folder vdd currents release
    set counts {14 18}
    if {$ghz == $power_point} { lappend counts 15 16 17 }
    set faults {}
    foreach n $counts {
        lassign [selcnt::deck $ghz $n $checked_periods] text period inject
        set log [sim::run selcnt_${ghz}_$n $text]
        set table [measure::read_table [file join $folder edges.txt]]
        lassign [selcnt::check $table $n $checked_periods $period $inject $vdd] found delays
        lappend faults {*}$found
        if {$ghz == $power_point} {
            if {$n in {14 18}} { lappend currents [sim::meas $log icnt] }
            lappend release {*}$delays
        }
    }
    if {[llength $faults]} { puts stderr "selcnt at $ghz GHz: [join [lrange $faults 0 4] {; }]" }
    return $faults
}
set fmax [selcnt::sweep $frequencies ::run_point]

puts stderr "selcnt sweep in GHz: $frequencies"
sim::figure vpreset_v [format %.4f $vpreset]
sim::figure kept_band $kept
sim::figure fneed_ghz [format %.4f $need_ghz]
sim::figure fmax_ghz $fmax
sim::figure devices $devices
if {[llength $currents]} { sim::figure power_uw [format %.2f [expr {[selcnt::power $currents $vdd] * 1e6}]] }
if {[llength $release]} { sim::figure release_ps [format %.1f [expr {[selcnt::release $release] * 1e12}]] }
sim::figure cpu_s [sim::cpu_s]

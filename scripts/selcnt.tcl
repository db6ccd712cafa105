# Select counter swept in clock frequency, N = 14, 16 and 18 side by side
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

set folder [sim::folder selcnt]
set vdd [sim::param vdd]
set counts {14 16 18}
set frequencies {2.5 4.0 4.6 5.5 6.5 7.0 7.5}
# N = 15 and 17 take other decode terms, so they join at one point
set all_counts {14 15 16 17 18}
if {[info exists env(SELCNT_GHZ)] && $env(SELCNT_GHZ) ne ""} { set frequencies $env(SELCNT_GHZ) }
set power_point 4.0
set release_point 4.6

# The loop starts injection at its own output frequency, so the first sel
# after inj_en is checked only up to the top of the output range
set start_limit 4.6

# Run length by count: start-up cycles, the first reference period, then six more of the largest N
set periods 6
set lead_cycles 4
set cycles [expr {$lead_cycles + ($periods + 2) * [tcl::mathfunc::max {*}$counts] + 3}]

# Device count of the cell as simulated
proc cell_devices {} {
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        set path [file join $sim::root circuits selcnt.sp]
    }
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
    if {$devices == 0} { sim::fail "no selcnt devices found in $path" }
    return $devices
}

# One deck: a clean differential clock through 200 ohm, the real injmux closing
# ref onto the clock itself, so every injected edge is the would-be edge
proc deck {ghz counts} {
    global cycles vdd lead_cycles
    set period [expr {1e-9 / $ghz}]
    set edge 18e-12
    set start 50e-12
    set high [expr {$period / 2 - $edge}]
    set inject [expr {$start + ($lead_cycles - 0.3) * $period}]
    set stop [expr {$start + $cycles * $period}]
    set lines [list "* select counter at $ghz GHz" [sim::header] [sim::cells {selcnt injmux}]]
    # rshunt: the dynamic nodes float at DC, and at ff -40 C the operating point fails without it
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "vcnt vcnt 0 {vdd}" "vhi hi 0 {vdd}" "vlo lo 0 0"
    lappend lines "vclk_p src_p 0 pulse(0 {vdd} $start $edge $edge $high $period)"
    lappend lines "vclk_n src_n 0 pulse({vdd} 0 $start $edge $edge $high $period)"
    lappend lines "rclk_p src_p fb_p {200*rpass}" "rclk_n src_n fb_n {200*rpass}"
    lappend lines "vrst rstb 0 pwl(0 0 [expr {$start + 1.5 * $period}] 0 [expr {$start + 1.5 * $period + 20e-12}] {vdd})"
    lappend lines "vinj inj_en 0 pwl(0 0 $inject 0 [expr {$inject + 20e-12}] {vdd})"
    lappend lines "cw_fb_p fb_p 0 {cwire*cpass}" "cw_fb_n fb_n 0 {cwire*cpass}"
    set saves {v(fb_p)}
    foreach n $counts {
        set bits [lmap bit {0 1 2 3 4} { expr {($n >> $bit) & 1 ? "hi" : "lo"} }]
        lappend lines "xcnt$n vcnt 0 fb_p mux_p$n inj_en $bits rstb sel$n selb$n gate$n selcnt"
        lappend lines "xmux$n vdd 0 fb_p fb_n fb_p fb_n sel$n selb$n mux_p$n mux_n$n injmux"
        # delay line input and PFD gate input as next stages
        foreach side {p n} {
            lappend lines "Nline_${side}_up$n line_$side$n mux_$side$n vdd vdd pmos_lvt l=40n nfin=6"
            lappend lines "Nline_${side}_dn$n line_$side$n mux_$side$n 0 0 nmos_lvt l=40n nfin=6"
            lappend lines "cw_line_$side$n line_$side$n 0 {cwire*cpass}" "cw_mux_$side$n mux_$side$n 0 {cwire*cpass}"
        }
        lappend lines "Npfd_up$n pfd$n gate$n vdd vdd pmos_lvt l=20n nfin=2" "Npfd_dn$n pfd$n gate$n 0 0 nmos_lvt l=20n nfin=2"
        lappend lines "cw_pfd$n pfd$n 0 {cwire*cpass}" "cw_gate$n gate$n 0 {cwire*cpass}"
        lappend lines "cw_sel$n sel$n 0 {cwire*cpass}" "cw_selb$n selb$n 0 {cwire*cpass}"
        lappend saves v(mux_p$n) v(sel$n) v(selb$n)
    }
    set window [expr {$start + $lead_cycles * $period}]
    lappend lines ".save [join $saves] i(vcnt)" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 1p $stop 0 1p"
    lappend lines "meas tran icnt avg i(vcnt) from=$window to=$stop"
    lappend lines "wrdata edges.txt [join $saves]" [sim::end_marker] ".endc" ".end"
    return [list [join $lines \n] $period $inject]
}

# First edge in a sorted list after t, or "" if none
proc after_time {edges t} {
    foreach edge $edges { if {$edge > $t} { return $edge } }
    return ""
}

proc last_before {edges t} {
    set found ""
    foreach edge $edges { if {$edge < $t} { set found $edge } else break }
    return $found
}

proc count_between {edges t0 t1} {
    set total 0
    foreach edge $edges { if {$edge > $t0 && $edge <= $t1} { incr total } }
    return $total
}

# Checks of one N at one frequency; returns a list of faults and the release delays
proc check_count {table n period inject ghz} {
    global vdd periods start_limit
    set time [dict get $table time]
    set half [expr {$vdd / 2}]
    set fb_falls [measure::crossings $time [dict get $table v(fb_p)] $half fall]
    set fb_rises [measure::crossings $time [dict get $table v(fb_p)] $half rise]
    set mux [dict get $table v(mux_p$n)]
    set mux_rises [measure::crossings $time $mux $half rise]
    set mux_falls [measure::crossings $time $mux $half fall]
    set sel_rises [measure::crossings $time [dict get $table v(sel$n)] $half rise]
    set sel_falls [measure::crossings $time [dict get $table v(sel$n)] $half fall]
    set selb_rises [measure::crossings $time [dict get $table v(selb$n)] $half rise]
    set selb_falls [measure::crossings $time [dict get $table v(selb$n)] $half fall]
    set faults {}
    set releases {}

    set rises [lmap edge $sel_rises { if {$edge < $inject} continue; set edge }]
    if {[llength $rises] < $periods + 1} {
        return [list [list "N $n: [llength $rises] sel pulses, [expr {$periods + 1}] wanted"] {}]
    }
    # inj_en passes a latch open in the clock high phase, so sel comes on the first or second falling edge
    set first [lindex $rises 0]
    if {$ghz <= $start_limit} {
        if {[count_between $fb_falls $inject $first] ni {1 2}} {
            lappend faults "N $n: first sel not within two falling edges after inj_en"
        }
        set would_be [after_time $fb_rises [last_before $fb_falls $first]]
        set selb_fall [after_time $selb_falls $first]
        if {$would_be eq "" || $selb_fall eq "" || $selb_fall > $would_be} {
            lappend faults "N $n: first selb falls after the would-be edge"
        }
    }

    # The stand-in injects on the very next edge, where the real ring waits
    # for ref, so the counter has no time to clear after the first sel. The
    # first reference period is left out of the count checks.
    set rises [lmap edge $rises { if {$edge < $first + ($n - 0.5) * $period} continue; set edge }]
    set previous ""
    foreach rise $rises {
        set fall [last_before $fb_falls $rise]
        set would_be [after_time $fb_rises $fall]
        set selb_fall [after_time $selb_falls $fall]
        set injected [after_time $mux_rises $rise]
        set selb_rise [after_time $selb_rises $rise]
        set sel_fall [after_time $sel_falls $rise]
        if {$would_be eq "" || $injected eq "" || $selb_rise eq "" || $sel_fall eq ""} {
            # a pulse cut by the end of the run
            break
        }
        set at [format %.1f [expr {$rise * 1e12}]]
        if {$selb_fall < $rise || $selb_fall > $would_be} {
            lappend faults "N $n: selb at $at ps does not fall between sel rising and the would-be edge"
        }
        if {!($injected < $selb_rise && $selb_rise < $sel_fall)} {
            lappend faults "N $n: release at $at ps not after the injected edge with selb first"
        }
        if {$sel_fall > $injected + $period / 2} {
            lappend faults "N $n: sel at $at ps held over half a period past the injected edge"
        }
        lappend releases [expr {$sel_fall - $injected}]
        if {$previous ne ""} {
            set edges [count_between $fb_falls $previous $rise]
            if {$edges != $n} { lappend faults "N $n: $edges clock cycles before sel at $at ps" }
        }
        set previous $rise
    }
    if {[llength $releases] < $periods} {
        lappend faults "N $n: only [llength $releases] complete sel pulses"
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

set devices [cell_devices]
set fmax 0
set power ""
set release ""
foreach ghz $frequencies {
    set run_counts [expr {$ghz == $release_point ? $all_counts : $counts}]
    lassign [deck $ghz $run_counts] text period inject
    set log [sim::run selcnt_$ghz $text]
    set table [measure::read_table [file join $folder edges.txt]]
    set faults {}
    set delays {}
    foreach n $run_counts {
        lassign [check_count $table $n $period $inject $ghz] found releases
        lappend faults {*}$found
        lappend delays {*}$releases
    }
    if {$ghz == $power_point} {
        set power [expr {abs([sim::meas $log icnt]) * $vdd / [llength $run_counts]}]
    }
    if {$ghz == $release_point && [llength $delays]} {
        set release [tcl::mathfunc::max {*}$delays]
    }
    if {[llength $faults]} {
        puts stderr "selcnt at $ghz GHz: [join [lrange $faults 0 4] {; }]"
        break
    }
    set fmax $ghz
}

sim::figure fmax_ghz $fmax
sim::figure devices $devices
if {$power ne ""} { sim::figure power_uw [format %.2f [expr {$power * 1e6}]] }
if {$release ne ""} { sim::figure release_ps [format %.1f [expr {$release * 1e12}]] }
sim::figure cpu_s [sim::cpu_s]

# Free-running ring with its real loads, and the band search that the logic will make
# Needs sim.tcl sourced first.

if {![namespace exists ::measure]} { source [file join [file dirname [info script]] measure.tcl] }

namespace eval ring {
    variable trials 0
    variable cells {injmux dlstage capbank sq selcnt pfd outbuf presc}
    variable release 120e-12

    # Largest time step a hundredth of the slowest period a run allows for, within 1.5 to 3 ps. At
    # tt, band 16, 3 ps read the ring 0.1% slower than 2 ps at 0.25, 0.35 and 0.45 V alike, so kappa
    # moved by 0.1%, for two thirds of the CPU.
    variable step_share 0.01
    variable step_range {1.5e-12 3e-12}
    variable known [dict create]
}

proc ring::levels {prefix value count supply} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {($value >> $bit) & 1 ? "{$supply}" : 0}]"
    }
    return [join $lines \n]
}

# Deck of the ring at one band and a forced vctrl. It carries every block that loads the
# ring in the core: the mux, the squaring gates, the counter (injection off), the PFD
# (disabled), the output buffer and the prescaler. Reset holds the line differential for
# 100 ps, and the run writes v(ring_p) to TABLE up to STOP with steps of at most STEP.
# VARIATION may move the supply by supply_mv and the temperature by degrees from the corner's.
# The run starts from zero (uic) and skips the operating point, whose gmin stepping took a
# fifth of each run. The reset settles the line either way: the period came out the same
# within 0.002% at tt, ss and ff.
proc ring::deck {band vctrl n stop step table {variation {}}} {
    variable cells
    set supply vdd
    set temperature {}
    if {[dict exists $variation supply_mv]} { set supply "vdd+[expr {[dict get $variation supply_mv] / 1000.0}]" }
    if {[dict exists $variation degrees]} { set temperature [list ".temp [expr {[sim::param temp] + [dict get $variation degrees]}]"] }
    set deck [list "* ring at band $band, vctrl $vctrl" [sim::header] {*}$temperature [sim::cells $cells] [sim::parents dline]]
    lappend deck ".options method=trap rshunt=1e9" "vdd vdd 0 {$supply}"
    lappend deck [levels b $band 5 $supply] [levels n $n 5 $supply] "vref ref 0 0" "vrefb refb 0 {$supply}" "vlow low 0 0"
    lappend deck "vrst rstb 0 pwl(0 0 100p 0 120p {$supply})" "vforce vctrl 0 $vctrl"
    lappend deck "xmux vdd 0 fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend deck "xcnt vdd 0 fb_p mux_p low n0 n1 n2 n3 n4 rstb sel selb gate low selcnt"
    lappend deck "xline vdd 0 mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    lappend deck "xsq vdd 0 ring_p ring_n fb_p fb_n sq"
    lappend deck "xpfd vdd 0 ref fb_p gate low up upb dn dnb early pfd"
    lappend deck "xout vdd 0 ring_p clk_out outbuf" "cload clk_out 0 {20f*cpass}"
    lappend deck "xpre vdd 0 ring_n rstb mon_clk presc"
    foreach net {mon_clk early} {
        lappend deck "Nlp_$net l_$net $net vdd vdd pmos_rvt l=20n nfin=3" "Nln_$net l_$net $net 0 0 nmos_rvt l=20n nfin=3" \
            "cl_$net l_$net 0 {cwire*cpass}"
    }
    foreach net {mux_p mux_n ring_p ring_n fb_p fb_n sel selb gate up upb dn dnb} { lappend deck "cw_$net $net 0 {cwire*cpass}" }
    set stop [format %.4g $stop]
    set largest [format %.3g $step]
    lappend deck ".save v(ring_p)" ".control" "set wr_singlescale" "set wr_vecnames" "tran $largest $stop 0 $largest uic" \
        "wrdata $table v(ring_p)" [sim::end_marker] ".endc" ".end"
    return [join $deck \n]
}

# Run length that holds three rises of a ring at FLOOR Hz or faster. The first rise came
# 0.52 to 0.67 of a period after the release in runs at ss and ff, bands 0 and 31, so the
# run allows 0.7 and a spare 0.3 period.
proc ring::window {floor} {
    variable release
    if {![string is double -strict $floor] || !($floor > 0 && $floor < Inf)} {
        error "ring::window: floor must be a positive frequency, got \"$floor\""
    }
    return [expr {$release + 3.0 / $floor + 20e-12}]
}

# Rises after the release. One before it comes from the start at zero.
proc ring::running {rises} {
    variable release
    measure::require_increasing running rises $rises
    return [lmap rise $rises { if {$rise < $release} continue; set rise }]
}

# Frequency from the period between the second and third rises after the release, or "" when
# there are fewer. The first period runs about 0.1% long, and the later ones agree within 0.03 ps.
proc ring::rate {rises} {
    set rises [running $rises]
    if {[llength $rises] < 3} { return "" }
    set period [expr {[lindex $rises 2] - [lindex $rises 1]}]
    if {!($period > 0)} { error "ring::rate: the second and third rises coincide" }
    return [expr {1.0 / $period}]
}

# Largest time step for a ring at FLOOR Hz or faster
proc ring::step_for {floor} {
    variable step_share
    variable step_range
    lassign $step_range smallest largest
    return [expr {min($largest, max($smallest, $step_share / $floor))}]
}

# Rises of v(ring_p) in one run long enough for three rises at FLOOR. At ff (-40 C) a few
# bands stall the 3 ps step on a singular matrix in a MOS capacitor's internal node (band 27 at
# vctrl 0.387 V, 1.11 ns into the run), so a stalled run is repeated once at the smallest step.
proc ring::rises {band vctrl n floor {variation {}}} {
    variable trials
    variable step_range
    incr trials
    set table ring$trials.txt
    set window [window $floor]
    if {[sim::run ring$trials [deck $band $vctrl $n $window [step_for $floor] $table $variation] report] eq "stalled"} {
        sim::run ring${trials}_fine [deck $band $vctrl $n $window [lindex $step_range 0] $table $variation]
    }
    set data [measure::read_table [file join $sim::folder $table]]
    set half [expr {[sim::param vdd] / 2}]
    return [measure::crossings [dict get $data time] [dict get $data v(ring_p)] $half rise]
}

# Frequency in Hz of the ring at one band and vctrl. The first run holds three rises down to
# FLOOR, and a slower ring is run again at twice the length, at most three times.
proc ring::frequency {band vctrl {n 16} {floor 2.1e9} {variation {}}} {
    for {set try 0} {$try < 4} {incr try} {
        set frequency [rate [rises $band $vctrl $n $floor $variation]]
        if {$frequency ne ""} { return $frequency }
        set floor [expr {$floor / 2}]
    }
    sim::fail "ring at band $band, vctrl $vctrl: fewer than three rises in a run long enough for [format %.3f [expr {$floor * 2e-9}]] GHz"
}

# Trial of the search: the frequency, or "" for a ring too slow to make three rises in a run
# sized for 0.95 of FLOOR, which the search reads as below FLOOR. FLOOR 0 asks for the
# frequency in full. A run with fewer than two rises may hold a stopped ring, so it goes to
# ring::frequency, which fails when the ring does not run.
proc ring::probe {vctrl n band floor} {
    if {$floor == 0} { return [frequency $band $vctrl $n] }
    set rises [rises $band $vctrl $n [expr {0.95 * $floor}]]
    if {[llength [running $rises]] < 2} { return [frequency $band $vctrl $n] }
    return [rate $rises]
}

# Smallest frequency the logic keeps for N: the band must count at least 4N + 1 in 32
# reference cycles, that is run at (4N + 1) / 4N of N times fref or faster. The logic counts
# the last bit over 64 cycles (8N + 1), which can keep a slightly slower band, so this
# threshold errs towards faster bands and higher needed frequencies.
proc ring::threshold {n fref} {
    if {![string is integer -strict $n] || $n < 1} { error "ring::threshold: n must be a positive integer, got \"$n\"" }
    return [expr {$n * $fref * (4.0 * $n + 1) / (4.0 * $n)}]
}

# The logic's binary search from the top bit: trial = kept | (1 << bit), and the bit is kept
# while the trial reaches the threshold. PROBE BAND FLOOR gives a frequency, or "" for a ring
# below FLOOR. A final code that no trial visited (band 0) gets the confirming count. With
# WHOLE 0 the walk stops at the first kept bit, after which every trial is slower. Returns
# {band {band frequency ...}} with the visits in order.
proc ring::walk {probe n fref {whole 1}} {
    set threshold [threshold $n $fref]
    set band 0
    set visited {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        set frequency [{*}$probe $trial $threshold]
        if {$frequency ne "" && (![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf))} {
            error "ring::walk: band $trial gave \"$frequency\", not a frequency"
        }
        lappend visited $trial $frequency
        if {$frequency ne "" && $frequency >= $threshold} {
            set band $trial
            if {!$whole} { return [list $band $visited] }
        }
    }
    if {![dict exists $visited $band]} {
        set frequency [{*}$probe $band 0]
        if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
            error "ring::walk: band $band gave \"$frequency\" for its confirming count"
        }
        lappend visited $band $frequency
    }
    return [list $band $visited]
}

# The search at vctrl held at vpreset, every visit measured in full. Returns {band {band frequency ...}}.
proc ring::search {n vpreset {fref 250e6}} {
    return [walk [list ring::exact $vpreset $n] $n $fref]
}

# A band already run at the same vctrl is not run again, for any N. Injection is off, so N only
# sets the counter's static inputs: band 2 at ss read 4.71861 GHz at N = 14 and 18 alike.
proc ring::exact {vctrl n band floor} {
    variable known
    if {![dict exists $known $band $vctrl]} { dict set known $band $vctrl [frequency $band $vctrl $n] }
    return [dict get $known $band $vctrl]
}

# Fastest visit of a walk as {band frequency}; visits read as too slow ("") are passed over
proc ring::fastest {visited} {
    if {[llength $visited] % 2} { error "ring::fastest: visits must come in band and frequency pairs, got \"$visited\"" }
    set best {}
    foreach {band frequency} $visited {
        if {![string is integer -strict $band] || $band < 0 || $band > 31} { error "ring::fastest: \"$band\" is not a band code" }
        if {$frequency eq ""} continue
        if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
            error "ring::fastest: band $band has \"$frequency\", not a frequency"
        }
        if {$best eq "" || $frequency > [lindex $best 1]} { set best [list $band $frequency] }
    }
    if {$best eq ""} { error "ring::fastest: no visit with a measured frequency" }
    return $best
}

# vpreset of the bias cell at this corner, with preset high and the bias enabled
proc ring::vpreset {} {
    set deck [list "* vpreset at the corner" [sim::header] [sim::cells bias]]
    lappend deck ".options rshunt=1e9" "vdd vdd 0 {vdd}" "venb enb 0 0" "vpre preset 0 {vdd}" "vclk clk_ref 0 0"
    # ibias into the pump's input diode
    lappend deck "xbias vdd 0 enb preset clk_ref ibias vpreset presetb iramp bias" "Nramp_load iramp iramp 0 0 nmos_lvt l=20n nfin=4"
    lappend deck "Ndiode ibias ibias 0 0 nmos_lvt l=100n nfin=4" "cw_ibias ibias 0 {cwire*cpass}" "cw_vpreset vpreset 0 {cwire*cpass}"
    lappend deck ".control" "op" "let vpreset_v = v(vpreset)" "print vpreset_v" [sim::end_marker] ".endc" ".end"
    set value [sim::meas [sim::run vpreset [join $deck \n]] vpreset_v]
    if {!($value > 0 && $value < [sim::param vdd])} { sim::fail "vpreset of $value V is outside the supply" }
    return $value
}

# Tuning gain of each segment between rising vctrl LEVELS, ln(f2 / f1) / (v2 - v1) in 1/V, from
# the ring's FREQUENCIES at those levels
proc ring::segment_kappas {levels frequencies} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $frequencies]} {
        error "ring::segment_kappas: [llength $levels] levels and [llength $frequencies] frequencies"
    }
    foreach level $levels {
        if {![string is double -strict $level] || !(abs($level) < Inf)} { error "ring::segment_kappas: \"$level\" is not a vctrl level" }
    }
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
            error "ring::segment_kappas: \"$frequency\" is not a frequency"
        }
    }
    set kappas {}
    foreach v1 [lrange $levels 0 end-1] v2 [lrange $levels 1 end] f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] {
        if {!($v2 > $v1)} { error "ring::segment_kappas: vctrl levels must rise, got $v1 then $v2" }
        lappend kappas [expr {log($f2 / $f1) / ($v2 - $v1)}]
    }
    return $kappas
}

# Largest segment gain over the smallest, over several bands. KAPPAS maps each band to its
# segment gains. Returns {spread band segment band segment}, the largest gain's band and
# segment (from 0) first.
proc ring::kappa_spread {kappas} {
    if {[catch {dict size $kappas} size] || $size == 0} { error "ring::kappa_spread: no bands in \"$kappas\"" }
    set high {}
    set low {}
    dict for {band values} $kappas {
        if {![string is integer -strict $band] || $band < 0 || $band > 31} { error "ring::kappa_spread: \"$band\" is not a band code" }
        if {![llength $values]} { error "ring::kappa_spread: band $band has no segments" }
        set segment 0
        foreach kappa $values {
            if {![string is double -strict $kappa] || !(abs($kappa) < Inf)} {
                error "ring::kappa_spread: band $band has \"$kappa\", not a tuning gain"
            }
            if {!($kappa > 0)} { error "ring::kappa_spread: band $band does not speed up with vctrl in segment $segment ($kappa)" }
            if {$high eq "" || $kappa > [lindex $high 0]} { set high [list $kappa $band $segment] }
            if {$low eq "" || $kappa < [lindex $low 0]} { set low [list $kappa $band $segment] }
            incr segment
        }
    }
    return [list [expr {[lindex $high 0] / [lindex $low 0]}] {*}[lrange $high 1 2] {*}[lrange $low 1 2]]
}

# Gain of the segment that holds VCTRL, where the loop starts after the search
proc ring::kappa_at {levels kappas vctrl} {
    if {[llength $kappas] != [llength $levels] - 1} {
        error "ring::kappa_at: [llength $levels] levels and [llength $kappas] segment gains"
    }
    set previous -Inf
    foreach level $levels {
        if {![string is double -strict $level] || !($level > $previous && $level < Inf)} {
            error "ring::kappa_at: vctrl levels must be rising numbers, got \"$levels\""
        }
        set previous $level
    }
    if {![string is double -strict $vctrl] || !($vctrl >= [lindex $levels 0] && $vctrl <= [lindex $levels end])} {
        error "ring::kappa_at: vctrl \"$vctrl\" lies outside [lindex $levels 0] to [lindex $levels end] V"
    }
    foreach v2 [lrange $levels 1 end] kappa $kappas {
        if {$vctrl <= $v2} { return $kappa }
    }
}

# Whole transistor core as the lock runs build it
# Needs sim.tcl, measure.tcl, ring.tcl, pump.tcl and behav.tcl sourced first.

namespace eval core {
    variable leaves {refbuf injmux sq dlstage capbank selcnt pfd cp lf bias outbuf presc}

    # Lock runs: reset until 1 ns, first injection at 2 ns, pump enabled at 3 ns, first compare at 6 ns
    variable first 2e-9
}

# A sweep gives each of its runs a folder of its own
proc core::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Trim code preset for a lock run. The trim search belongs to the logic, which is not in these benches.
# The logic's search clears a bit on an early majority, so it settles on the highest code where early
# is in the minority. In the trim sweeps (make trim) early's share of the read compares was 0.2 at 5
# and 1 at 6 at tt (0 and 1 in a later sweep on a5b66a1), 0 at -1 and 1 at 0 at ss, and 0 at 5 and
# 0.8 at 6 at ff.
proc core::trim_preset {} { return [dict get {tt 5 ss -1 ff 5} [sim::corner]] }

# Static register levels
proc core::levels {prefix value count} {
    set vdd [sim::param vdd]
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {($value >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Logic inputs on clk_ref, mon_clk and early: an INVx1-sized gate each
proc core::logic_load {net} {
    return "Nlp_$net l_$net $net vdd vdd pmos_rvt l=20n nfin=3\nNln_$net l_$net $net 0 0 nmos_rvt l=20n nfin=3\ncl_$net l_$net 0 {cwire*cpass}"
}

# SUPPLY is the value of the vdd source, a PWL for a run that steps it
proc core::deck {title n band trim controls body {supply "{vdd}"}} {
    variable leaves
    set deck [list "* $title" [sim::header] [sim::cells $leaves] [sim::parents {dline mdll_core}]]
    # rshunt gives the TSPC nodes a DC path; 1 Gohm moves vctrl by well under 1 nA. KLU took 8% less
    # CPU than the default solver over the first five compares at tt, which agreed within 0.002 ps.
    lappend deck ".options method=trap rshunt=1e9 klu" "vdd vdd 0 $supply"
    lappend deck [levels b $band 5] [levels n $n 5] [sim::bleed_sources $trim]
    lappend deck $controls
    lappend deck "xcore vdd 0 ref_in clk_out mon_clk clk_ref early vctrl b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 [join $sim::bleed_nets] inj_en preset cp_en enb rstb mdll_core"
    lappend deck "cload clk_out 0 {20f*cpass}" [logic_load clk_ref] [logic_load mon_clk] [logic_load early]
    lappend deck $body ".end"
    return [join $deck \n]
}

# Band: the logic's search at vpreset, keeping a bit while the band counts at least 4N + 1
proc core::search_band {n fref} {
    set vpreset [ring::vpreset]
    if {[catch {ring::walk [list ring::probe $vpreset $n] $n $fref} walked]} { sim::fail "band search: $walked" }
    return [lindex $walked 0]
}

# Frequency of BAND at the fast end of vctrl, which must reach NEEDED
proc core::fast_end {band n needed} {
    set vfast [lindex $behav::points end]
    set fast_end [ring::frequency $band $vfast $n]
    if {$fast_end < $needed} {
        sim::fail [format "band %d reaches %.4f GHz at vctrl %s, under the %.4f GHz the start needs" $band \
            [expr {$fast_end / 1e9}] $vfast [expr {$needed / 1e9}]]
    }
    return $fast_end
}

# vctrl where a tuning curve, given as v f pairs in rising v, meets the goal
proc core::crossing {points goal} {
    foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
        if {$v1 eq ""} break
        if {($goal - $f0) * ($goal - $f1) <= 0 && $f1 != $f0} {
            return [expr {$v0 + ($goal - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    return ""
}

# Tuning curve of BAND at the model's points, the fast end already measured as FAST_END
proc core::tuning {band n fast_end} {
    set vfast [lindex $behav::points end]
    set points {}
    foreach v $behav::points {
        lappend points $v [expr {$v == $vfast ? $fast_end : [ring::frequency $band $v $n [expr {0.75 * $fast_end}]]}]
    }
    return $points
}

# vctrl that runs BAND at GOAL. The curve bends between its points, so one more ring run at the
# first guess refines it. With STEP that run is made at the lock run's own trap step instead, and
# the start comes from the curve scaled to it (core::scaled_crossing). It returns "stalled" when the
# ring run stops on a too small time step.
proc core::start_vctrl {band n points fast_end goal {step ""}} {
    set vslow [lindex $behav::points 0]
    set vfast [lindex $behav::points end]
    set vstart [crossing $points $goal]
    if {$vstart eq ""} {
        sim::fail "band $band does not reach [format %.3f [expr {$goal / 1e9}]] GHz inside vctrl $vslow to $vfast: $points"
    }
    if {$step ne ""} {
        set measured [ring_at_step $band $vstart $n [expr {0.75 * $fast_end}] $step]
        if {$measured eq "stalled"} { return stalled }
        if {[catch {scaled_crossing $points $goal $measured} vstart]} { sim::fail "band $band: $vstart" }
        if {$vstart eq ""} { sim::fail "the tuning curve of band $band scaled to the ring at a [step_text $step] step misses the start frequency" }
        return $vstart
    }
    set pairs {}
    foreach {v f} [concat $points $vstart [ring::frequency $band $vstart $n [expr {0.75 * $fast_end}]]] { lappend pairs [list $v $f] }
    set vstart [crossing [concat {*}[lsort -real -index 0 $pairs]] $goal]
    if {$vstart eq ""} { sim::fail "the refined tuning curve of band $band misses the start frequency" }
    return $vstart
}

# The ring's period grows with the trap step: from 2 to 4 ps the core's ring ran 0.29% slower at
# 3.5 GHz and 0.45% slower at 4.5 GHz (tt), and the ring run 0.14% and 0.39% slower from the 3 and
# 2.52 ps steps of its curve. So the ring is run once more at the first guess, where POINTS meets
# GOAL, at the lock run's step, and reads MEASURED. The curve scaled by MEASURED / GOAL meets GOAL
# where POINTS meets GOAL * GOAL / MEASURED.
proc core::scaled_crossing {points goal measured} {
    foreach value [list $goal $measured] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} { error "core::scaled_crossing: \"$value\" is not a frequency" }
    }
    return [crossing $points [expr {$goal * $goal / $measured}]]
}

# Trap step as a SPICE value in ps (2e-12 is 2p)
proc core::step_text {step} {
    if {![string is double -strict $step] || !($step >= 0.1e-12 && $step <= 100e-12)} { error "core::step_text: \"$step\" is not a time step" }
    return [format %gp [expr {round($step * 1e15) / 1e3}]]
}

# Frequency of the ring (ring::deck) at BAND and VCTRL run at a fixed trap STEP, or "stalled" for a
# run that stops on a too small time step. As in ring::frequency, a run too short for three rises at
# FLOOR is run again at twice the length, at most three times.
proc core::ring_at_step {band vctrl n floor step} {
    set half [expr {[sim::param vdd] / 2}]
    for {set try 0} {$try < 4} {incr try} {
        set name ring[incr ring::trials]
        set deck [ring::deck $band $vctrl $n [ring::window $floor] $step $name.txt]
        if {[sim::run $name $deck report] eq "stalled"} { return stalled }
        if {[catch {measure::read_table [file join $sim::folder $name.txt]} data]} { sim::fail "$name: $data" }
        set frequency [ring::rate [measure::crossings [dict get $data time] [dict get $data v(ring_p)] $half rise]]
        if {$frequency ne ""} { return $frequency }
        set floor [expr {$floor / 2}]
    }
    sim::fail "ring at band $band, vctrl $vctrl, [step_text $step] step: fewer than three rises in a run long enough for [format %.3f [expr {$floor * 2e-9}]] GHz"
}

# The pump's switched-capacitor reference has no operating point with its clock still (ibias goes
# to zero), so a core run starts from the bias's settled state. The bias alone runs through the
# logic's start first (the model's fit takes its figures too), and its capacitor nodes at the clock
# phase of time zero become .ic lines, which need its nodes within 0.5 mV over its last ten cycles.
# The loop bench and lock_n run it for 200 cycles at ss and 140 at tt and ff (LOOP_BIAS_CYCLES,
# lock_n::bias_cycles). preset is high over the first PRESET cycles, all of them when PRESET is
# CYCLES. Returns the bias's settling dictionary and the .ic line.
proc core::bias_start {cycles {preset 50}} {
    set bias [behav::bias_settling $cycles $preset]
    set nodes [dict get $bias nodes]
    if {[catch {pump::settled_ic xcore.xbias. [dict keys $nodes] [lmap pair [dict values $nodes] { lindex $pair 0 }] \
            [lmap pair [dict values $nodes] { lindex $pair 1 }] [dict get $bias cycles]} bias_ic]} { sim::fail $bias_ic }
    return [list $bias $bias_ic]
}

# Band, tuning curve and start of a lock run at N, START_UI output periods fast at the first compare
# (negative: slow). The band is the logic's search at vpreset, or BAND when given. Its fast end must
# reach 1.01 of the target and of the start frequency, whichever is higher, and of the frequency of
# each start in REACH_UI as well (starts that other runs of the bench take from the same curve). The
# start vctrl comes from the band's tuning curve, or is VSTART when given. With STEP the ring run that
# refines it is made at that trap step (core::start_vctrl), and vstart is "stalled" when it stops.
# Returns a dict: band, target, fstart, fast_end, points (the curve as v f pairs), flow and fhigh
# (the curve's ends) and vstart.
proc core::lock_start {n fref start_ui {reach_ui {}} {band ""} {vstart ""} {step ""}} {
    set target [expr {$n * $fref}]
    set fstart [expr {$target / (1.0 - $start_ui / $n)}]
    set needed [expr {max($target, $fstart)}]
    foreach ui $reach_ui { set needed [expr {max($needed, $target / (1.0 - $ui / $n))}] }
    if {$band eq ""} { set band [search_band $n $fref] }
    set fast_end [fast_end $band $n [expr {1.01 * $needed}]]

    # Tuning curve of the chosen band and the vctrl that starts the ring at fstart
    set points [tuning $band $n $fast_end]
    set flow [lindex $points 1]
    set fhigh [lindex $points end]
    if {$target < $flow} { sim::fail "band $band cannot slow down to the target: $points" }
    if {$vstart eq ""} { set vstart [start_vctrl $band $n $points $fast_end $fstart $step] }
    return [dict create band $band target $target fstart $fstart fast_end $fast_end points $points flow $flow fhigh $fhigh vstart $vstart]
}

# Compares that bring a start error START down to LIMIT at 1.2 times the model's time constant TAU,
# none for a start already within it. The margin covers the model's error: the transistors settled up
# to 6% slower than the model at ff before the pump's mirrors were repeated, and up to 9.8% slower
# after (ss and ff), which left 0.3005 and 0.314 ps of the start over the read at 1.1 times.
proc core::settle_compares {tau start limit} {
    foreach value [list $tau $start $limit] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} { error "core::settle_compares: \"$value\" is not a positive number" }
    }
    if {$start <= $limit} { return 0 }
    return [expr {int(ceil(1.2 * $tau * log($start / $limit)))}]
}

# Stop time of a lock run of CYCLES reference cycles of TREF from the first injection, with 0.5 ns
# more for the injected edge of the last reference edge
proc core::lock_stop {cycles tref} {
    variable first
    return [expr {$first + $cycles * $tref + 0.5e-9}]
}

# Sources of a lock run: the reference from the first injection, injection on, preset low, the pump
# enabled at 3 ns and reset released at 1 ns, vctrl at VSTART and the bias at its settled state
# (BIAS_IC, from core::bias_start)
proc core::lock_controls {tref vstart bias_ic} {
    variable first
    return [join [list \
        "vsrc src 0 pulse(0 {vdd} [expr {$first - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)" \
        "rsrc src ref_in {200*rpass}" \
        "vinj inj_en 0 {vdd}" "vpre preset 0 0" \
        "vcpen cp_en 0 pwl(0 0 3n 0 3.02n {vdd})" "venb enb 0 0" "vrst rstb 0 pwl(0 0 1n 0 1.02n {vdd})" \
        ".ic v(vctrl)=$vstart" $bias_ic] \n]
}

# Analysis of a lock run up to TSTOP at a trap step of STEP, writing VECTORS to NAME.txt
proc core::lock_body {name vectors tstop step} {
    set largest [step_text $step]
    return [join [list ".save [join $vectors]" ".control" "set wr_singlescale" "set wr_vecnames" "tran $largest $tstop 0 $largest" \
        "wrdata $name.txt [join $vectors]" [sim::end_marker] ".endc"] \n]
}

# Lock run of the whole core at a trap step of STEP over CYCLES reference cycles, writing VECTORS to
# NAME.txt, with vdd at SUPPLY (core::deck). Returns the waveform table; a table that cannot be read,
# or lacks a vector, fails the bench. With STALL "report", a run that stops on a too small time step
# returns "stalled" instead.
proc core::lock_run {name title n band trim tref vstart bias_ic cycles vectors {supply "{vdd}"} {step 2e-12} {stall fail}} {
    return [run $name $title $n $band $trim [lock_controls $tref $vstart $bias_ic] [lock_stop $cycles $tref] $vectors $supply $step $stall]
}

# Run of the whole core with the sources CONTROLS up to TSTOP, otherwise as core::lock_run
proc core::run {name title n band trim controls tstop vectors {supply "{vdd}"} {step 2e-12} {stall fail}} {
    set body [lock_body $name $vectors $tstop $step]
    if {[sim::run $name [deck $title $n $band $trim $controls $body $supply] $stall] eq "stalled"} { return stalled }
    if {[catch {measure::read_table [file join $sim::folder $name.txt]} table]} { sim::fail "$name: $table" }
    foreach vector $vectors {
        if {![dict exists $table $vector]} { sim::fail "$name: no column $vector in $name.txt" }
    }
    return $table
}

# Edges of a lock run at vdd/2: reference rises at the PFD (ref), the ring's rises where the PFD and
# the mux see them (fb), the mux's rises (mux), and clk_out's rises (out) and falls (out_falls)
proc core::lock_edges {table} {
    set time [dict get $table time]
    set half [expr {[sim::param vdd] / 2}]
    set edges {}
    foreach {key vector direction} {ref v(xcore.ref) rise fb v(xcore.fb_p) rise mux v(xcore.mux_p) rise
            out v(clk_out) rise out_falls v(clk_out) fall} {
        if {![dict exists $table $vector]} { sim::fail "lock run: no column $vector" }
        if {[catch {measure::crossings $time [dict get $table $vector] $half $direction} found]} { sim::fail "lock run, $vector: $found" }
        dict set edges $key $found
    }
    return $edges
}

# Injection errors of a lock run of COMPARES compares, one a compare. Compares start at the second
# reference edge; the first one has no ring edge to meet. An error is the ring's edge minus ref, so a
# negative one is a ring running early.
proc core::lock_errors {edges compares} {
    set ref_rises [dict get $edges ref]
    if {[llength $ref_rises] < $compares + 1} { sim::fail "only [llength $ref_rises] reference edges in the lock run" }
    if {[catch {measure::injection_errors [dict get $edges fb] [lrange $ref_rises 1 end]} errors]} { sim::fail "lock run: $errors" }
    if {[llength $errors] != $compares} { sim::fail "[llength $errors] compares in the lock run, $compares were due" }
    return $errors
}

# Injected edges at clk_out: the first output rise after the first mux rise after each of the
# reference edges EDGES
proc core::injected_after {edges ref_edges} {
    set mux_rises [dict get $edges mux]
    set out_rises [dict get $edges out]
    set injected {}
    foreach edge $ref_edges {
        set tmux [lindex $mux_rises [lsearch -bisect -real $mux_rises $edge]+1]
        if {$tmux eq ""} { sim::fail "no injected edge after the reference edge at $edge" }
        set tout_edge [lindex $out_rises [lsearch -bisect -real $out_rises $tmux]+1]
        if {$tout_edge eq ""} { sim::fail "no injected edge after the reference edge at $edge" }
        lappend injected $tout_edge
    }
    return $injected
}

# Largest |output cycles - N| over the reference cycles between the reference edges REF_EDGES
proc core::count_error {edges ref_edges n} {
    set injected [injected_after $edges $ref_edges]
    if {[catch {measure::periods_per_cycle [dict get $edges out] $injected} counts]} { sim::fail "output count: $counts" }
    if {[catch {measure::count_error $counts $n} count_error]} { sim::fail "output count: $count_error" }
    return $count_error
}

# Drain currents of the bias's 24 output units into the pump, as vectors of a core run. Without a seed
# the deck has them merged into nout_1 (sim::merge_parallel).
proc core::bias_units {} {
    if {[catch {mismatch::seed} seed]} { sim::fail $seed }
    set units [expr {$seed eq "" ? 1 : 24}]
    set sources {}
    for {set unit 1} {$unit <= $units} {incr unit} { lappend sources "@n.xcore.xbias.nout_$unit\[ids\]" }
    return $sources
}

# Current of the bias into the pump over TABLE's time, the sum of the SOURCES' drain currents
# (core::bias_units), which flow out of the PMOS units and read negative
proc core::bias_current {table sources} {
    if {![llength $sources]} { error "core::bias_current: no output units" }
    set total {}
    foreach name $sources {
        if {![dict exists $table $name]} { error "core::bias_current: no column $name" }
        set column [dict get $table $name]
        if {![llength $total]} {
            set total [lmap value $column { expr {-$value} }]
        } else {
            set total [lmap sum $total value $column { expr {$sum - $value} }]
        }
    }
    return $total
}

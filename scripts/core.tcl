# Whole transistor core as the lock runs build it
# Needs sim.tcl, measure.tcl, ring.tcl, pump.tcl and behav.tcl sourced first.

namespace eval core {
    variable leaves {refbuf injmux sq dlstage capbank selcnt pfd cp lf bias outbuf presc}
}

# A sweep gives each of its runs a folder of its own
proc core::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Trim code preset for a lock run. The trim search belongs to the logic, which is not in these benches.
# The logic's search clears a bit on an early majority, so it settles on the highest code where early
# is in the minority. In the trim sweeps (make trim) early was high in none of the read compares and
# then in all of them between -13 and -12 at tt, -12 and -11 at ss and -9 and -8 at ff.
proc core::trim_preset {} { return [dict get {tt -13 ss -12 ff -9} [sim::corner]] }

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

proc core::deck {title n band trim controls body} {
    variable leaves
    set deck [list "* $title" [sim::header] [sim::cells $leaves] [sim::parents {dline mdll_core}]]
    # rshunt gives the TSPC nodes a DC path; 1 Gohm moves vctrl by well under 1 nA. KLU took 8% less
    # CPU than the default solver over the first five compares at tt, which agreed within 0.002 ps.
    lappend deck ".options method=trap rshunt=1e9 klu" "vdd vdd 0 {vdd}"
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
# first guess refines it.
proc core::start_vctrl {band n points fast_end goal} {
    set vslow [lindex $behav::points 0]
    set vfast [lindex $behav::points end]
    set vstart [crossing $points $goal]
    if {$vstart eq ""} {
        sim::fail "band $band does not reach [format %.3f [expr {$goal / 1e9}]] GHz inside vctrl $vslow to $vfast: $points"
    }
    set pairs {}
    foreach {v f} [concat $points $vstart [ring::frequency $band $vstart $n [expr {0.75 * $fast_end}]]] { lappend pairs [list $v $f] }
    set vstart [crossing [concat {*}[lsort -real -index 0 $pairs]] $goal]
    if {$vstart eq ""} { sim::fail "the refined tuning curve of band $band misses the start frequency" }
    return $vstart
}

# The pump's switched-capacitor reference has no operating point with its clock still (ibias goes
# to zero), so a core run starts from the bias's settled state. The bias alone runs through the
# logic's start first (the model's fit takes its figures too), and its capacitor nodes at the clock
# phase of time zero become .ic lines. At ss the bias's current dips by about a quarter when preset
# falls and comes back with a time constant of about 20 reference cycles, so the bias runs 200
# cycles (LOOP_BIAS_CYCLES) to hold its nodes within the 0.5 mV the .ic needs.
# Returns the bias's settling dictionary and the .ic line.
proc core::bias_start {cycles} {
    set bias [behav::bias_settling $cycles]
    set nodes [dict get $bias nodes]
    if {[catch {pump::settled_ic xcore.xbias. [dict keys $nodes] [lmap pair [dict values $nodes] { lindex $pair 0 }] \
            [lmap pair [dict values $nodes] { lindex $pair 1 }] [dict get $bias cycles]} bias_ic]} { sim::fail $bias_ic }
    return [list $bias $bias_ic]
}

# Tuning gain over the fine range at the bands that the search keeps for N = 14 to 18
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] ring.tcl]

set folder [sim::folder kappa]
set levels {0.25 0.30 0.35 0.40 0.45}
set fref 250e6

# Kept bands, from the search at vpreset
set vpreset [ring::vpreset]
if {!($vpreset > [lindex $levels 0] && $vpreset < [lindex $levels end])} {
    sim::fail "vpreset of $vpreset V lies outside the fine range [lindex $levels 0] to [lindex $levels end] V"
}
set kept {}
foreach n {14 15 16 17 18} {
    lassign [ring::search $n $vpreset $fref] band visited
    if {[dict get $visited $band] < [ring::threshold $n $fref]} { sim::fail "no band reaches the search's threshold at N = $n" }
    lappend kept $n $band
}

# Segment gains of each kept band
set kappas [dict create]
foreach band [lsort -integer -unique [dict values $kept]] {
    set frequencies [lmap level $levels { ring::frequency $band $level }]
    if {[catch {ring::segment_kappas $levels $frequencies} segments]} { sim::fail $segments }
    dict set kappas $band $segments
    puts stderr "band $band GHz at $levels V: [lmap frequency $frequencies { format %.4f [expr {$frequency * 1e-9}] }]"
}
if {[catch {ring::kappa_spread $kappas} spread]} { sim::fail $spread }

# Figures
sim::figure vpreset_v [format %.4f $vpreset]
dict for {n band} $kept { sim::figure kept_band_n$n $band }
dict for {band segments} $kappas {
    sim::figure kappa_band_$band [join [lmap kappa $segments { format %.4f $kappa }]]
    if {[catch {ring::kappa_at $levels $segments $vpreset} lock]} { sim::fail $lock }
    sim::figure kappa_lock_band_$band [format %.4f $lock]
}
lassign $spread ratio high_band high_segment low_band low_segment
sim::figure kappa_spread [format %.4f $ratio]
sim::figure kappa_largest [format "%.4f (band %d, %.2f to %.2f V)" [lindex [dict get $kappas $high_band] $high_segment] $high_band \
    [lindex $levels $high_segment] [lindex $levels [expr {$high_segment + 1}]]]
sim::figure kappa_smallest [format "%.4f (band %d, %.2f to %.2f V)" [lindex [dict get $kappas $low_band] $low_segment] $low_band \
    [lindex $levels $low_segment] [lindex $levels [expr {$low_segment + 1}]]]
sim::figure cpu_s [sim::cpu_s]

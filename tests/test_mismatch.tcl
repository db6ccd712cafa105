# Unit tests of the mismatch seeds

source [file join [file dirname [info script]] .. scripts mismatch.tcl]

set cases [file join [file dirname [info script]] cases]

# Draws: fixed, apart for other devices and seeds, and of sigma 15 mV over many devices
check draw_repeats {expr {[mismatch::draw amber xbias.nref_1] == [mismatch::draw amber xbias.nref_1]}} 1
check draw_device_apart {expr {[mismatch::draw amber xbias.nref_1] != [mismatch::draw amber xbias.nref_2]}} 1
check draw_seed_apart {expr {[mismatch::draw amber xbias.nref_1] != [mismatch::draw birch xbias.nref_1]}} 1
proc spread {seed count} {
    set sum 0.0
    set squares 0.0
    for {set i 0} {$i < $count} {incr i} {
        set value [mismatch::draw $seed xline.xstage1.ndev$i]
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    return [list $mean [expr {sqrt($squares / $count - $mean * $mean)}]]
}
check draw_sigma {lindex [spread cedar 4000] 1} 0.015 0.0006
check draw_mean {lindex [spread delta 4000] 0} 0 0.0008
# Beyond two sigma: about 4.6% of 4000 draws
check draw_tails {
    set beyond 0
    for {set i 0} {$i < 4000} {incr i} { if {abs([mismatch::draw ember n$i]) > 0.03} { incr beyond } }
    expr {$beyond > 140 && $beyond < 230}
} 1
check_error draw_unknown_seed {mismatch::draw nokit xbias.nref_1} "*none of the seeds*"
check_error draw_no_path {mismatch::draw amber ""} "*no device path*"

# Seed from the environment
check seed_none {set ::env(SEED) ""; mismatch::seed} ""
check seed_named {set ::env(SEED) birch; mismatch::seed} birch
check_error seed_unknown {set ::env(SEED) 17; mismatch::seed} "*none of the seeds*"
unset ::env(SEED)

# A deck: two instances of one cell draw apart, a core instance's path starts below the core, the
# bench's own devices and non-transistor instances keep their lines, and .control passes unchanged
set cell [file join $cases mismatch_cell.sp]
set deck "* two inverters\n.include \"$cell\"\nxinv1 vdd 0 a b inv\nxinv2 vdd 0 b c inv\nxwrap vdd 0 c d\n+ wrap\nNload d d 0 0 nmos_lvt l=20n nfin=1\nxcore vdd 0 d e mdll_core\n.control\ntran 1p 1n\n.endc\n.end"
set out [mismatch::apply $deck amber]
proc offset {text device} {
    set found [regexp -all -inline -line "^$device .*delvtrand=(\\S+)\$" $text]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] lines of $device" }
    return [lindex $found 1]
}
proc offsets {text device} {
    return [lmap {line value} [regexp -all -inline -line "^$device .*delvtrand=(\\S+)\$" $text] { set value }]
}
check apply_devices {regexp -all {delvtrand=} $out} 8
check apply_first {lsort -real [lrange [offsets $out Nup] 0 end]} \
    [lsort -real [list [mismatch::draw amber xinv1.nup] [mismatch::draw amber xinv2.nup] [mismatch::draw amber xwrap.xinner.nup] [mismatch::draw amber xinner.nup]]] 1e-8
check apply_core_path {expr {[lsearch -real -exact -sorted [lsort -real [offsets $out Ndn]] [format %.6e [mismatch::draw amber xinner.ndn]]] >= 0}} 1
check apply_load_untouched {regexp -line {^Nload d d 0 0 nmos_lvt l=20n nfin=1$} $out} 1
check apply_resistor_untouched {regexp -line {^Rleak b 0 \{1meg\*rpass\}$} $out} 1
check apply_control {string range $out [string first .control $out] end} ".control\ntran 1p 1n\n.endc\n.end"
check apply_same_twice {expr {[mismatch::apply $deck amber] eq $out}} 1
check apply_other_seed {expr {[mismatch::apply $deck birch] ne $out}} 1
check_error apply_missing_include {mismatch::apply "* x\n.include \"$cases/no_such_cell.sp\"\n.end" amber} "*missing*"
check_error apply_unclosed {mismatch::apply "* x\n.subckt inv a b\nNup a b 0 0 nmos_lvt l=20n nfin=1\n.end" amber} "*no .ends*"
check_error apply_set_twice {mismatch::apply "* x\n.subckt inv a b\nNup a b 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends\nx1 a b inv\n.end" amber} "*already sets delvtrand*"
check_error apply_unknown_seed {mismatch::apply $deck nokit} "*none of the seeds*"

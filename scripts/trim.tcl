# Trim sweep: the whole loop at several trim codes, where early flips against where the output is right
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { sim::fail "the trim sweep needs a folder a run and does not run under sign-off" }
set corner [sim::corner]
set loop [file join [file dirname [file normalize [info script]]] loop.tcl]
set folder [sim::folder trim]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# Codes around where early flips and the output's error crosses zero at each corner, in unit steps
# near the flip. Sweeps of three codes and then two put the flip between 5 and 6 at tt, -1 and 0 at
# ss and 5 and 6 at ff, and the output's zero near 2.0 at tt and 0.8 at ss; at ff the output's error
# rose from +1.082 to +2.145 ps over codes 0 to 6 without crossing zero.
set codes [lsort -integer [setting TRIM_CODES [dict get {tt {1 2 4 5 6} ss {-2 -1 0 1 2} ff {-6 -3 0 5 6}} $corner]]]
set parallel [setting TRIM_PARALLEL 3]

# Each run starts near lock to save CPU, 20 compares to settle and the last 6 read. The start asks for
# 0.02 of a period (5 ps at N = 16), and the first compare came out 11.7 ps early at tt and 12.8 ps at
# ss, where 16 compares left 0.36 ps of it over the read compares (loop gain 0.20). A full
# quarter-period start is the loop bench's job. Every code starts from the same side, but what is
# left of the settling does not move the zero and the flip alike: cut two compares shorter, the
# runs at tt put the flip a code lower and the zero half a code lower. Each run fails unless what is
# left of its start is under 0.3 ps over the read compares, as in the loop bench.
set start_ui 0.02
set read 6
set compares [expr {20 + $read}]

# Run one loop.tcl with the given settings and return its figures; a failed run stops the sweep
proc figures_of {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

# Band and start vctrl once, so every code starts from the same ring state
set common [list LOOP_START_UI $start_ui LOOP_READ $read LOOP_COMPARES $compares LOOP_FIT 0]
set handle [open "|[list env CORNER=$corner LOOP_RUN=trim_ring LOOP_RING_ONLY=1 {*}[lmap {k v} $common {string cat $k = $v}] tclsh $loop] 2>@1"]
set text [read $handle]
if {[catch {close $handle} message]} { sim::fail "ring pick failed: $message\n$text" }
set start [figures_of $text]
foreach key {band vctrl_start} {
    if {![dict exists $start $key]} { sim::fail "ring pick printed no $key" }
}
lappend common LOOP_BAND [dict get $start band] LOOP_VSTART [dict get $start vctrl_start]

# Lock runs, a few at a time
set pending $codes
set running {}
set results {}
proc launch {code} {
    global corner loop common running
    set name [expr {$code < 0 ? "trim_m[expr {-$code}]" : "trim_p$code"}]
    set assignments [lmap {k v} [concat $common [list LOOP_RUN $name LOOP_TRIM $code]] {string cat $k = $v}]
    set handle [open "|[list env CORNER=$corner {*}$assignments tclsh $loop] 2>@1"]
    fconfigure $handle -blocking 0
    dict set running $handle [list $code ""]
    fileevent $handle readable [list collect $handle]
}
proc collect {handle} {
    global running results done
    lassign [dict get $running $handle] code text
    append text [read $handle]
    dict set running $handle [list $code $text]
    if {![eof $handle]} return
    fconfigure $handle -blocking 1
    if {[catch {close $handle} message]} {
        puts stderr $text
        sim::fail "trim $code: loop run failed: $message"
    }
    dict unset running $handle
    dict set results $code [figures_of $text]
    set done 1
}
while {[llength $pending] || [dict size $running]} {
    while {[llength $pending] && [dict size $running] < $parallel} {
        launch [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    vwait done
}

# Table of the settled runs
set early {}
set output {}
puts [format "%6s %16s %14s %12s %8s" code spe_signed_ps pfd_error_ps early_share cpu_s]
foreach code $codes {
    set figures [dict get $results $code]
    foreach key {spe_signed_ps pfd_error_ps early_share cpu_s} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            sim::fail "trim $code: no $key from its loop run"
        }
    }
    puts [format "%6d %16.3f %14.3f %12.3f %8.1f" $code [dict get $figures spe_signed_ps] \
        [dict get $figures pfd_error_ps] [dict get $figures early_share] [dict get $figures cpu_s]]
    lappend early $code [expr {[dict get $figures early_share] >= 0.5}]
    lappend output $code [dict get $figures spe_signed_ps]
}

# Where early flips, between two neighbouring codes, and where the output's error crosses zero
if {[catch {measure::flip_point [dict keys $early] [dict values $early]} flip]} { sim::fail $flip }
lassign $flip flip spacing
if {[catch {measure::zero_crossing [dict keys $output] [dict values $output]} zero]} { sim::fail $zero }

# Zero against the flip, to one LSB
if {[catch {measure::zero_from_flip $flip $spacing $zero} verdict]} { sim::fail $verdict }
lassign $verdict distance within
sim::figure early_flip_code [format %.1f $flip]
sim::figure output_zero_code [format %.2f $zero]
sim::figure zero_minus_flip_lsb [format %.2f $distance]
sim::figure within_one_lsb $within
sim::figure cpu_s [sim::cpu_s]
puts "output zero at code [format %.2f $zero], early flips at code [format %.1f $flip]:\
    [expr {$within ? "within" : "NOT within"}] one LSB at $corner"
if {!$within} { exit 1 }

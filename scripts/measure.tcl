# Figures from ngspice waveforms of the loop testbench

namespace eval measure {
    variable match_tolerance 1e-15
}

# Waveform tables

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "measure: no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set lines [split $text \n]
    set header_index -1
    foreach line $lines {
        incr header_index
        if {[string trim $line] ne ""} {
            break
        }
    }
    if {[string trim [lindex $lines $header_index]] eq ""} {
        error "measure: empty file: $path"
    }

    # Header
    set names [regexp -all -inline {\S+} [lindex $lines $header_index]]
    if {[lindex $names 0] ne "time"} {
        error "measure: $path: first column must be time (wr_vecnames and wr_singlescale set?), got \"[lindex $names 0]\""
    }
    foreach name $names {
        if {$name eq "names" || [info exists seen($name)]} {
            error "measure: $path: column name \"$name\" is repeated or reserved"
        }
        set seen($name) 1
    }
    set width [llength $names]

    # Rows
    for {set column 0} {$column < $width} {incr column} {
        set data($column) {}
    }
    set row_count 0
    set line_number [expr {$header_index + 1}]
    foreach line [lrange $lines [expr {$header_index + 1}] end] {
        incr line_number

        # Tcl takes nan, inf and hex as doubles, so the line may hold only decimal characters.
        # The line is then a proper list and needs no splitting of its own.
        if {[regexp {[^-0-9eE.+[:space:]]} $line]} {
            set field [lsearch -inline -regexp [regexp -all -inline {\S+} $line] {[^-0-9eE.+]}]
            error "measure: $path line $line_number: \"$field\" is not a finite number"
        }
        if {[llength $line] == 0} {
            continue
        }
        if {[llength $line] != $width} {
            error "measure: $path line $line_number: [llength $line] fields, the header has $width"
        }
        set column 0
        foreach field $line {
            if {![string is double -strict $field] || !(abs($field) < Inf)} {
                error "measure: $path line $line_number: \"$field\" is not a finite number"
            }

            # A bare integer with a leading zero would be read as octal
            if {[string is entier -strict $field]} {
                regsub {^([+-]?)0+(?=[0-9])} $field {\1} field
            }
            lappend data($column) [expr {double($field)}]
            incr column
        }
        incr row_count
    }
    if {$row_count == 0} {
        error "measure: $path: no data rows"
    }

    set table [dict create names $names]
    set column 0
    foreach name $names {
        dict set table $name $data($column)
        incr column
    }
    return $table
}

# Argument checks

# Comparisons in expr quietly fall back to strings, so every list is checked for numbers.
proc measure::require_numbers {procedure label values} {
    set bad 0

    # A NaN throws inside abs, and the catch covers the whole loop to keep it fast
    if {[catch {
        foreach value $values {
            if {![string is double -strict $value] || !(abs($value) < Inf)} {
                set bad 1
                break
            }
        }
    }] || $bad} {
        error "measure::$procedure: $label hold \"$value\", not a finite number"
    }
}

proc measure::require_increasing {procedure label times} {
    require_numbers $procedure $label $times
    set previous -Inf
    foreach time $times {
        if {$time < $previous} {
            error "measure::$procedure: $label go backwards at $time"
        }
        set previous $time
    }
}

proc measure::require_samples {procedure times values} {
    if {[llength $times] != [llength $values]} {
        error "measure::$procedure: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure::$procedure: needs at least 2 samples, got [llength $times]"
    }
    require_increasing $procedure times $times
    require_numbers $procedure values $values
}

# Edges

proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure::crossings: direction must be rise or fall, got \"$direction\""
    }
    require_samples crossings $times $values

    # A sample exactly at the level counts as high, so rises and falls alternate.
    set wanted [expr {$direction eq "rise"}]
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set previous_high [expr {$previous_value >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set high [expr {$value >= $level}]
        if {$high != $previous_high && $high == $wanted} {
            lappend result [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
        set previous_high $high
    }
    return $result
}

proc measure::nearest {edges t} {
    if {[llength $edges] == 0} {
        error "measure::nearest: no edges"
    }
    set index [lsearch -bisect -real $edges $t]
    if {$index < 0} {
        return [lindex $edges 0]
    }
    if {$index == [llength $edges] - 1} {
        return [lindex $edges end]
    }
    set before [lindex $edges $index]
    set after [lindex $edges [expr {$index + 1}]]

    # Ties go to the earlier edge
    if {$after - $t < $t - $before} {
        return $after
    }
    return $before
}

proc measure::injection_errors {fb_rises ref_rises} {
    if {[llength $fb_rises] == 0} {
        return {}
    }
    require_increasing injection_errors "fb rises" $fb_rises
    set first [lindex $fb_rises 0]
    set last [lindex $fb_rises end]
    set errors {}
    foreach ref_time $ref_rises {
        if {$ref_time < $first || $ref_time > $last} {
            continue
        }
        lappend errors [expr {[nearest $fb_rises $ref_time] - $ref_time}]
    }
    return $errors
}

# Delay from each edge of FROM to the first edge of TO at or after it
proc measure::delays_after {from to} {
    if {[llength $from] == 0} {
        error "measure::delays_after: no edges to start from"
    }
    require_increasing delays_after "start edges" $from
    require_increasing delays_after "end edges" $to
    set delays {}
    foreach edge $from {
        set index [lsearch -bisect -real $to $edge]
        if {$index < 0 || [lindex $to $index] < $edge} {
            incr index
        }
        if {$index >= [llength $to]} {
            error "measure::delays_after: no end edge after $edge s"
        }
        lappend delays [expr {[lindex $to $index] - $edge}]
    }
    return $delays
}

proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure::worst_abs: empty list"
    }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Static phase error

proc measure::injected_indices {procedure out_rises inject_times} {
    variable match_tolerance

    if {[llength $inject_times] < 2} {
        error "measure::$procedure: needs at least 2 injected edges, got [llength $inject_times]"
    }
    require_increasing $procedure "output rises" $out_rises
    set indices {}
    foreach time $inject_times {
        set index [lsearch -bisect -real $out_rises $time]
        set found -1
        foreach candidate [list $index [expr {$index + 1}]] {
            if {$candidate >= 0 && $candidate < [llength $out_rises]
                    && abs([lindex $out_rises $candidate] - $time) <= $match_tolerance} {
                set found $candidate
                break
            }
        }
        if {$found < 0} {
            error "measure::$procedure: injected edge at $time s is not among the output rises"
        }
        if {[llength $indices] > 0 && $found <= [lindex $indices end]} {
            error "measure::$procedure: injected edges are not in time order at $time s"
        }
        lappend indices $found
    }
    return $indices
}

proc measure::periods_per_cycle {out_rises inject_times} {
    set indices [injected_indices periods_per_cycle $out_rises $inject_times]
    set counts {}
    foreach previous [lrange $indices 0 end-1] index [lrange $indices 1 end] {
        lappend counts [expr {$index - $previous}]
    }
    return $counts
}

# Largest |count - N| over the output periods COUNTS counted in each reference cycle
proc measure::count_error {counts n} {
    if {![string is integer -strict $n] || $n < 1} {
        error "measure::count_error: n must be a positive integer, got \"$n\""
    }
    if {[llength $counts] == 0} {
        error "measure::count_error: no counts"
    }
    set worst 0
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "measure::count_error: count \"$count\" is not a whole number of periods"
        }
        set worst [expr {max($worst, abs($count - $n))}]
    }
    return $worst
}

# Signed: positive when the injected period is longer than the mean of the others in its cycle
proc measure::spe_signed {out_rises inject_times} {
    set indices [injected_indices spe $out_rises $inject_times]

    set n [expr {[lindex $indices 1] - [lindex $indices 0]}]
    if {$n < 2} {
        error "measure::spe: one output period per cycle leaves nothing to compare with"
    }
    set sum 0.0
    set cycles 0
    foreach previous [lrange $indices 0 end-1] index [lrange $indices 1 end] {
        if {$index - $previous != $n} {
            error "measure::spe: output periods per cycle changed from $n to [expr {$index - $previous}] at [lindex $out_rises $index] s"
        }

        # The injected period is the one that ends on the injected edge
        set before [lindex $out_rises [expr {$index - 1}]]
        set injected_period [expr {[lindex $out_rises $index] - $before}]
        set other_mean [expr {($before - [lindex $out_rises $previous]) / ($n - 1)}]
        set sum [expr {$sum + $injected_period - $other_mean}]
        incr cycles
    }
    return [expr {$sum / $cycles}]
}

proc measure::spe {out_rises inject_times} {
    return [expr {abs([spe_signed $out_rises $inject_times])}]
}

# Settling

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure::mean: empty list"
    }
    require_numbers mean values $values
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Share in percent of the first compare's error that a run of compares removed:
#   100 * (1 - e_last / e_first)
# over ERRORS, e_first the first one and e_last the last one, both signed. It is 100 when the error ends
# at zero, between 0 and 100 when it shrinks toward zero on the same side, over 100 when it ends past
# zero on the other side (over 200 when it ends there larger than it began), and negative when it grows
# on the same side: a correction in the wrong direction.
proc measure::correction_pct {errors} {
    if {[llength $errors] < 2} {
        error "measure::correction_pct: needs at least 2 errors, got [llength $errors]"
    }
    require_numbers correction_pct errors $errors
    set first [lindex $errors 0]
    if {$first == 0} {
        error "measure::correction_pct: the first error is zero, so no share of it can be removed"
    }
    return [expr {100.0 * (1.0 - [lindex $errors end] / double($first))}]
}

# Time constant in compares of errors that decay as c + a exp(-k / tau), where c is the mean of the
# last settled_count errors. The fit takes the leading errors while they stay more than floor away
# from c. A first-order loop never overshoots, so a sign change among them is an error.
proc measure::settling_tau {errors settled_count floor} {
    if {![string is integer -strict $settled_count] || $settled_count < 1} {
        error "measure::settling_tau: settled count must be a positive integer, got \"$settled_count\""
    }
    require_numbers settling_tau errors $errors
    require_numbers settling_tau floor [list $floor]
    if {$floor <= 0} {
        error "measure::settling_tau: floor must be positive, got $floor"
    }
    if {[llength $errors] < $settled_count + 3} {
        error "measure::settling_tau: [llength $errors] errors, needs at least [expr {$settled_count + 3}]"
    }
    set final [mean [lrange $errors end-[expr {$settled_count - 1}] end]]

    set points {}
    set sign 0
    set k 0
    foreach error [lrange $errors 0 end-$settled_count] {
        set deviation [expr {$error - $final}]
        if {abs($deviation) <= $floor} {
            break
        }
        set this [expr {$deviation > 0 ? 1 : -1}]
        if {$sign != 0 && $this != $sign} {
            error "measure::settling_tau: deviation changes sign at compare $k"
        }
        set sign $this
        lappend points $k [expr {log(abs($deviation))}]
        incr k
    }
    if {[llength $points] < 6} {
        error "measure::settling_tau: only [expr {[llength $points] / 2}] errors above the floor, needs 3"
    }

    # Least squares of log |deviation| against the compare index
    set count [expr {[llength $points] / 2}]
    set sum_k 0.0
    set sum_y 0.0
    foreach {k y} $points {
        set sum_k [expr {$sum_k + $k}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_k [expr {$sum_k / $count}]
    set mean_y [expr {$sum_y / $count}]
    set covariance 0.0
    set variance 0.0
    foreach {k y} $points {
        set covariance [expr {$covariance + ($k - $mean_k) * ($y - $mean_y)}]
        set variance [expr {$variance + ($k - $mean_k) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {$slope >= 0} {
        error "measure::settling_tau: errors do not decay (slope $slope per compare)"
    }
    return [expr {-1.0 / $slope}]
}

# Share of samples above the level, each taken at one of the given times
proc measure::high_share {times values sample_times level} {
    require_samples high_share $times $values
    if {[llength $sample_times] == 0} {
        error "measure::high_share: no sample times"
    }
    require_increasing high_share "sample times" $sample_times
    if {[lindex $sample_times 0] < [lindex $times 0] || [lindex $sample_times end] > [lindex $times end]} {
        error "measure::high_share: sample times are outside the waveform"
    }
    set high 0
    set index 0
    set last [expr {[llength $times] - 2}]
    foreach t $sample_times {
        while {$index < $last && [lindex $times $index+1] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        if {$value > $level} {
            incr high
        }
    }
    return [expr {double($high) / [llength $sample_times]}]
}

# Sweeps

proc measure::require_sweep {procedure xs values} {
    if {[llength $xs] != [llength $values]} {
        error "measure::$procedure: [llength $xs] points but [llength $values] values"
    }
    if {[llength $xs] < 2} {
        error "measure::$procedure: needs at least 2 points, got [llength $xs]"
    }
    require_numbers $procedure points $xs
    require_numbers $procedure values $values
    set previous -Inf
    foreach x $xs {
        if {$x <= $previous} {
            error "measure::$procedure: points are not strictly rising at $x"
        }
        set previous $x
    }
}

# Where a yes/no decision changes over a rising sweep: the middle of the two neighbouring points, and
# their spacing. Exactly one change is wanted.
proc measure::flip_point {xs decisions} {
    require_sweep flip_point $xs $decisions
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "measure::flip_point: decision \"$decision\" is not 0 or 1"
        }
    }
    set flips {}
    foreach x0 [lrange $xs 0 end-1] d0 [lrange $decisions 0 end-1] x1 [lrange $xs 1 end] d1 [lrange $decisions 1 end] {
        if {$d0 != $d1} {
            lappend flips [list [expr {($x0 + $x1) / 2.0}] [expr {$x1 - $x0}]]
        }
    }
    if {[llength $flips] != 1} {
        error "measure::flip_point: the decision changes [llength $flips] times, once wanted"
    }
    return [lindex $flips 0]
}

# Where values over a rising sweep cross zero, by linear interpolation. Exactly one crossing is wanted,
# and a value of exactly zero is a crossing at its point.
proc measure::zero_crossing {xs values} {
    require_sweep zero_crossing $xs $values
    set crossings {}
    if {[lindex $values 0] == 0} {
        lappend crossings [lindex $xs 0]
    }
    foreach x0 [lrange $xs 0 end-1] v0 [lrange $values 0 end-1] x1 [lrange $xs 1 end] v1 [lrange $values 1 end] {
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            lappend crossings [expr {$x0 + $v0 * ($x1 - $x0) / ($v0 - $v1)}]
        }
    }
    if {[llength $crossings] != 1} {
        error "measure::zero_crossing: the values cross zero [llength $crossings] times, once wanted"
    }
    return [lindex $crossings 0]
}

# Reference spur

proc measure::high_intervals {rises falls t0 t1} {
    set edges {}
    foreach time $rises {
        lappend edges [list $time rise]
    }
    foreach time $falls {
        lappend edges [list $time fall]
    }
    if {[llength $edges] == 0} {
        error "measure::spur: no edges"
    }
    set edges [lsort -real -index 0 $edges]

    # A fall before any rise means the output started high
    set start [expr {[lindex $edges 0 1] eq "fall" ? $t0 : {}}]
    set previous_kind [expr {$start eq {} ? "fall" : "rise"}]
    set intervals {}
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq $previous_kind} {
            error "measure::spur: two ${kind}s in a row at $time s"
        }
        if {$kind eq "rise"} {
            set start $time
        } else {
            lappend intervals [list $start $time]
        }
        set previous_kind $kind
    }
    if {$previous_kind eq "rise"} {
        lappend intervals [list $start $t1]
    }

    set clipped {}
    foreach interval $intervals {
        lassign $interval low high
        set low [expr {max($low, $t0)}]
        set high [expr {min($high, $t1)}]
        if {$high > $low} {
            lappend clipped [list $low $high]
        }
    }
    return $clipped
}

proc measure::rectangle_magnitude {intervals frequency t0} {
    # Times are taken from t0, which keeps the phases small and leaves |X| alone.
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    foreach interval $intervals {
        lassign $interval low high
        set middle [expr {$omega * (($low + $high) / 2.0 - $t0)}]
        set half_width [expr {sin($omega * ($high - $low) / 2.0)}]
        set real [expr {$real + 2.0 * cos($middle) * $half_width / $omega}]
        set imaginary [expr {$imaginary - 2.0 * sin($middle) * $half_width / $omega}]
    }
    return [expr {hypot($real, $imaginary)}]
}

proc measure::spur {rises falls t0 t1 fref n} {
    if {$t1 <= $t0} {
        error "measure::spur: window end $t1 is not after its start $t0"
    }
    if {![string is integer -strict $n] || $n < 2} {
        error "measure::spur: n must be an integer of at least 2, got \"$n\""
    }

    # The window must hold a whole number of reference periods. Every sideband then sits on
    # a bin of the rectangular window, so the carrier leaks nothing into it.
    set periods [expr {($t1 - $t0) * $fref}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-3} {
        error "measure::spur: window holds $periods reference periods, not a whole number"
    }

    set intervals [high_intervals $rises $falls $t0 $t1]
    set carrier [rectangle_magnitude $intervals [expr {$n * $fref}] $t0]
    if {$carrier <= 1e-9 * ($t1 - $t0)} {
        error "measure::spur: no carrier at [expr {$n * $fref}] Hz"
    }
    set worst 0.0
    for {set k 1} {$k <= $n / 2} {incr k} {
        foreach side {-1 1} {
            set frequency [expr {($n + $side * $k) * $fref}]
            set worst [expr {max($worst, [rectangle_magnitude $intervals $frequency $t0])}]
        }
    }

    # Sidebands under -240 dBc are rounding noise of the sums and read as -240 dBc.
    if {$worst <= $carrier * 1e-12} {
        return -240.0
    }
    return [expr {20.0 * log10($worst / $carrier)}]
}

# Averages

proc measure::mean_between {times values t0 t1} {
    require_samples mean_between $times $values
    if {$t1 <= $t0} {
        error "measure::mean_between: window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure::mean_between: window \[$t0, $t1\] is outside the samples \[[lindex $times 0], [lindex $times end]\]"
    }

    set first [expr {max(0, [lsearch -bisect -real $times $t0])}]
    set start [lindex $times $first]
    set start_value [lindex $values $first]
    set area 0.0
    foreach end [lrange $times $first+1 end] end_value [lrange $values $first+1 end] {
        if {$start >= $t1} {
            break
        }
        if {$start >= $t0 && $end <= $t1} {
            set area [expr {$area + ($end - $start) * ($start_value + $end_value) / 2.0}]
        } elseif {$end > $t0 && $end > $start} {
            set low [expr {$start > $t0 ? $start : $t0}]
            set high [expr {$end < $t1 ? $end : $t1}]
            set slope [expr {($end_value - $start_value) / ($end - $start)}]
            set low_value [expr {$start_value + $slope * ($low - $start)}]
            set high_value [expr {$start_value + $slope * ($high - $start)}]
            set area [expr {$area + ($high - $low) * ($low_value + $high_value) / 2.0}]
        }
        set start $end
        set start_value $end_value
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Change of the mean over a later window against the mean over a first one, as a share of the
# first: (later - first) / first. Each window is {start end}, and the first mean must be positive.
proc measure::relative_change {times values first later} {
    foreach window [list $first $later] {
        if {[llength $window] != 2} {
            error "measure::relative_change: a window is {start end}, got \"$window\""
        }
    }
    set before [mean_between $times $values {*}$first]
    set after [mean_between $times $values {*}$later]
    if {$before <= 0} {
        error "measure::relative_change: the first window's mean is $before, not positive"
    }
    return [expr {($after - $before) / $before}]
}

# Distance of the output's zero from the early flip, in codes, and 1 when it is within one LSB, else 0.
# The flip is only known between two codes SPACING apart, so the allowance widens by half of what the
# spacing adds to one code.
proc measure::zero_from_flip {flip spacing zero} {
    require_numbers zero_from_flip "flip, spacing and zero" [list $flip $spacing $zero]
    if {$spacing < 1} {
        error "measure::zero_from_flip: the codes must be at least 1 apart, got $spacing"
    }
    set distance [expr {$zero - $flip}]
    return [list $distance [expr {abs($distance) <= 1.0 + ($spacing - 1) / 2.0}]]
}

# Recovery after a disturbance

# The value of largest magnitude, with its sign; the earlier of two equal magnitudes
proc measure::worst_signed {values} {
    if {[llength $values] == 0} {
        error "measure::worst_signed: empty list"
    }
    require_numbers worst_signed values $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Compares until the error is within LIMIT for good: the index of the first of the errors that stay
# within it to the end, so 0 when none leaves it. Empty when fewer than HOLD errors at the end are
# within it, since the run cannot show that the error stays.
proc measure::recovery {errors limit hold} {
    if {[llength $errors] == 0} {
        error "measure::recovery: no errors"
    }
    require_numbers recovery errors $errors
    require_numbers recovery limit [list $limit]
    if {$limit <= 0} {
        error "measure::recovery: limit must be positive, got $limit"
    }
    if {![string is integer -strict $hold] || $hold < 1} {
        error "measure::recovery: hold must be a positive integer, got \"$hold\""
    }
    set index [llength $errors]
    while {$index > 0 && abs([lindex $errors $index-1]) <= $limit} {
        incr index -1
    }
    if {[llength $errors] - $index < $hold} {
        return ""
    }
    return $index
}

# Rises in each window from one start up to the next. Unlike periods_per_cycle, the windows need not
# open on an edge, so a cycle that loses or gains edges still counts.
proc measure::cycle_counts {rises starts} {
    require_increasing cycle_counts rises $rises
    require_numbers cycle_counts "window starts" $starts
    if {[llength $starts] < 2} {
        error "measure::cycle_counts: needs at least 2 window starts, got [llength $starts]"
    }
    foreach previous [lrange $starts 0 end-1] start [lrange $starts 1 end] {
        if {$start <= $previous} {
            error "measure::cycle_counts: window starts are not strictly rising at $start"
        }
    }
    set counts {}
    set index 0
    set total [llength $rises]
    while {$index < $total && [lindex $rises $index] < [lindex $starts 0]} {
        incr index
    }
    foreach end [lrange $starts 1 end] {
        set count 0
        while {$index < $total && [lindex $rises $index] < $end} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# Cycles whose count is not N, each count checked by count_error
proc measure::lost_cycles {counts n} {
    if {[llength $counts] == 0} {
        error "measure::lost_cycles: no counts"
    }
    set lost 0
    foreach count $counts {
        if {[count_error [list $count] $n]} {
            incr lost
        }
    }
    return $lost
}

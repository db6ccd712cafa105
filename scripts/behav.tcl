# Behavioural model of the core: the fit to the blocks at the corner, model decks and loop figures
if {![namespace exists ::sim]} { source [file join [file dirname [info script]] sim.tcl] }
if {![namespace exists ::measure]} { source [file join [file dirname [info script]] measure.tcl] }

namespace eval behav {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fref 250e6

    # Largest time step of every model run, the calibration's too. The line's stages land their
    # crossings on time points themselves, so a larger step only costs accuracy between edges.
    variable step 5e-12

    # vctrl of the points of every tuning curve, 50 mV apart over the fine range
    variable points {0.25 0.30 0.35 0.40 0.45}

    # points a curve of model/ring_tune.va holds
    variable tune_points 5

    # Beyond the end points ln f leaves at the end slope d and bends flat as d (1 - exp(-k dv)) / k,
    # as the ring does. A straight line ran the model's ring up to 5.7 GHz in a band whose
    # transistors reach 4.83 GHz at vdd. k of each side comes from ring runs of band 18 at tt at
    # 0, 0.15, 0.2, 0.5, 0.55, 0.6 and 0.7 V, which the bent curve meets within 0.6%.
    variable bend_low 20
    variable bend_high 7.5

    variable runs 0

    # Library preloaded into every model run, or "" for none. The model bench sets the co-simulation
    # shim (cosim::shim), whose serial OpenMP cut a model run's CPU by a quarter with the same waveforms.
    variable preload ""
}

# Measurement code

proc behav::require_list {procedure label values minimum} {
    if {[llength $values] < $minimum} {
        error "behav::$procedure: needs at least $minimum $label, got [llength $values]"
    }
    # a NaN throws inside abs, which counts as not finite as well
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "behav::$procedure: $label hold \"$value\", not a finite number"
        }
    }
}

# Fit of errors e_k = c + A r^k by least squares in c, A and r. r is searched on a grid of 0.001
# from 0.01 to 0.999, then of 0.00001 around the best; c and A follow linearly at each r. Returns
# {c A r}.
proc behav::decay_fit {errors} {
    require_list decay_fit errors $errors 5
    set best [lindex [ratio_search $errors 0.01 0.999 0.001] 0]
    set fit [ratio_search $errors [expr {max(0.01, $best - 0.001)}] [expr {min(0.999, $best + 0.001)}] 0.00001]
    if {[lindex $fit 0] >= 0.998} { error "behav::decay_fit: the error does not decay (errors $errors)" }
    lassign $fit ratio offset amplitude
    return [list $offset $amplitude $ratio]
}

# Ratio r of one compare's error to the previous one's after a step
proc behav::decay_ratio {errors} { return [lindex [decay_fit $errors] 2] }

# What is left of the settling over compares FIRST to LAST (counted from 0) of a fit {c A r}: the
# largest |A r^k| among them, which is the first one's because the fit decays
proc behav::settling_left {fit first last} {
    require_list settling_left fit $fit 3
    if {[llength $fit] != 3} { error "behav::settling_left: the fit must be {c A r}, got \"$fit\"" }
    lassign $fit offset amplitude ratio
    if {!($ratio > 0 && $ratio < 1)} { error "behav::settling_left: ratio $ratio does not decay" }
    foreach value [list $first $last] {
        if {![string is integer -strict $value] || $value < 0} { error "behav::settling_left: \"$value\" is not a compare index" }
    }
    if {$last < $first} { error "behav::settling_left: compares $first to $last run backwards" }
    return [expr {abs($amplitude) * $ratio ** $first}]
}

# Best {r c A residual} of c + A r^k on a grid of STEP from LOW to HIGH
proc behav::ratio_search {errors low high step} {
    set count [llength $errors]
    set best ""
    set best_error Inf
    for {set index 0} {$low + $index * $step <= $high + 1e-12} {incr index} {
        set ratio [expr {$low + $index * $step}]

        # normal equations of e = c + a r^k
        set s1 0.0; set s2 0.0; set sy 0.0; set sxy 0.0; set syy 0.0
        set power 1.0
        foreach error $errors {
            set s1 [expr {$s1 + $power}]
            set s2 [expr {$s2 + $power * $power}]
            set sy [expr {$sy + $error}]
            set sxy [expr {$sxy + $power * $error}]
            set syy [expr {$syy + $error * $error}]
            set power [expr {$power * $ratio}]
        }
        set determinant [expr {$count * $s2 - $s1 * $s1}]
        if {$determinant <= 0} continue
        set offset [expr {($s2 * $sy - $s1 * $sxy) / $determinant}]
        set amplitude [expr {($count * $sxy - $s1 * $sy) / $determinant}]
        set residual [expr {$syy - $offset * $sy - $amplitude * $sxy}]
        if {$residual < $best_error} {
            set best_error $residual
            set best [list $ratio $offset $amplitude $residual]
        }
    }
    if {$best eq ""} { error "behav::decay_fit: no ratio fits the errors" }
    return $best
}

# Ratio r from a whole phase-step run: errors e_k = c + A r^k + B r^(k - s - 1) for k > s, where
# s is the step's compare (left out of the fit). The loop's start and the step decay with the same
# r, so the compares before the step help too, and a slow loop is not mistaken for an offset.
proc behav::step_ratio {errors step} {
    require_list step_ratio errors $errors 8
    if {![string is integer -strict $step] || $step < 2 || $step > [llength $errors] - 5} {
        error "behav::step_ratio: the step's compare $step leaves too few compares on either side"
    }
    set best ""
    set best_error Inf
    foreach {low high grid} {0.01 0.999 0.001} {
        for {set index 0} {$low + $index * $grid <= $high + 1e-12} {incr index} {
            set ratio [expr {$low + $index * $grid}]
            set residual [step_residual $errors $step $ratio]
            if {$residual < $best_error} { set best_error $residual; set best $ratio }
        }
    }
    set low [expr {max(0.01, $best - 0.001)}]
    for {set index 0} {$index <= 200} {incr index} {
        set ratio [expr {$low + $index * 0.00001}]
        if {$ratio > 0.999} break
        set residual [step_residual $errors $step $ratio]
        if {$residual < $best_error} { set best_error $residual; set best $ratio }
    }
    if {$best >= 0.998} { error "behav::step_ratio: the error does not decay (errors $errors)" }
    return $best
}

# Least-squares residual of c + A r^k + B r^(k - s - 1) [k > s] over the errors but the step's
proc behav::step_residual {errors step ratio} {
    for {set row 0} {$row < 3} {incr row} {
        set right($row) 0.0
        for {set column 0} {$column < 3} {incr column} { set matrix($row,$column) 0.0 }
    }
    set total 0.0
    set k 0
    foreach error $errors {
        if {$k != $step} {
            set basis [list 1.0 [expr {$ratio ** $k}] [expr {$k > $step ? $ratio ** ($k - $step - 1) : 0.0}]]
            for {set row 0} {$row < 3} {incr row} {
                set right($row) [expr {$right($row) + [lindex $basis $row] * $error}]
                for {set column 0} {$column < 3} {incr column} {
                    set matrix($row,$column) [expr {$matrix($row,$column) + [lindex $basis $row] * [lindex $basis $column]}]
                }
            }
            set total [expr {$total + $error * $error}]
        }
        incr k
    }

    # 3 x 3 by Cramer's rule; a singular set (r so small that r^k vanishes) fits nothing
    set m $matrix(0,0); set n $matrix(0,1); set o $matrix(0,2)
    set p $matrix(1,0); set q $matrix(1,1); set t $matrix(1,2)
    set u $matrix(2,0); set v $matrix(2,1); set w $matrix(2,2)
    set determinant [expr {$m * ($q * $w - $t * $v) - $n * ($p * $w - $t * $u) + $o * ($p * $v - $q * $u)}]
    if {abs($determinant) < 1e-30} { return Inf }
    set a0 $right(0); set a1 $right(1); set a2 $right(2)
    set x0 [expr {($a0 * ($q * $w - $t * $v) - $n * ($a1 * $w - $t * $a2) + $o * ($a1 * $v - $q * $a2)) / $determinant}]
    set x1 [expr {($m * ($a1 * $w - $t * $a2) - $a0 * ($p * $w - $t * $u) + $o * ($p * $a2 - $a1 * $u)) / $determinant}]
    set x2 [expr {($m * ($q * $a2 - $a1 * $v) - $n * ($p * $a2 - $a1 * $u) + $a0 * ($p * $v - $q * $u)) / $determinant}]
    return [expr {$total - $x0 * $a0 - $x1 * $a1 - $x2 * $a2}]
}

# Loop gain g = 1 - r, and the settling time constant in compares, -1 / ln r
proc behav::loop_gain {errors} { return [expr {1.0 - [decay_ratio $errors]}] }
proc behav::settling_tau {errors} { return [expr {-1.0 / log([decay_ratio $errors])}] }

# Bandwidth in Hz of a first-order sampled loop of gain g at the reference rate
proc behav::bandwidth {g {fref 250e6}} {
    if {!($g > 0 && $g < 1)} { error "behav::bandwidth: loop gain $g is outside 0 to 1" }
    return [expr {$fref * log(1.0 / (1.0 - $g)) / (2.0 * acos(-1.0))}]
}

# Deviations of edges from a grid of PERIOD through their mean, for tone
proc behav::deviations {edges period} {
    require_list deviations edges $edges 4
    set deviations {}
    set index 0
    foreach edge $edges {
        lappend deviations [expr {$edge - $index * $period}]
        incr index
    }
    set mean [expr {[tcl::mathop::+ {*}$deviations] / double([llength $deviations])}]
    return [lmap deviation $deviations { expr {$deviation - $mean} }]
}

# Amplitudes at each of FREQUENCIES of deviations DEVIATIONS taken at TIMES, by one least-squares
# fit of a constant and a cosine and sine at every frequency. The window need not hold whole periods,
# because the fit takes every tone at once.
proc behav::tone_amplitudes {times deviations frequencies} {
    require_list tone_amplitudes times $times 4
    require_list tone_amplitudes deviations $deviations 4
    require_list tone_amplitudes frequencies $frequencies 1
    if {[llength $times] != [llength $deviations]} {
        error "behav::tone_amplitudes: [llength $times] times but [llength $deviations] deviations"
    }
    set size [expr {2 * [llength $frequencies] + 1}]
    if {[llength $times] < 2 * $size} { error "behav::tone_amplitudes: [llength $times] samples for $size unknowns" }
    set omegas [lmap frequency $frequencies { expr {2.0 * acos(-1.0) * $frequency} }]
    set origin [lindex $times 0]

    # normal equations
    for {set row 0} {$row < $size} {incr row} {
        set right($row) 0.0
        for {set column 0} {$column < $size} {incr column} { set matrix($row,$column) 0.0 }
    }
    foreach time $times deviation $deviations {
        set basis [list 1.0]
        foreach omega $omegas {
            set angle [expr {$omega * ($time - $origin)}]
            lappend basis [expr {cos($angle)}] [expr {sin($angle)}]
        }
        for {set row 0} {$row < $size} {incr row} {
            set value [lindex $basis $row]
            set right($row) [expr {$right($row) + $value * $deviation}]
            for {set column $row} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + $value * [lindex $basis $column]}]
            }
        }
    }
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $row} {incr column} { set matrix($row,$column) $matrix($column,$row) }
    }

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} { set best $row }
        }
        if {abs($matrix($best,$pivot)) < 1e-12 * [llength $times]} {
            error "behav::tone_amplitudes: the tones cannot be told apart over the window"
        }
        if {$best != $pivot} {
            for {set column 0} {$column < $size} {incr column} {
                set swap $matrix($pivot,$column)
                set matrix($pivot,$column) $matrix($best,$column)
                set matrix($best,$column) $swap
            }
            set swap $right($pivot)
            set right($pivot) $right($best)
            set right($best) $swap
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            if {$factor == 0} continue
            for {set column $pivot} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
            set right($row) [expr {$right($row) - $factor * $right($pivot)}]
        }
    }
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum $right($row)
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - $matrix($row,$column) * $solution($column)}]
        }
        set solution($row) [expr {$sum / $matrix($row,$row)}]
    }
    set result {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        lappend result [expr {hypot($solution([expr {2 * $index + 1}]), $solution([expr {2 * $index + 2}]))}]
    }
    return $result
}

# Transfer magnitudes from the reference's edges to the output's at each of FREQUENCIES, both
# taken over one window. Returns one magnitude per frequency.
proc behav::transfer {ref_edges out_edges fref n frequencies} {
    set inputs [tone_amplitudes $ref_edges [deviations $ref_edges [expr {1.0 / $fref}]] $frequencies]
    set outputs [tone_amplitudes $out_edges [deviations $out_edges [expr {1.0 / ($n * $fref)}]] $frequencies]
    # a tone under a thousandth of the largest is not in the input
    set largest [tcl::mathfunc::max {*}$inputs]
    set result {}
    foreach frequency $frequencies input $inputs output $outputs {
        if {$input <= 1e-3 * $largest} { error "behav::transfer: no input tone at $frequency Hz" }
        lappend result [expr {$output / $input}]
    }
    return $result
}

# Tones of the refinement around the largest of MAGNITUDES at FREQUENCIES (sorted, rising): COUNT
# tones evenly between the peak's neighbours on a grid of GRID Hz, each below LIMIT, without the
# tones already run. A peak at the top looks on from its lower neighbour up to LIMIT.
proc behav::refine {frequencies magnitudes grid limit {count 4}} {
    require_list refine frequencies $frequencies 2
    require_list refine magnitudes $magnitudes 2
    if {[llength $frequencies] != [llength $magnitudes]} {
        error "behav::refine: [llength $frequencies] frequencies but [llength $magnitudes] magnitudes"
    }
    set peak 0
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        if {[lindex $magnitudes $index] > [lindex $magnitudes $peak]} { set peak $index }
    }
    set low [lindex $frequencies [expr {max(0, $peak - 1)}]]
    set high [expr {$peak + 1 < [llength $frequencies] ? [lindex $frequencies [expr {$peak + 1}]] : $limit}]
    # a grid too coarse for the gap is made ten times finer, at most twice
    for {set tries 0} {$tries < 3} {incr tries} {
        set tones {}
        for {set index 1} {$index <= $count} {incr index} {
            set tone [expr {$grid * round(($low + $index * ($high - $low) / ($count + 1.0)) / $grid)}]
            if {$tone >= $limit} { set tone [expr {$grid * (ceil($limit / $grid) - 1)}] }
            if {$tone <= 0 || $tone in $tones} continue
            set known 0
            foreach frequency $frequencies { if {abs($frequency - $tone) < 1e-6 * $grid} { set known 1 } }
            if {!$known} { lappend tones $tone }
        }
        if {[llength $tones]} { return [lsort -real $tones] }
        set grid [expr {$grid / 10.0}]
    }
    error "behav::refine: no new tone between $low and $high Hz"
}

# Injection errors: for each reference rise, the nearest fb rise minus the reference rise, fb rising
# FB_DELAY after each fall of ring_p (the ring's own would-be edge)
proc behav::errors {ref_rises ring_falls {fb_delay 0}} {
    require_list errors "reference rises" $ref_rises 1
    require_list errors "ring falls" $ring_falls 2
    require_list errors "fb delay" [list $fb_delay] 1
    set fb_rises [lmap fall $ring_falls { expr {$fall + $fb_delay} }]
    return [lmap ref $ref_rises { expr {[measure::nearest $fb_rises $ref] - $ref} }]
}

# Rises of the model's ref at N from the rises of ref_in, the fitted delay of the ramp's setting later
proc behav::model_ref {fit n ref_in_rises} {
    set key t_ref_rise_[ramp_code $n]
    if {![dict exists $fit $key]} { error "behav::model_ref: the fit has no $key" }
    set delay [dict get $fit $key]
    require_list model_ref "$key and rises" [concat $delay $ref_in_rises] 1
    return [lmap rise $ref_in_rises { expr {$rise + $delay} }]
}

# Injection errors of a model run at N as its PFD sees them, from ref_in's rises and ring_p's falls:
# ref rise to fb rise, a negative error being a ring edge ahead of ref. fb rises 1 ps (the model's
# sense bridge) and t_sq after ring_p falls.
proc behav::injection_errors {fit n ref_in_rises ring_falls} {
    if {![dict exists $fit t_sq]} { error "behav::injection_errors: the fit has no t_sq" }
    return [errors [model_ref $fit $n $ref_in_rises] $ring_falls [expr {[dict get $fit t_sq] + 1e-12}]]
}

# Model files

# Verilog-A modules compiled into build/model, once for each change of the source. Each compile
# works in a folder of its own and renames its result into place, because openvaf keeps its
# intermediate files beside the output and two benches started together broke each other's.
proc behav::compile {} {
    variable root
    set folder [file join $root build model]
    file mkdir $folder
    set paths {}
    foreach name {delay_stage ring_tune} {
        set source [file join $root model $name.va]
        set target [file join $folder $name.osdi]
        if {![file exists $target] || [file mtime $target] < [file mtime $source]} {
            set work [file join $folder partial[pid]]
            file mkdir $work
            set partial [file join $work $name.osdi]
            if {[catch {exec openvaf $source -o $partial 2>@1} message] || ![file exists $partial]} {
                file delete -force $work
                sim::fail "openvaf could not compile $source: $message"
            }
            file rename -force $partial $target
            file delete -force $work
        }
        lappend paths $target
    }
    return $paths
}

# Lines for a .control block that load the modules before the netlist is read
proc behav::loads {} { return [join [lmap path [compile] { string cat "pre_osdi " $path }] \n] }

# .param lines and the ring_table model of a fit
proc behav::params_text {fit} {
    set lines {}
    foreach key [lsort [dict keys $fit]] {
        if {$key eq "table"} continue
        lappend lines ".param model_$key = [dict get $fit $key]"
    }
    set table [dict get $fit table]
    set levels [dict get $table points]
    if {[llength $levels] != $behav::tune_points} {
        error "behav::params_text: the table has [llength $levels] points, ring_tune takes $behav::tune_points"
    }
    set model ".model ring_table ring_tune bend_low=$behav::bend_low bend_high=$behav::bend_high"
    for {set index 0} {$index < [llength $levels]} {incr index} { append model " v_$index=[lindex $levels $index]" }
    lappend lines $model
    set band 0
    foreach curve [dict get $table curves] {
        set line "+"
        for {set index 0} {$index < [llength $curve]} {incr index} {
            append line [format " f_%d_%d=%.6e" $band $index [lindex $curve $index]]
        }
        lappend lines $line
        incr band
    }
    return [join $lines \n]
}

proc behav::write_params {fit path} {
    set handle [open $path w]
    puts $handle "* Fitted parameters of mdll_model at corner [sim::corner], written by behav::fit"
    puts $handle [params_text $fit]
    close $handle
    return $path
}

# Frequency of the fitted table at one band and vctrl, as ring_tune computes it
proc behav::table_frequency {fit band vctrl} {
    set table [dict get $fit table]
    return [curve_frequency [dict get $table points] [lindex [dict get $table curves] $band] $vctrl]
}

# Frequency of one curve (frequencies at the rising vctrl POINTS) at vctrl. ln f is a cubic Hermite
# curve through the points, with each inner slope from its two neighbours and each end slope from
# the end three, so a parabola in ln f comes out exactly. Beyond the ends ln f leaves at the end
# slope and bends flat (behav::bend_low and bend_high). model/ring_tune.va computes the same.
proc behav::curve_frequency {points curve vctrl} {
    set count [llength $points]
    if {$count < 3 || [llength $curve] != $count} { error "behav::curve_frequency: $count points and [llength $curve] frequencies" }
    set ys [lmap value $curve { expr {log($value)} }]
    set slopes [hermite_slopes $points $ys]
    variable bend_low
    variable bend_high
    if {$vctrl <= [lindex $points 0]} {
        set distance [expr {[lindex $points 0] - $vctrl}]
        return [expr {exp([lindex $ys 0] - [lindex $slopes 0] * (1 - exp(-$bend_low * $distance)) / $bend_low)}]
    }
    if {$vctrl >= [lindex $points end]} {
        set distance [expr {$vctrl - [lindex $points end]}]
        return [expr {exp([lindex $ys end] + [lindex $slopes end] * (1 - exp(-$bend_high * $distance)) / $bend_high)}]
    }
    set index 0
    while {$vctrl > [lindex $points $index+1]} { incr index }
    set h [expr {[lindex $points $index+1] - [lindex $points $index]}]
    set t [expr {($vctrl - [lindex $points $index]) / $h}]
    set y [expr {(2 * $t ** 3 - 3 * $t ** 2 + 1) * [lindex $ys $index] + ($t ** 3 - 2 * $t ** 2 + $t) * $h * [lindex $slopes $index]
        + (-2 * $t ** 3 + 3 * $t ** 2) * [lindex $ys $index+1] + ($t ** 3 - $t ** 2) * $h * [lindex $slopes $index+1]}]
    return [expr {exp($y)}]
}

# Slopes of ln f at the points: at an inner point the slope of the parabola through it and its two
# neighbours, at an end the slope of the parabola through the end three
proc behav::hermite_slopes {points ys} {
    set count [llength $points]
    set secants {}
    set widths {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set h [expr {[lindex $points $index+1] - [lindex $points $index]}]
        if {$h <= 0} { error "behav::curve_frequency: the vctrl points must rise ($points)" }
        lappend widths $h
        lappend secants [expr {([lindex $ys $index+1] - [lindex $ys $index]) / $h}]
    }
    lassign $widths h0 h1
    lassign $secants s0 s1
    set slopes [list [expr {$s0 + ($s0 - $s1) * $h0 / ($h0 + $h1)}]]
    for {set index 1} {$index < $count - 1} {incr index} {
        set left [lindex $widths $index-1]
        set right [lindex $widths $index]
        lappend slopes [expr {([lindex $secants $index-1] * $right + [lindex $secants $index] * $left) / ($left + $right)}]
    }
    set hl [lindex $widths end]
    set hp [lindex $widths end-1]
    set sl [lindex $secants end]
    set sp [lindex $secants end-1]
    lappend slopes [expr {$sl + ($sl - $sp) * $hl / ($hl + $hp)}]
    return $slopes
}

# vctrl at which the table runs at FREQUENCY in BAND, by bisection over 0 to vdd
proc behav::table_vctrl {fit band frequency} {
    set low 0.0
    set high [sim::param vdd]
    if {[table_frequency $fit $band $low] > $frequency || [table_frequency $fit $band $high] < $frequency} {
        error "behav::table_vctrl: band $band does not reach [format %.4f [expr {$frequency / 1e9}]] GHz between 0 and $high V"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[table_frequency $fit $band $middle] < $frequency} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2}]
}

# Model decks

proc behav::levels {prefix value} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {($value >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return [join $lines \n]
}

# Reference source through 200 ohm with 20 ps edges; each rise in RISES and a fall half a
# period after it. Every edge has a corner just past half swing, so the time point that the
# model's bridge reads falls on the crossing itself.
proc behav::reference {rises {period 4e-9}} {
    set points "0 0"
    foreach rise $rises {
        set fall [expr {$rise + $period / 2}]
        append points [format " %.6e 0 %.6e {vdd*(0.5+1e-5)} %.6e {vdd} %.6e {vdd} %.6e {vdd*(0.5-1e-5)} %.6e 0" \
            [expr {$rise - 10e-12}] $rise [expr {$rise + 10e-12}] [expr {$fall - 10e-12}] $fall [expr {$fall + 10e-12}]]
    }
    return "vreference reference_source 0 pwl($points)\nrreference reference_source ref_in {200*rpass}"
}

# Deck of the model loop. SETTINGS is a dict of band, n, trim, vctrl (start), rises (reference
# rises), stop, and optionally knobs (instance parameters), controls (lines that replace the
# default rstb, inj_en, preset and cp_en sources) and probes (extra wrdata vectors).
proc behav::deck {title fit settings} {
    variable step
    set knobs [expr {[dict exists $settings knobs] ? [dict get $settings knobs] : ""}]
    set lines [list "* $title" [sim::header] [params_text $fit] ".include \"[file join $behav::root model mdll_model.sp]\""]
    lappend lines "vdd vdd 0 {vdd}" [reference [dict get $settings rises]]
    lappend lines [levels b [dict get $settings band]] [levels n [dict get $settings n]] [sim::bleed_sources [dict get $settings trim]]

    # Reset until 1 ns, injection from 2.5 ns, pump from 5 ns. The first reference rise at 4 ns
    # is the first injection, and the pump waits for it because the up flop would otherwise hold
    # through a whole reference cycle.
    if {[dict exists $settings controls]} {
        lappend lines [dict get $settings controls]
    } else {
        lappend lines "vrstb rstb 0 pwl(0 0 1n 0 1.02n {vdd})" "vinj inj_en 0 pwl(0 0 2.5n 0 2.52n {vdd})"
        lappend lines "vpreset preset 0 0" "vcp cp_en 0 pwl(0 0 5n 0 5.02n {vdd})" "venb enb 0 0"
    }
    lappend lines "xmodel vdd 0 ref_in clk_out mon_clk clk_ref early vctrl b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 $sim::bleed_nets inj_en preset cp_en enb rstb mdll_model $knobs"
    lappend lines "cload clk_out 0 {20f*cpass}"
    lappend lines ".ic v(vctrl)=[dict get $settings vctrl] v(xmodel.bias_state)=1 v(xmodel.vpreset_state)=1"
    set probes [expr {[dict exists $settings probes] ? [dict get $settings probes] : ""}]
    lappend lines ".control" [loads] "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran $step [dict get $settings stop] 0 $step uic"
    lappend lines "wrdata [dict get $settings table] v(ref_in) v(xmodel.ring_p) v(clk_out) $probes"
    lappend lines [sim::end_marker] ".endc" ".end"
    return [join $lines \n]
}

# Runs a model deck and returns its waveform table
proc behav::run {name title fit settings} {
    dict set settings table $name.txt
    simulate $name [deck $title $fit $settings]
    return [measure::read_table [file join $sim::folder $name.txt]]
}

# sim::run of a model deck, with behav::preload preloaded into ngspice when set
proc behav::simulate {name deck} {
    variable preload
    if {$preload eq ""} { return [sim::run $name $deck] }
    if {![file isfile $preload]} { error "behav::simulate: no library $preload to preload" }
    set saved [expr {[info exists ::env(LD_PRELOAD)] ? $::env(LD_PRELOAD) : ""}]
    set ::env(LD_PRELOAD) $preload
    try {
        set log [sim::run $name $deck]
    } finally {
        if {$saved eq ""} { unset ::env(LD_PRELOAD) } else { set ::env(LD_PRELOAD) $saved }
    }
    return $log
}

# Edges of a model run at half the supply: reference rises, ring_p falls and clk_out rises
proc behav::edges {table} {
    set half [expr {[sim::param vdd] / 2}]
    set time [dict get $table time]
    return [dict create \
        ref [measure::crossings $time [dict get $table v(ref_in)] $half rise] \
        ring [measure::crossings $time [dict get $table v(xmodel.ring_p)] $half fall] \
        out [measure::crossings $time [dict get $table v(clk_out)] $half rise]]
}

# Period of a free-running model ring from its clk_out rises, over the rises after the first ten
proc behav::period {rises} {
    require_list period "clk_out rises" $rises 20
    set used [lrange $rises 10 end]
    return [expr {([lindex $used end] - [lindex $used 0]) / ([llength $used] - 1)}]
}

# Ring timing: the model's period is t_fixed + t_gain * td (ns), with td the stage delay that the
# model sets. Two free runs at stage delays of 20 and 45 ps fix both, at the step of every model run.
proc behav::calibrate {fit} {
    dict set fit t_fixed 0
    dict set fit t_gain 1
    set band 16
    set vctrl [lindex $behav::points 1]
    set frequency [table_frequency $fit $band $vctrl]
    set controls [join {"vrstb rstb 0 pwl(0 0 1n 0 1.02n {vdd})" "vinj inj_en 0 0" "vpreset preset 0 0"
        "vcp cp_en 0 0" "venb enb 0 {vdd}"} \n]
    set delays {20e-12 45e-12}
    set periods {}

    # The first reference rise carries the line out of reset, then the ring runs free
    set rises {2e-9 6e-9 10e-9 14e-9 18e-9 22e-9 26e-9}
    foreach delay $delays {
        set scale [expr {1.0 / ($delay * $frequency)}]
        incr behav::runs
        set table [run calibrate$behav::runs "model ring free at a stage delay of $delay s" $fit \
            [dict create band $band n 16 trim 0 vctrl $vctrl rises $rises stop 30e-9 controls $controls knobs "fscale=$scale"]]
        lappend periods [period [dict get [edges $table] out]]
    }
    lassign $delays first second
    lassign $periods period_first period_second
    set gain [expr {($period_second - $period_first) / ($second - $first)}]
    if {$gain <= 0} { sim::fail "model ring: period does not grow with the stage delay ($periods s)" }
    dict set fit t_gain [format %.6f $gain]
    dict set fit t_fixed [format %.6e [expr {($period_first - $gain * $first) * 1e9}]]
    return $fit
}

# Block measurements at the corner

# Timing constants the fit does not measure. They add to the ring's period, which the calibration
# folds into t_fixed, or shift every edge alike, so none moves the loop gain.
proc behav::constants {} {
    return [dict create t_sq 5e-12 t_outbuf 20e-12 t_release 40e-12]
}

proc behav::next_run {} { return [incr behav::runs] }

# Bias settling from enable: the bias, clocked like clk_ref, with the pump's input diode on ibias,
# for CYCLES reference cycles from the operating point with enb high; enb falls at 2 ns, and preset
# is high for the first PRESET cycles, as in the start-up. Returns ibias (the mean over the last
# cycle) and ibias_before (the cycle ten cycles earlier), iramp and iramp_before, the ramp's current
# into a diode over the same cycles, held and vsc, their means over the last cycle, vpreset at the
# end, tau_bias and tau_vpreset, the times for ibias and vpreset to reach 1 - 1/e of their end values
# (at least 1 ns), supply, the bias's own supply current over the last ten cycles, and nodes, the
# levels of the bias's capacitor nodes at the end and ten cycles before.
# The reference first rises 10 ps before half a period, as in the loop bench, so those end levels
# are the bias's state at time zero of a run clocked that way. ibias must move by under 1% over the
# last ten cycles.
# ibias after 120 cycles was within 0.003% of its value after 200 at ss, the slowest corner to settle,
# and within 0.001% of it at tt and ff.
proc behav::bias_settling {{cycles 120} {preset 50}} {
    variable fref
    set period [expr {1.0 / $fref}]
    set stop [expr {$cycles * $period}]
    set nodes {gate held vsc}
    set source [expr {$period / 2 - 10e-12}]

    # clk_ref's edges, from the reference buffer with the bias on clk_ref. Its clock chain does not
    # pass the ramp and its edges repeat from the first cycle, so one period at 1 ps gives them.
    set lines [list "* clk_ref edges" [sim::header] [sim::cells {bias refbuf}] ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}"]
    lappend lines "vclock clock_source 0 pulse(0 {vdd} 0.2n 20p 20p [expr {$period / 2 - 20e-12}] $period)"
    lappend lines "rclock clock_source ref_in {200*rpass}" "xref vdd 0 ref_in ref refb clk_ref 0 0 0 vdd pre refbuf"
    lappend lines "xbias vdd 0 vdd vdd clk_ref ibias vpreset presetb iramp bias" "Nramp_load iramp iramp 0 0 nmos_lvt l=20n nfin=4"
    lappend lines "vsense ibias diode 0" {*}[sim::pump_input diode]
    foreach net {ref_in clk_ref ibias vpreset ref refb iramp pre} { lappend lines "cw_$net $net 0 {cwire*cpass}" }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p [expr {0.6 * $period}] 0 1p"
    lappend lines "wrdata clock_edges.txt v(clk_ref)" [sim::end_marker] ".endc" ".end"
    sim::run clock[next_run] [join $lines \n]
    set table [measure::read_table [file join $sim::folder clock_edges.txt]]
    if {[catch {clock_ramps [dict get $table time] [dict get $table v(clk_ref)] [sim::param vdd] 0.2e-9 [expr {0.2e-9 + $period / 2}]} ramps]} {
        sim::fail "bias: clk_ref edges: $ramps"
    }

    # clk_ref as a PWL of those ramps
    set release [expr {($preset + 0.25) * $period}]
    set vertices {0 0}
    set busy [list 2e-9 1e-9 $release 80e-12]
    for {set k 0} {$k <= $cycles} {incr k} {
        foreach {edge from to} {rise 0 vdd fall vdd 0} {
            set begin [expr {$source + $k * $period + ($edge eq "fall" ? $period / 2 : 0) + [dict get $ramps ${edge}_delay]}]
            set end [expr {$begin + [dict get $ramps $edge]}]
            lappend vertices [format %.6e $begin] "{$from}" [format %.6e $end] "{$to}"
            lappend busy $end 80e-12
        }
    }
    set clock "vclock clk_ref 0 pwl("
    foreach {time level} $vertices { append clock "\n+ $time $level" }
    append clock ")"

    # The run's step reaches 50 ps, but a zero source with a vertex every 4 ps, each a breakpoint,
    # holds it short for 1 ns after enable, where the beta multiplier starts, and for 80 ps after each
    # clock edge and preset's fall, where the bias's clock phases and switches move. Without those
    # vertices, trap and gear at 10 ps stopped on a time step at the phases' edges at tt or ff, and
    # trap at up to 200 ps in the start-up. With them, gear at up to 200 ps put the ripple peaks of
    # ibias during preset 1.7% high at ff, which moved tau_bias by a whole cycle.
    set times {}
    foreach {start span} $busy {
        for {set step 1} {$step * 4e-12 <= $span + 1e-15} {incr step} { lappend times [format %.6e [expr {$start + $step * 4e-12}]] }
    }
    set breaks "vbreak break 0 pwl(0 0"
    foreach time [lsort -real -unique $times] { append breaks "\n+ $time 0" }
    append breaks ")"

    set lines [list "vdd vdd 0 {vdd}" "venb enb 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)"]
    # preset falls a quarter period after a rising edge of the clock: on the falling edge, with the
    # bias's clock phases switching in the same picoseconds, gear at 5 ps stopped on a time step at ff
    lappend lines [format "vpreset preset 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)" $release [expr {$release + 20e-12}]] $clock $breaks "rbreak break 0 1k"
    lappend lines "xbias vdd 0 enb preset clk_ref ibias vpreset presetb iramp bias"
    lappend lines "vramp_sense iramp ramp_load 0" "Nramp_load ramp_load ramp_load 0 0 nmos_lvt l=20n nfin=4"

    # the pump's input: the sink diode of its bias mirror
    lappend lines "vsense ibias diode 0" {*}[sim::pump_input diode]
    foreach net {clk_ref ibias vpreset iramp} { lappend lines "cw_$net $net 0 {cwire*cpass}" }
    set last [expr {$stop - $period}]
    set earlier [expr {$stop - 10 * $period}]
    set measures [list [format "meas tran ibias_end avg i(vsense) from=%.6e to=%.6e" $last $stop]]
    lappend measures [format "meas tran ibias_before avg i(vsense) from=%.6e to=%.6e" [expr {$earlier - $period}] $earlier]
    lappend measures [format "meas tran vpreset_end avg v(vpreset) from=%.6e to=%.6e" $last $stop]
    lappend measures [format "meas tran supply avg i(vdd) from=%.6e to=%.6e" $earlier $stop]
    lappend measures [format "meas tran iramp_end avg i(vramp_sense) from=%.6e to=%.6e" $last $stop]
    lappend measures [format "meas tran iramp_before avg i(vramp_sense) from=%.6e to=%.6e" [expr {$earlier - $period}] $earlier]
    foreach node {held vsc} { lappend measures [format "meas tran %s_mean avg v(xbias.%s) from=%.6e to=%.6e" $node $node $last $stop] }
    foreach node $nodes {
        lappend measures [format "meas tran end_%s find v(xbias.%s) at=%.6e" $node $node $stop]
        lappend measures [format "meas tran early_%s find v(xbias.%s) at=%.6e" $node $node $earlier]
    }

    # Settling times interpolated between steps
    foreach {name vector final} {bias i(vsense) ibias_end vpreset v(vpreset) vpreset_end} {
        lappend measures "meas tran ${name}_enable find $vector at=2e-9"
        lappend measures "let ${name}_level = $final + (${name}_enable - $final) * exp(-1)"
        lappend measures "meas tran ${name}_reach when $vector=\$&${name}_level cross=1 from=2e-9"
    }

    # A run that stalls is repeated on the 5 ps gear step that every corner ran before
    set run bias[next_run]
    foreach {name method step stall} [list $run gear 50p report ${run}_gear gear 5p fail] {
        set deck [list "* bias settling from enable" [sim::header] [sim::cells {bias}] ".options method=$method rshunt=1e9" {*}$lines]
        lappend deck ".control" [format "tran %s %.6e 0 %s" $step $stop $step] {*}$measures [sim::end_marker] ".endc" ".end"
        set log [sim::run $name [join $deck \n] $stall]
        if {$log ne "stalled"} break
    }
    set end [sim::meas $log ibias_end]
    set before [sim::meas $log ibias_before]
    if {$end <= 0} { sim::fail "bias: ibias reads $end A at the end" }
    if {abs($end - $before) > 0.01 * $end} {
        sim::fail [format "bias: ibias still moves from %.3f to %.3f uA over the last ten reference cycles of %d" \
            [expr {$before * 1e6}] [expr {$end * 1e6}] $cycles]
    }
    set levels {}
    foreach node $nodes { dict set levels $node [list [sim::meas $log end_$node] [sim::meas $log early_$node]] }
    return [dict create ibias $end ibias_before $before vpreset [sim::meas $log vpreset_end] \
        iramp [sim::meas $log iramp_end] iramp_before [sim::meas $log iramp_before] \
        held [sim::meas $log held_mean] vsc [sim::meas $log vsc_mean] \
        tau_bias [expr {max([sim::meas $log bias_reach] - 2e-9, 1e-9)}] \
        tau_vpreset [expr {max([sim::meas $log vpreset_reach] - 2e-9, 1e-9)}] \
        supply [sim::meas $log supply] nodes $levels cycles $cycles]
}

# Linear ramps of a clock with the crossings of one rise and one fall: each ramp runs through the
# edge's 50% point over 1.25 times its 10% to 90% time. The rise must lie between IN_RISE and IN_FALL
# and the fall after IN_FALL, one crossing of each level. Returns rise_delay and fall_delay, the
# ramps' starts after IN_RISE and IN_FALL, and rise and fall, their lengths (s).
proc behav::clock_ramps {times values vdd in_rise in_fall} {
    require_list clock_ramps "supply and source edges" [list $vdd $in_rise $in_fall] 3
    if {$in_fall <= $in_rise} { error "behav::clock_ramps: the source falls at $in_fall s, not after its rise at $in_rise s" }
    set result {}
    foreach edge {rise fall} low [list $in_rise $in_fall] high [list $in_fall Inf] {
        set found {}
        foreach fraction {0.1 0.5 0.9} {
            set inside {}
            foreach time [measure::crossings $times $values [expr {$fraction * $vdd}] $edge] {
                if {$time > $low && $time < $high} { lappend inside $time }
            }
            if {[llength $inside] != 1} {
                error "behav::clock_ramps: [llength $inside] ${edge}s through [expr {100 * $fraction}]% where one was due"
            }
            lappend found [lindex $inside 0]
        }
        lassign $found ten half ninety
        set length [expr {1.25 * abs($ninety - $ten)}]
        dict set result ${edge}_delay [expr {$half - $length / 2 - $low}]
        dict set result $edge $length
    }
    return $result
}

# Time from START until VALUES first come within 1/e of their deviation at START from FINAL, at
# least 1 ns (a lag the model can hold)
proc behav::settling_time {times values start final} {
    require_list settling_time times $times 2
    require_list settling_time values $values 2
    set index [lsearch -bisect -real $times $start]
    if {$index < 0} { error "behav::settling_time: the samples begin after $start s" }
    set deviation [expr {[lindex $values $index] - $final}]
    set limit [expr {abs($deviation) * exp(-1.0)}]
    foreach time [lrange $times $index end] value [lrange $values $index end] {
        if {abs($value - $final) <= $limit} { return [expr {max($time - $start, 1e-9)}] }
    }
    error "behav::settling_time: the values never come within 1/e of their first deviation"
}

# Preset resistance from a settling of vctrl toward vpreset: TIMES and VALUES from START on, FINAL
# the level it settles to, CINT the capacitance it charges. ln |v - FINAL| is fitted by least squares
# over the samples where the deviation lies between 0.8 and 0.2 of the one at START, which leaves out
# the switch's turn-on and the flat tail. Returns the time constant over CINT.
proc behav::preset_resistance {times values start final cint} {
    require_list preset_resistance times $times 2
    require_list preset_resistance values $values 2
    require_list preset_resistance "final and cint" [list $final $cint] 2
    if {[llength $times] != [llength $values]} {
        error "behav::preset_resistance: [llength $times] times but [llength $values] values"
    }
    if {$cint <= 0} { error "behav::preset_resistance: capacitance $cint is not positive" }
    set index [lsearch -bisect -real $times $start]
    if {$index < 0} { error "behav::preset_resistance: the samples begin after $start s" }
    set first [expr {abs([lindex $values $index] - $final)}]
    if {$first <= 0} { error "behav::preset_resistance: vctrl starts at its final level" }
    set count 0
    set st 0.0; set sy 0.0; set stt 0.0; set sty 0.0
    foreach time [lrange $times $index end] value [lrange $values $index end] {
        set deviation [expr {abs($value - $final)}]
        if {$deviation > 0.8 * $first} continue
        if {$deviation < 0.2 * $first} break
        set y [expr {log($deviation)}]
        set st [expr {$st + $time}]
        set sy [expr {$sy + $y}]
        set stt [expr {$stt + $time * $time}]
        set sty [expr {$sty + $time * $y}]
        incr count
    }
    if {$count < 5} { error "behav::preset_resistance: $count samples between 0.8 and 0.2 of the first deviation" }
    set slope [expr {($count * $sty - $st * $sy) / ($count * $stt - $st * $st)}]
    if {!($slope < 0)} { error "behav::preset_resistance: vctrl does not settle toward $final" }
    return [expr {-1.0 / ($slope * $cint)}]
}

# Preset resistance of the filter at VPRESET: the filter alone with preset raised at 1 ns, vctrl
# starting 100 mV below vpreset in one copy and 100 mV above in another. C_int is CINT, as the fit
# measured it. Returns the mean of the two resistances.
proc behav::preset_settling {vpreset cint} {
    set lines [list "* preset settling of the filter" [sim::header] [sim::cells lf]]
    lappend lines ".options method=trap rshunt=1e10" "vdd vdd 0 {vdd}" "vlevel vpreset 0 $vpreset"
    lappend lines "vpreset preset 0 pwl(0 0 1n 0 1.02n {vdd})" "vpresetb presetb 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)"
    lappend lines "xlow vdd 0 low vpreset preset presetb lf" "xhigh vdd 0 high vpreset preset presetb lf"
    lappend lines "cw_low low 0 {cwire*cpass}" "cw_high high 0 {cwire*cpass}"
    lappend lines ".ic v(low)=[expr {$vpreset - 0.1}] v(high)=[expr {$vpreset + 0.1}]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "tran 20p 200n 0 20p uic"
    lappend lines "wrdata preset_settling.txt v(low) v(high)" [sim::end_marker] ".endc" ".end"
    sim::run preset[next_run] [join $lines \n]
    set table [measure::read_table [file join $sim::folder preset_settling.txt]]
    set resistances {}
    foreach name {v(low) v(high)} {
        if {[catch {preset_resistance [dict get $table time] [dict get $table $name] 1.02e-9 $vpreset $cint} resistance]} {
            sim::fail "preset from $name: $resistance"
        }
        lappend resistances $resistance
    }
    return [expr {([lindex $resistances 0] + [lindex $resistances 1]) / 2.0}]
}

# Currents of the pump and its bleed DAC into vctrl held at LEVEL, with IBIAS into its bias input,
# by operating point: idle, up, dn, trim +15 and trim -16
proc behav::pump_currents {level ibias} {
    set lines [list "* pump and bleed currents at vctrl $level" [sim::header] [sim::cells cp]]
    lappend lines ".options rshunt=1e10" "vdd vdd 0 {vdd}" "isource vdd ibias dc $ibias"
    lappend lines "xcp vdd 0 up upb dn dnb vctrl ibias [join $sim::bleed_nets] cp" "vforce vctrl 0 $level"
    foreach net {up upb dn dnb} { lappend lines "v$net $net 0 0" }
    lappend lines [sim::bleed_sources 0] "cw_ibias ibias 0 {cwire*cpass}" ".control"

    # static levels of each step: up, dn and the trim code (+15 all sources, -16 all sinks)
    set steps {idle {0 0 0} up {1 0 0} dn {0 1 0} source {0 0 15} sink {0 0 -16}}
    set vdd [sim::param vdd]
    dict for {name levels} $steps {
        lassign $levels up dn code
        lappend lines "alter vup dc = [expr {$up * $vdd}]" "alter vupb dc = [expr {(1 - $up) * $vdd}]"
        lappend lines "alter vdn dc = [expr {$dn * $vdd}]" "alter vdnb dc = [expr {(1 - $dn) * $vdd}]"
        foreach net $sim::bleed_nets bit [sim::bleed_bits $code] { lappend lines "alter v$net dc = [expr {$bit * $vdd}]" }
        lappend lines "op" "let current_$name = i(vforce)" "echo current_$name = \$&current_$name"
    }

    # compliance: up alone from LEVEL toward vdd, dn alone from LEVEL toward ground, 50 mV apart
    set walks [dict create up {} dn {}]
    for {set step 1} {$level + 0.05 * $step < $vdd - 0.01} {incr step} { dict lappend walks up [format %.3f [expr {$level + 0.05 * $step}]] }
    for {set step 1} {$level - 0.05 * $step > 0.01} {incr step} { dict lappend walks dn [format %.3f [expr {$level - 0.05 * $step}]] }
    foreach {name up dn} {up 1 0 dn 0 1} {
        foreach net $sim::bleed_nets bit [sim::bleed_bits 0] { lappend lines "alter v$net dc = [expr {$bit * $vdd}]" }
        lappend lines "alter vup dc = [expr {$up * $vdd}]" "alter vupb dc = [expr {(1 - $up) * $vdd}]"
        lappend lines "alter vdn dc = [expr {$dn * $vdd}]" "alter vdnb dc = [expr {(1 - $dn) * $vdd}]"
        set index 0
        foreach point [dict get $walks $name] {
            lappend lines "alter vforce dc = $point" "op" "let walk_${name}_$index = i(vforce)" "echo walk_${name}_$index = \$&walk_${name}_$index"
            incr index
        }
    }
    lappend lines [sim::end_marker] ".endc" ".end"
    set log [sim::run pump[next_run] [join $lines \n]]

    # i(vforce) is the current into the forcing source, so a current into vctrl reads positive
    set currents {}
    foreach name [dict keys $steps] { dict set currents $name [sim::meas $log current_$name] }
    set idle [dict get $currents idle]
    set result [dict create i_up [expr {[dict get $currents up] - $idle}] i_dn [expr {$idle - [dict get $currents dn]}] \
        i_bleed_zero $idle i_bleed_source [expr {([dict get $currents source] - $idle) / 15.0}] \
        i_bleed_sink [expr {($idle - [dict get $currents sink]) / 16.0}]]
    foreach key {i_up i_dn i_bleed_source i_bleed_sink} {
        if {[dict get $result $key] <= 0} { sim::fail "pump at vctrl $level: $key is [dict get $result $key] A, not positive" }
    }

    # each current's compliance limit: where it falls to half its value at LEVEL
    set ups [list [dict get $result i_up]]
    set dns [list [dict get $result i_dn]]
    set index 0
    foreach point [dict get $walks up] { lappend ups [expr {[sim::meas $log walk_up_$index] - $idle}]; incr index }
    set index 0
    foreach point [dict get $walks dn] { lappend dns [expr {$idle - [sim::meas $log walk_dn_$index]}]; incr index }
    dict set result v_top [compliance [concat $level [dict get $walks up]] $ups $vdd]
    dict set result v_bottom [compliance [concat $level [dict get $walks dn]] $dns 0.0]
    return $result
}

# Level where CURRENTS, taken at LEVELS walking away from the middle of the range, first fall under
# half the first one, interpolated. A current that holds over the whole walk gives BEYOND.
proc behav::compliance {levels currents beyond} {
    require_list compliance levels $levels 2
    require_list compliance currents $currents 2
    if {[llength $levels] != [llength $currents]} { error "behav::compliance: [llength $levels] levels but [llength $currents] currents" }
    set half [expr {[lindex $currents 0] / 2.0}]
    if {$half <= 0} { error "behav::compliance: the first current is not positive" }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set current [lindex $currents $index]
        if {$current < $half} {
            set previous [lindex $currents $index-1]
            set level [lindex $levels $index-1]
            set next [lindex $levels $index]
            return [expr {$level + ($previous - $half) * ($next - $level) / ($previous - $current)}]
        }
    }
    return $beyond
}

# C_int from the filter's admittance at 1 MHz with vctrl held at LEVEL
proc behav::integrating_capacitance {level} {
    set lines [list "* C_int at vctrl $level" [sim::header] [sim::cells lf]]
    lappend lines ".options rshunt=1e10" "vdd vdd 0 {vdd}" "vforce vctrl 0 dc $level ac 1" "vlevel vpreset 0 $level"
    lappend lines "vpreset preset 0 0" "vpresetb presetb 0 {vdd}" "xlf vdd 0 vctrl vpreset preset presetb lf"
    lappend lines ".control" "op" "ac lin 1 1meg 1meg" "let cap = abs(imag(i(vforce))) / (2 * 3.14159265358979 * 1e6)"
    lappend lines "echo cap = \$&cap" [sim::end_marker] ".endc" ".end"
    set value [sim::meas [sim::run cint[next_run] [join $lines \n]] cap]
    if {$value <= 0} { sim::fail "C_int reads $value F" }
    return $value
}

# Input to mux_p delays of the injection mux, through the fb path (sel low) and the reference path
# (sel high), each from a rising input at half swing. The line loads mux_p.
proc behav::mux_delays {} {
    set lines [list "* injection mux delays" [sim::header] [sim::cells {injmux dlstage capbank}] [sim::parents dline]]
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" [levels b 16] "vforce vctrl 0 0.35"
    foreach {net points} {
        fb_p "0 0 0.5n 0 0.51n {vdd}" fb_n "0 {vdd} 0.5n {vdd} 0.51n 0"
        ref "0 0 1n 0 1.01n {vdd}" refb "0 {vdd} 1n {vdd} 1.01n 0"
        sel "0 0 0.75n 0 0.77n {vdd}" selb "0 {vdd} 0.75n {vdd} 0.77n 0"} {
        lappend lines "v${net}_source ${net}_source 0 pwl($points)" "r$net ${net}_source $net {200*rpass}"
    }
    lappend lines "xmux vdd 0 fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend lines "xline vdd 0 mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    foreach net {mux_p mux_n ring_p ring_n} { lappend lines "cw_$net $net 0 {cwire*cpass}" }
    set half "{vdd/2}"
    set half [expr {[sim::param vdd] / 2}]
    lappend lines ".control" "tran 1p 1.2n 0 1p uic" \
        "meas tran delay_fb trig v(fb_p) val=$half rise=1 targ v(mux_p) val=$half rise=1 td=0.4n" \
        "meas tran delay_ref trig v(ref) val=$half rise=1 targ v(mux_p) val=$half rise=1 td=0.9n" \
        [sim::end_marker] ".endc" ".end"
    set log [sim::run mux[next_run] [join $lines \n]]
    set result [dict create t_mux_fb [sim::meas $log delay_fb] t_mux_ref [sim::meas $log delay_ref]]
    dict for {key value} $result {
        if {$value <= 0 || $value > 100e-12} { sim::fail "mux delay $key reads $value s" }
    }
    return $result
}

# Setting of the reference buffer's ramp capacitor at N: 4 n4 + 2 n1 + n0, the bits that switch it
proc behav::ramp_code {n} {
    if {![string is integer -strict $n] || $n < 0 || $n > 31} { error "behav::ramp_code: \"$n\" is not an N of five bits" }
    return [expr {(($n >> 4) & 1) * 4 + (($n >> 1) & 1) * 2 + ($n & 1)}]
}

# Delays of one reference buffer from one rise (IN_RISE) and one fall (IN_FALL) of ref_in. EDGES maps
# ref_rise, ref_fall, pre_rise, pre_fall, clk_rise and clk_fall to the output's crossings, exactly one
# each. ref and clk_ref must rise inside ref_in's high phase and fall after it, and pre must rise and
# fall inside it, before ref rises. Returns t_ref_rise, t_ref_fall, t_clk_rise and t_clk_fall, each
# from the ref_in edge of the same direction, and t_pre_start and t_pre_end, both from ref_in's rise.
proc behav::refbuf_timing {in_rise in_fall edges} {
    require_list refbuf_timing "ref_in edges" [list $in_rise $in_fall] 2
    if {$in_fall <= $in_rise} { error "behav::refbuf_timing: ref_in falls at $in_fall s, not after its rise at $in_rise s" }
    foreach key {ref_rise ref_fall pre_rise pre_fall clk_rise clk_fall} {
        if {![dict exists $edges $key]} { error "behav::refbuf_timing: no $key edges" }
        set found [dict get $edges $key]
        if {[llength $found] != 1} { error "behav::refbuf_timing: [llength $found] $key edges where one was due" }
        require_list refbuf_timing $key $found 1
        set $key [lindex $found 0]
    }
    foreach {key low high} [list ref_rise $in_rise $in_fall clk_rise $in_rise $in_fall pre_rise $in_rise $ref_rise \
            pre_fall $pre_rise $ref_rise ref_fall $in_fall Inf clk_fall $in_fall Inf] {
        if {!([set $key] > $low && [set $key] < $high)} {
            error "behav::refbuf_timing: $key at [set $key] s lies outside $low to $high s"
        }
    }
    return [dict create t_ref_rise [expr {$ref_rise - $in_rise}] t_ref_fall [expr {$ref_fall - $in_fall}] \
        t_clk_rise [expr {$clk_rise - $in_rise}] t_clk_fall [expr {$clk_fall - $in_fall}] \
        t_pre_start [expr {$pre_rise - $in_rise}] t_pre_end [expr {$pre_fall - $in_rise}]]
}

# Lines of one reference buffer for the block runs, its nets named with SUFFIX: ref_in in, the ramp
# setting CODE on n4, n1 and n0, and eight units like the bias's ramp copy on iramp with their gates on
# the node gate. LOADS lists nets (ref, refb, pre) with the fins of a stand-in gate input on each, up and
# down. clk_ref carries the bias's clock inputs and a logic input.
proc behav::refbuf_instance {suffix code loads} {
    set bits [lmap bit {0 1 2} { expr {($code >> $bit) & 1 ? "vdd" : "0"} }]
    set lines [list "xref$suffix vdd 0 ref_in ref$suffix refb$suffix clk$suffix iramp$suffix [join $bits] pre$suffix refbuf"]
    for {set unit 1} {$unit <= 8} {incr unit} { lappend lines "Nramp${suffix}_$unit iramp$suffix gate vdd vdd pmos_lvt l=100n nfin=8" }
    foreach {net up down} [concat $loads {clk 3 2}] {
        lappend lines "Nload_up_$net$suffix load_$net$suffix $net$suffix vdd vdd pmos_lvt l=20n nfin=$up" \
            "Nload_dn_$net$suffix load_$net$suffix $net$suffix 0 0 nmos_lvt l=20n nfin=$down" \
            "cw_load_$net$suffix load_$net$suffix 0 {cwire*cpass}"
    }
    foreach net {ref refb pre clk iramp} { lappend lines "cw_$net$suffix $net$suffix 0 {cwire*cpass}" }
    lappend lines "Nlogic_up$suffix logic$suffix clk$suffix vdd vdd pmos_rvt l=20n nfin=3" \
        "Nlogic_dn$suffix logic$suffix clk$suffix 0 0 nmos_rvt l=20n nfin=3" "cw_logic$suffix logic$suffix 0 {cwire*cpass}"
    return $lines
}

# Reference buffer delays at each of the eight settings of its ramp capacitor (behav::ramp_code), one
# buffer a setting, from one rise and one fall of ref_in through 200 ohm with 20 ps edges. Each ramp
# is charged by eight units like the bias's ramp copy, their gates held at GATE, the level at which
# the bias settles (behav::bias_settling), so the ramp sees the core's current and the drain
# capacitance that the units add at turn-on. Each output carries gate inputs like its loads in the
# core: the mux and the PFD on ref, the mux on refb, the counter's force gate on pre, and the bias's
# clock inputs and a logic input on clk_ref. The run starts from ref_in low, where the ramp sits reset
# as it does after every low phase (a second period read the same delays within 0.01 ps at tt). It
# runs at a 1 ps step: at 2 ps (delays within 0.25 ps of the 1 ps run's at tt, 60% of the CPU) the run
# at ff stopped with "Timestep too small" 120 ps after ref_in's rise. ref_in stays high for 0.8 ns, not
# the reference's 2 ns, to halve the transient: every output has switched 150 ps after the rise, and the
# delays read the same within 0.0001 ps at tt, ss and ff as with the whole half period. Returns the delays of
# behav::refbuf_timing with the suffix _CODE for ref's and pre's, which move with the ramp, and the
# means over the eight for t_pre_start and clk_ref's.
proc behav::refbuf_delays {gate} {
    require_list refbuf_delays "gate level" [list $gate] 1
    set lines [list "* reference buffer delays" [sim::header] [sim::cells refbuf]]
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "vgate gate 0 $gate"
    lappend lines "vsource source 0 pulse(0 {vdd} 0.2n 20p 20p 0.78n 4n)" "rsource source ref_in {200*rpass}" "cw_ref_in ref_in 0 {cwire*cpass}"
    set vectors {v(ref_in)}
    for {set code 0} {$code < 8} {incr code} {
        lappend lines {*}[refbuf_instance $code $code {ref 6 6 refb 4 4 pre 1 2}]
        lappend vectors v(ref$code) v(pre$code) v(clk$code)
    }
    lappend lines ".save [join $vectors]" ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p 1.2n 0 1p"
    lappend lines "wrdata refbuf_delays.txt [join $vectors]" [sim::end_marker] ".endc" ".end"
    sim::run refbuf[next_run] [join $lines \n]
    set table [measure::read_table [file join $sim::folder refbuf_delays.txt]]
    set time [dict get $table time]
    set half [expr {[sim::param vdd] / 2}]
    set in_rise [measure::crossings $time [dict get $table v(ref_in)] $half rise]
    set in_fall [measure::crossings $time [dict get $table v(ref_in)] $half fall]
    if {[llength $in_rise] != 1 || [llength $in_fall] != 1} { sim::fail "reference buffer delays: ref_in crosses $in_rise and $in_fall" }
    set result {}
    set shared {}
    for {set code 0} {$code < 8} {incr code} {
        set edges {}
        foreach {net key} {ref ref pre pre clk clk} {
            foreach direction {rise fall} {
                dict set edges ${key}_$direction [measure::crossings $time [dict get $table v($net$code)] $half $direction]
            }
        }
        if {[catch {refbuf_timing [lindex $in_rise 0] [lindex $in_fall 0] $edges} timing]} {
            sim::fail "reference buffer delays, ramp code $code: $timing"
        }
        foreach key {t_ref_rise t_ref_fall t_pre_end} { dict set result ${key}_$code [format %.6e [dict get $timing $key]] }
        foreach key {t_pre_start t_clk_rise t_clk_fall} { dict lappend shared $key [dict get $timing $key] }
    }
    dict for {key values} $shared { dict set result $key [format %.6e [expr {[tcl::mathop::+ {*}$values] / 8.0}]] }
    return $result
}

# Time from ref_in's rise at IN_RISE to the fall of mux_p by which force ends a late ring's last high
# phase. mux_p must be high and sel low at IN_RISE (their last crossings before it a rise and a fall),
# and sel must rise after IN_RISE and before that fall of mux_p, the first after IN_RISE.
proc behav::force_cut {in_rise mux_rises mux_falls sel_rises sel_falls} {
    require_list force_cut "ref_in rise" [list $in_rise] 1
    foreach {label values} [list "mux rises" $mux_rises "mux falls" $mux_falls "sel rises" $sel_rises "sel falls" $sel_falls] {
        require_list force_cut $label $values 1
    }
    set last_rise [tcl::mathfunc::max -Inf {*}[lmap time $mux_rises { expr {$time < $in_rise ? $time : [continue]} }]]
    set last_fall [tcl::mathfunc::max -Inf {*}[lmap time $mux_falls { expr {$time < $in_rise ? $time : [continue]} }]]
    if {!($last_rise > $last_fall)} { error "behav::force_cut: mux_p is not high when ref_in rises at $in_rise s" }
    set last_rise [tcl::mathfunc::max -Inf {*}[lmap time $sel_rises { expr {$time < $in_rise ? $time : [continue]} }]]
    set last_fall [tcl::mathfunc::max -Inf {*}[lmap time $sel_falls { expr {$time < $in_rise ? $time : [continue]} }]]
    if {!($last_fall > $last_rise)} { error "behav::force_cut: sel is not low when ref_in rises at $in_rise s" }
    set cut [lindex [lsort -real [lmap time $mux_falls { expr {$time > $in_rise ? $time : [continue]} }]] 0]
    if {$cut eq ""} { error "behav::force_cut: mux_p never falls after ref_in rises at $in_rise s" }
    set set [lmap time $sel_rises { expr {$time > $in_rise && $time < $cut ? $time : [continue]} }]
    if {![llength $set]} { error "behav::force_cut: mux_p falls at $cut s without sel rising first" }
    return [expr {$cut - $in_rise}]
}

# Cut of a late ring's last high phase: ref_in to the fall of mux_p through force, with the reference
# buffer at N = 16's setting (its ramp as in behav::refbuf_delays, gates at GATE) driving the select
# counter's pre and the mux, and the mux loading the line at band 16 and vctrl 0.35 V. The counter is
# first released with injection off and the ring's fb_p high, then inj_en is latched while fb_p is low,
# and fb_p rises again, so that mux_p is high with sel low when ref_in rises at 0.8 ns. A 2 ps step
# moved the cut by 0.24, 0.14 and 0.40 ps from a 1 ps run's at tt, ss and ff. Returns t_cut.
proc behav::force_delay {gate} {
    require_list force_delay "gate level" [list $gate] 1
    set lines [list "* force of the select counter" [sim::header] [sim::cells {refbuf selcnt injmux dlstage capbank}] [sim::parents dline]]
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "vgate gate 0 $gate" [levels b 16] [levels n 16] "vforce vctrl 0 0.35"
    foreach {net points} {
        rstb "0 0 0.1n 0 0.11n {vdd}" inj_en "0 0 0.2n 0 0.21n {vdd}"
        fb_p "0 {vdd} 0.3n {vdd} 0.31n 0 0.5n 0 0.51n {vdd}" fb_n "0 0 0.3n 0 0.31n {vdd} 0.5n {vdd} 0.51n 0"
        ref_in "0 0 0.8n 0 0.82n {vdd}"} {
        lappend lines "v${net}_source ${net}_source 0 pwl($points)" "r$net ${net}_source $net {200*rpass}"
    }
    lappend lines {*}[refbuf_instance "" [ramp_code 16] {ref 2 2}]
    lappend lines "xcnt vdd 0 fb_p mux_p inj_en n0 n1 n2 n3 n4 rstb sel selb gate pre selcnt"
    lappend lines "xmux vdd 0 fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend lines "xline vdd 0 mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    foreach net {ref_in mux_p mux_n ring_p ring_n sel selb gate} { lappend lines "cw_$net $net 0 {cwire*cpass}" }
    lappend lines ".save v(ref_in) v(mux_p) v(sel)" ".control" "set wr_singlescale" "set wr_vecnames" "tran 2p 1.05n 0 2p"
    lappend lines "wrdata force_delay.txt v(ref_in) v(mux_p) v(sel)" [sim::end_marker] ".endc" ".end"
    sim::run force[next_run] [join $lines \n]
    set table [measure::read_table [file join $sim::folder force_delay.txt]]
    set time [dict get $table time]
    set half [expr {[sim::param vdd] / 2}]
    set in_rise [measure::crossings $time [dict get $table v(ref_in)] $half rise]
    if {[llength $in_rise] != 1} { sim::fail "force of the select counter: ref_in rises at $in_rise" }
    set crossings {}
    foreach net {mux_p sel} {
        foreach direction {rise fall} { lappend crossings [measure::crossings $time [dict get $table v($net)] $half $direction] }
    }
    if {[catch {force_cut [lindex $in_rise 0] {*}$crossings} cut]} { sim::fail "force of the select counter: $cut" }
    return [dict create t_cut [format %.6e $cut]]
}

# Arbiter offset and reset time of the PFD. One run makes a compare every nanosecond with the fb
# edge OFFSETS away from the ref edge (fb first is negative). early is read before each next
# compare, and the offset is where it flips, interpolated between the two compares around it.
# Returns t_arbiter (fb minus ref at the flip) and t_reset (overlap of up and dn at the smallest offset).
proc behav::detector {{offsets {-6e-12 -3e-12 -1.5e-12 -0.75e-12 -0.25e-12 0.25e-12 0.75e-12 1.5e-12 3e-12 6e-12}}} {
    set lines [list "* PFD arbiter offset" [sim::header] [sim::cells pfd]]
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "ven_source en 0 pwl(0 0 0.5n 0 0.52n {vdd})"
    set ref "0 0"
    set fb "0 0"
    set gate "0 0"
    set index 0
    foreach offset $offsets {
        set time [expr {1e-9 + $index * 1e-9}]
        foreach {name at} [list ref $time fb [expr {$time + $offset}]] {
            append $name [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" [expr {$at - 5e-12}] [expr {$at + 5e-12}] \
                [expr {$at + 0.4e-9}] [expr {$at + 0.41e-9}]]
        }
        append gate [format " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" [expr {$time - 0.2e-9}] [expr {$time - 0.19e-9}] \
            [expr {$time + 0.2e-9}] [expr {$time + 0.21e-9}]]
        incr index
    }
    foreach name {ref fb gate} {
        lappend lines "v${name}_source ${name}_source 0 pwl([set $name])" "r$name ${name}_source $name {200*rpass}"
    }
    lappend lines "xpfd vdd 0 ref fb gate en up upb dn dnb early pfd"

    # pump switch gates on the outputs, and a logic input on early
    foreach {net fins} {up 8 upb 8 dn 4 dnb 4 early 3} {
        lappend lines "Nload_p_$net load_$net $net vdd vdd pmos_lvt l=20n nfin=$fins" "Nload_n_$net load_$net $net 0 0 nmos_lvt l=20n nfin=$fins"
        lappend lines "cw_$net $net 0 {cwire*cpass}" "cw_load_$net load_$net 0 {cwire*cpass}"
    }
    set half [expr {[sim::param vdd] / 2}]
    set measures {}
    set index 0
    foreach offset $offsets {
        set time [expr {1e-9 + $index * 1e-9}]
        lappend measures [format "meas tran early_%d find v(early) at=%.6e" $index [expr {$time + 0.7e-9}]]
        incr index
    }
    set closest 0
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        if {abs([lindex $offsets $index]) < abs([lindex $offsets $closest])} { set closest $index }
    }
    set from [expr {0.8e-9 + $closest * 1e-9}]
    foreach {name edge} {up_rise rise up_fall fall} { lappend measures "meas tran $name when v(up)=$half $edge=1 td=$from" }
    foreach {name edge} {dn_rise rise dn_fall fall} { lappend measures "meas tran $name when v(dn)=$half $edge=1 td=$from" }
    lappend lines ".control" "tran 1p [format %.6e [expr {1.5e-9 + [llength $offsets] * 1e-9}]] 0 2p" {*}$measures [sim::end_marker] ".endc" ".end"
    set log [sim::run detector[next_run] [join $lines \n]]
    set decisions {}
    for {set index 0} {$index < [llength $offsets]} {incr index} {
        lappend decisions [expr {[sim::meas $log early_$index] > $half}]
    }
    return [dict create t_arbiter [flip $offsets $decisions] t_reset [expr {min([sim::meas $log up_fall], [sim::meas $log dn_fall]) \
        - max([sim::meas $log up_rise], [sim::meas $log dn_rise])}]]
}

# Offset where decisions (1 = early) turn from 1 to 0 over rising offsets: the midpoint of the pair
# around the flip. Decisions that flip back, or never flip, fail.
proc behav::flip {offsets decisions} {
    require_list flip offsets $offsets 2
    if {[llength $offsets] != [llength $decisions]} { error "behav::flip: [llength $offsets] offsets but [llength $decisions] decisions" }
    set found ""
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        set before [lindex $decisions $index-1]
        set after [lindex $decisions $index]
        if {$before ni {0 1} || $after ni {0 1}} { error "behav::flip: decisions must be 0 or 1, got \"$before\" and \"$after\"" }
        if {[lindex $offsets $index] <= [lindex $offsets $index-1]} { error "behav::flip: offsets must rise" }
        if {$before == $after} continue
        if {$before == 0 || $found ne ""} { error "behav::flip: early does not turn once from 1 to 0 over the offsets (decisions $decisions)" }
        set found [expr {([lindex $offsets $index-1] + [lindex $offsets $index]) / 2.0}]
    }
    if {$found eq ""} { error "behav::flip: early never turns over the offsets (decisions $decisions)" }
    return $found
}

# Band the logic's search keeps at VCTRL from a table: from the top bit down, a trial keeps its
# bit while it runs at least (4N + 1) / 4N of N times fref
proc behav::search_band {fit n vctrl {fref 250e6}} {
    set threshold [expr {$n * $fref * (4.0 * $n + 1) / (4.0 * $n)}]
    set band 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        if {[table_frequency $fit $trial $vctrl] >= $threshold} { set band $trial }
    }
    return $band
}

# Table of 32 tuning curves. CURVES maps each fully measured band to its frequencies at the
# vctrl points, and ANCHORS maps bands 0, 16 and 31 (and any others) to their frequency at vctrl
# LEVEL. Every other band runs at LEVEL as a quadratic in the band through the periods of bands 0,
# 16 and 31, and its curve has the mean shape in ln f of the measured curves (flat without any).
# Returns the table as behav::params_text wants it.
proc behav::tuning_table {curves anchors level} {
    variable points
    foreach band {0 16 31} {
        if {![dict exists $anchors $band]} { error "behav::tuning_table: band $band was not measured at $level V" }
    }
    require_list tuning_table "anchor frequencies" [dict values $anchors] 3
    require_list tuning_table level [list $level] 1
    dict for {band curve} $curves {
        require_list tuning_table "frequencies of band $band" $curve [llength $points]
        if {[llength $curve] != [llength $points]} {
            error "behav::tuning_table: band $band has [llength $curve] frequencies, not [llength $points]"
        }
    }

    # mean shape of the measured curves, in ln f against the value at LEVEL
    set shape [lrepeat [llength $points] 0.0]
    if {[dict size $curves]} {
        set sums [lrepeat [llength $points] 0.0]
        dict for {band curve} $curves {
            set reference [expr {log([curve_frequency $points $curve $level])}]
            set sums [lmap sum $sums value $curve { expr {$sum + log($value) - $reference} }]
        }
        set shape [lmap sum $sums { expr {$sum / [dict size $curves]} }]
    }

    set table {}
    lassign [lmap known {0 16 31} { expr {1.0 / [dict get $anchors $known]} }] p0 p16 p31
    for {set band 0} {$band < 32} {incr band} {
        if {[dict exists $curves $band]} {
            lappend table [dict get $curves $band]
            continue
        }
        if {[dict exists $anchors $band]} {
            set frequency [dict get $anchors $band]
        } else {
            # Lagrange quadratic through bands 0, 16 and 31
            set frequency [expr {1.0 / ($p0 * ($band - 16) * ($band - 31) / (16.0 * 31.0) \
                - $p16 * $band * ($band - 31) / (16.0 * 15.0) + $p31 * $band * ($band - 16) / (31.0 * 15.0))}]
        }
        lappend table [lmap offset $shape { expr {$frequency * exp($offset)} }]
    }
    return [dict create points $points curves $table]
}

# Middle of the fine range, the level of the block measurements
proc behav::middle {} { return [lindex $behav::points [expr {[llength $behav::points] / 2}]] }

# Every block but the ring: bias settling, reference buffer, force, pump, bleed, C_int, preset, mux
# and detector, in the middle of the fine range. BIAS, a result of behav::bias_settling, stands in for its
# own run when given. Returns a fit without its table.
proc behav::fit_blocks {{bias ""}} {
    set middle [middle]
    set fit [constants]
    if {$bias eq ""} { set bias [bias_settling] }
    dict set fit vpreset [dict get $bias vpreset]
    dict set fit tau_bias [dict get $bias tau_bias]
    dict set fit tau_vpreset [dict get $bias tau_vpreset]
    dict set fit ibias [dict get $bias ibias]
    set gate [lindex [dict get $bias nodes gate] 0]
    set fit [dict merge $fit [refbuf_delays $gate] [force_delay $gate]]
    set fit [dict merge $fit [pump_currents $middle [dict get $bias ibias]] [mux_delays] [detector]]
    dict set fit cint [integrating_capacitance $middle]
    dict set fit r_preset [format %.6g [preset_settling [dict get $fit vpreset] [dict get $fit cint]]]

    # The model's force gate takes what the cut leaves after pre and the mux, less its other 3 ps
    set force [expr {[dict get $fit t_cut] - [dict get $fit t_pre_start] - [dict get $fit t_mux_fb] - 3e-12}]
    if {$force < 1e-12} { sim::fail [format "the cut of a late ring leaves %.3f ps for the model's force gate" [expr {$force * 1e12}]] }
    return $fit
}

# The whole fit at the corner: the blocks, the ring's tuning curves, then the calibration of the
# model ring. Bands 0, 16 and 31 are measured at vpreset, which is enough for the search, and the
# band that the search keeps for each of N_VALUES is measured at every point.
proc behav::fit {{n_values {14 15 16 17 18}}} {
    variable points
    if {![namespace exists ::ring]} { uplevel #0 [list source [file join $behav::root scripts ring.tcl]] }
    set fit [fit_blocks]
    set vpreset [dict get $fit vpreset]

    # Slowest band first, so that each run can be sized for the band before it: a band with
    # fewer capacitors never runs slower.
    set anchors {}
    set floor 2.1e9
    foreach band {31 16 0} {
        set frequency [ring::frequency $band $vpreset 16 $floor]
        dict set anchors $band $frequency
        set floor $frequency
    }

    # A band kept on the finished table that is not yet measured in full is measured and the
    # table made again. The middle point comes first and sizes the runs of the others. A ring
    # slower than a run's floor is run again at twice the length, so a floor costs time when it
    # is wrong, never accuracy.
    set curves {}
    set table [tuning_table $curves $anchors $vpreset]
    for {set round 0} {1} {incr round} {
        set missing {}
        foreach n $n_values {
            set band [search_band [dict create table $table] $n $vpreset]
            if {![dict exists $curves $band] && $band ni $missing} { lappend missing $band }
        }
        if {![llength $missing]} break
        if {$round == 3} { sim::fail "the kept bands still change after three rounds of ring runs ($missing)" }
        foreach band $missing {
            set middle [middle]
            set centre [ring::frequency $band $middle 16 [expr {0.8 * [curve_frequency $points [lindex [dict get $table curves] $band] $middle]}]]
            dict set curves $band [lmap level $points {
                expr {$level == $middle ? $centre : [ring::frequency $band $level 16 [expr {$level < $middle ? 0.75 * $centre : $centre}]]}
            }]
        }
        set table [tuning_table $curves $anchors $vpreset]
    }
    dict set fit table $table
    return [calibrate $fit]
}

# Loop runs of the fitted model

# Start of the loop at BAND and N: vctrl where the table runs at N times fref
proc behav::lock_vctrl {fit band n} { return [table_vctrl $fit $band [expr {$n * $behav::fref}]] }

# Reference rises from 4 ns, one a period, each moved by PHASE, a command prefix called with the
# rise's index and nominal time that returns a shift in seconds
proc behav::rises {count phase} {
    set period [expr {1.0 / $behav::fref}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {4e-9 + $index * $period}]
        lappend result [expr {$time + [{*}$phase $index $time]}]
    }
    return $result
}

proc behav::phase_step {at size index time} { return [expr {$index >= $at ? $size : 0.0}] }

# Sum of sines at TONES. A tone under 20 MHz gets AMPLITUDE times 20 MHz / f, at most five times:
# it hardly moves the compare's error, and the larger swing keeps its slow fit clear of the scatter.
proc behav::phase_tones {tones amplitude index time} {
    set shift 0.0
    foreach frequency $tones {
        set scale [expr {min(5.0, max(1.0, 20e6 / $frequency))}]
        set shift [expr {$shift + $scale * $amplitude * sin(2.0 * acos(-1.0) * $frequency * $time)}]
    }
    return $shift
}

# Loop gain from a phase step of the reference. The loop runs BEFORE compares from the table's lock
# point, the reference then moves late by SIZE (the ring's edge comes early), and AFTER compares
# follow. The step's compare holds the step itself; the error of the ones after it, and what is
# left of the start, decay by 1 - g each. Returns a dict of g, tau (compares) and the errors from the step on. A step
# of 80 ps keeps the response far above the settled loop's scatter of about 1 ps, while the early
# edge stays well inside the detector's linear range.
proc behav::step_gain {name fit band n {size 80e-12} {before 10} {after 24} {knobs ""} {vctrl ""}} {
    set count [expr {$before + $after + 2}]
    set rises [rises $count [list behav::phase_step [expr {$before + 1}] $size]]
    if {$vctrl eq ""} { set vctrl [lock_vctrl $fit $band $n] }
    set table [run $name "model loop, phase step of $size s, N $n, band $band" $fit \
        [dict create band $band n $n trim 0 vctrl $vctrl rises $rises stop [expr {[lindex $rises end] + 1e-9}] knobs $knobs]]
    set found [edges $table]
    set errors [injection_errors $fit $n [lrange [dict get $found ref] 1 end] [dict get $found ring]]
    if {[llength $errors] != $count - 1} { sim::fail "$name: [llength $errors] compares where [expr {$count - 1}] were due" }
    set ratio [step_ratio $errors $before]
    return [dict create g [expr {1.0 - $ratio}] tau [expr {-1.0 / log($ratio)}] errors [lrange $errors $before end]]
}

# Reference-to-output transfer at TONES (Hz, on a grid of 1/WINDOW), all run at once with
# AMPLITUDE each. The loop settles for SETTLE before the window opens; both edge lists are taken
# over the same window, from the first rise of the model's ref in it. clk_out rises about half an
# output period after ref, so no output edge comes near the window's ends.
proc behav::transfer_run {name fit band n tones window {amplitude 4e-12} {settle 100e-9} {knobs ""} {vctrl ""}} {
    variable fref
    set cycles [expr {round($window * $fref)}]
    set first [expr {round($settle * $fref)}]
    set count [expr {$first + $cycles + 2}]
    set rises [rises $count [list behav::phase_tones $tones $amplitude]]
    if {$vctrl eq ""} { set vctrl [lock_vctrl $fit $band $n] }
    set table [run $name "model loop, [llength $tones] tones of $amplitude s, N $n, band $band" $fit \
        [dict create band $band n $n trim 0 vctrl $vctrl rises $rises stop [expr {[lindex $rises end] + 1e-9}] knobs $knobs]]
    set found [edges $table]
    set ref [model_ref $fit $n [dict get $found ref]]
    set start [lindex $ref $first]
    set stop [lindex $ref [expr {$first + $cycles}]]
    if {$start eq "" || $stop eq ""} { sim::fail "$name: the run holds [llength $ref] reference rises, [expr {$first + $cycles + 1}] were due" }
    set window_ref [lrange $ref $first [expr {$first + $cycles - 1}]]
    set window_out [lmap edge [dict get $found out] { expr {$edge >= $start && $edge < $stop ? $edge : [continue]} }]
    if {[llength $window_out] != $n * $cycles} {
        sim::fail "$name: [llength $window_out] output rises in a window of $cycles reference cycles at N $n"
    }
    return [transfer $window_ref $window_out $fref $n $tones]
}

# Injection errors of the fitted model from the loop bench's own start, one a compare.
# SETTINGS is a dict:
#   band, n, trim   the loop bench's preset codes
#   vctrl           the start vctrl (or start_error, the first compare's error in seconds, ring
#                   early negative, from which the start vctrl follows through the table)
#   tuning          optional, the loop bench's own frequencies of that band as {vctrl Hz ...} at
#                   three levels; they replace the band's curve in the fit, so no ring run is repeated
#   fit             optional, a fit from behav::fit; without it the blocks are measured here, the
#                   ring only at the band given when tuning is missing
#   bias            optional, a result of behav::bias_settling for the blocks' fit
#   compares        optional, compares to run (40)
# The errors from the first compare on decay as in a phase step.
proc behav::step_errors {settings} {
    variable points
    foreach key {band n trim} {
        if {![dict exists $settings $key]} { error "behav::step_errors: no $key in the settings" }
    }
    set band [dict get $settings band]
    set n [dict get $settings n]
    set compares [expr {[dict exists $settings compares] ? [dict get $settings compares] : 40}]
    if {[dict exists $settings fit]} {
        set fit [dict get $settings fit]
    } else {
        set fit [band_fit $band $n [expr {[dict exists $settings tuning] ? [dict get $settings tuning] : ""}] \
            [expr {[dict exists $settings bias] ? [dict get $settings bias] : ""}]]
    }
    if {[dict exists $settings tuning] && [dict exists $settings fit]} {
        set table [dict get $fit table]
        dict set table curves [lreplace [dict get $table curves] $band $band [curve_at [dict get $settings tuning]]]
        dict set fit table $table
    }
    if {[dict exists $settings vctrl]} {
        set vctrl [dict get $settings vctrl]
    } elseif {[dict exists $settings start_error]} {
        # a ring early by e over N periods runs at N fref (1 - e fref)^-1
        set frequency [expr {$n * $behav::fref / (1.0 + [dict get $settings start_error] * $behav::fref)}]
        set vctrl [table_vctrl $fit $band $frequency]
    } else {
        error "behav::step_errors: the settings give neither vctrl nor start_error"
    }
    set rises [rises [expr {$compares + 1}] {behav::phase_step 0 0.0}]
    set table [run step_errors[next_run] "model loop from the loop bench's start, N $n, band $band" $fit \
        [dict create band $band n $n trim [dict get $settings trim] vctrl $vctrl rises $rises stop [expr {[lindex $rises end] + 1e-9}]]]
    set found [edges $table]
    set errors [injection_errors $fit $n [lrange [dict get $found ref] 1 end] [dict get $found ring]]
    if {[llength $errors] != $compares} { error "behav::step_errors: [llength $errors] compares where $compares were due" }
    return $errors
}

# Fit of a loop bench's model: the blocks measured at the corner (BIAS, a result of
# behav::bias_settling, stands in for the bias's run when given) and one tuning curve for every band,
# TUNING as {vctrl frequency} pairs when given (no ring run is repeated), else the ring of BAND at N run
# at each of the table's points; then the model ring's calibration
proc behav::band_fit {band n {tuning ""} {bias ""}} {
    variable points
    set fit [fit_blocks $bias]
    if {$tuning ne ""} {
        set curve [curve_at $tuning]
    } else {
        if {![namespace exists ::ring]} { uplevel #0 [list source [file join $behav::root scripts ring.tcl]] }
        set curve [lmap level $points { ring::frequency $band $level $n }]
    }
    dict set fit table [dict create points $points curves [lrepeat 32 $curve]]
    return [calibrate $fit]
}

# Frequencies at the table's points from {vctrl frequency} pairs, at least three, through the same
# curve as the table's
proc behav::curve_at {tuning} {
    require_list curve_at "tuning values" $tuning 6
    if {[llength $tuning] % 2} { error "behav::curve_at: tuning values must come in {vctrl frequency} pairs" }
    set pairs [lsort -real -index 0 [lmap {level frequency} $tuning { list $level $frequency }]]
    set levels [lmap pair $pairs { lindex $pair 0 }]
    set frequencies [lmap pair $pairs { lindex $pair 1 }]
    foreach value $frequencies { if {$value <= 0} { error "behav::curve_at: frequency $value is not positive" } }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] <= [lindex $levels $index-1]} { error "behav::curve_at: the vctrl levels must differ ($levels)" }
    }
    return [lmap level $behav::points { curve_frequency $levels $frequencies $level }]
}

# Tuning gain (1/f) df/dvctrl of the table at one band and vctrl, by a difference over 2 mV
proc behav::table_kappa {fit band vctrl} {
    set high [table_frequency $fit $band [expr {$vctrl + 1e-3}]]
    set low [table_frequency $fit $band [expr {$vctrl - 1e-3}]]
    return [expr {log($high / $low) / 2e-3}]
}

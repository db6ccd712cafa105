# Made-up waveforms for the measurement tests

namespace eval waves {}

# Table of piecewise-linear columns, sampled at every corner of every column. POINTS is a list of
# column name and {time value time value ...}, times rising; a column holds its last value.
proc waves::points_table {points} {
    set corners {}
    foreach {name list} $points {
        foreach {time value} $list { lappend corners $time }
    }
    set times [lsort -real -unique $corners]
    set table [dict create names [concat time [dict keys $points]] time $times]
    foreach {name list} $points {
        dict set table $name [sample $list $times]
    }
    return $table
}

# Columns that switch between levels: name, starting level and {time level} edges. Each edge
# ramps over 4 ps centred on its time, so it crosses mid-way between its levels at that time.
proc waves::table {signals} {
    set points {}
    foreach {name level edges} $signals {
        set list [list 0 $level]
        foreach edge [lsort -real -index 0 $edges] {
            lassign $edge time to
            lappend list [expr {$time - 2e-12}] $level [expr {$time + 2e-12}] $to
            set level $to
        }
        lappend points $name $list
    }
    return [points_table $points]
}

# Values of piecewise-linear points at rising times
proc waves::sample {points times} {
    set values {}
    set index 0
    set last [expr {[llength $points] - 2}]
    foreach time $times {
        while {$index < $last && [lindex $points [expr {$index + 2}]] <= $time} { incr index 2 }
        lassign [lrange $points $index [expr {$index + 3}]] t0 v0 t1 v1
        if {$index >= $last || $time <= $t0} {
            lappend values $v0
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Edges {time level} of a clock: rises at START + k PERIOD while before STOP, each high for HIGH
proc waves::clock {start period high stop {level 0.7}} {
    set edges {}
    for {set k 0} {$start + $k * $period < $stop} {incr k} {
        set rise [expr {$start + $k * $period}]
        lappend edges [list $rise $level] [list [expr {$rise + $high}] 0]
    }
    return $edges
}

# Unit tests of the trim sweep's flip and zero finding

source [file join [file dirname [info script]] .. scripts measure.tcl]

# Early flips

check flip_down {measure::flip_point {-9 -8 -7 -6 -5} {0 0 0 1 1}} {-6.5 1.0} 1e-12
check flip_up {measure::flip_point {-9 -8 -7 -6 -5} {1 1 0 0 0}} {-7.5 1.0} 1e-12
check flip_wide {measure::flip_point {-12 -8 -4 0 4} {0 0 0 0 1}} {2.0 4.0} 1e-12
check flip_first_pair {measure::flip_point {-2 -1} {1 0}} {-1.5 1.0} 1e-12
check_error flip_none {measure::flip_point {-9 -8 -7} {1 1 1}} "*changes 0 times*"
check_error flip_twice {measure::flip_point {-9 -8 -7 -6} {0 1 0 0}} "*changes 2 times*"
check_error flip_unsorted {measure::flip_point {-8 -9 -7} {0 0 1}} "*not strictly rising*"
check_error flip_repeated {measure::flip_point {-8 -8 -7} {0 0 1}} "*not strictly rising*"
check_error flip_lengths {measure::flip_point {-8 -7 -6} {0 1}} "*3 points but 2 values*"
check_error flip_single {measure::flip_point {-8} {0}} "*at least 2 points*"
check_error flip_not_binary {measure::flip_point {-8 -7} {0 0.6}} "*not 0 or 1*"
check_error flip_garbled {measure::flip_point {-8 abc} {0 1}} "*abc*"

# Output zero

check zero_falling {measure::zero_crossing {-9 -8 -7 -6 -5} {1.2 0.75 0.3 -0.15 -0.6}} -6.333333333333333 1e-9
check zero_rising {measure::zero_crossing {-9 -8 -7 -6 -5} {-1.2 -0.75 -0.3 0.15 0.6}} -6.333333333333333 1e-9
check zero_unequal_steps {measure::zero_crossing {-8 -4 0} {-3.0 -1.0 1.0}} -2.0 1e-12
check zero_on_point {measure::zero_crossing {-9 -8 -7} {0.5 0.0 -0.5}} -8.0 1e-12
check zero_on_first {measure::zero_crossing {-9 -8 -7} {0.0 -0.4 -0.9}} -9.0 1e-12
check zero_on_last {measure::zero_crossing {-9 -8 -7} {0.9 0.4 0.0}} -7.0 1e-12
check_error zero_none {measure::zero_crossing {-9 -8 -7} {0.9 0.4 0.1}} "*0 times*"
check_error zero_twice {measure::zero_crossing {-9 -8 -7 -6} {0.9 -0.4 0.1 0.3}} "*2 times*"
check_error zero_unsorted {measure::zero_crossing {-7 -8 -9} {0.9 0.4 -0.1}} "*not strictly rising*"
check_error zero_garbled {measure::zero_crossing {-9 -8 -7} {0.9 nan -0.1}} "*nan*"
check_error zero_empty {measure::zero_crossing {} {}} "*at least 2 points*"

# Output zero against the flip

check distance_late {measure::zero_from_flip -6.5 1.0 -5.07} {1.43 0} 1e-12
check distance_early {measure::zero_from_flip -6.5 1.0 -7.2} {-0.7 1} 1e-12
check distance_edge {measure::zero_from_flip -6.5 1.0 -5.5} {1.0 1} 1e-12
check distance_past_edge {measure::zero_from_flip -6.5 1.0 -7.6} {-1.1 0} 1e-12
check distance_wide {measure::zero_from_flip 2.0 4.0 4.4} {2.4 1} 1e-12
check distance_wide_past {measure::zero_from_flip 2.0 4.0 -0.6} {-2.6 0} 1e-12
check_error distance_spacing {measure::zero_from_flip -6.5 0.5 -6.0} "*at least 1 apart*"
check_error distance_garbled {measure::zero_from_flip -6.5 1.0 nan} "*nan*"
check_error distance_missing {measure::zero_from_flip -6.5 1.0 {}} "*not a finite number*"

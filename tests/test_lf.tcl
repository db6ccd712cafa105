# Unit tests of the loop filter bench's figures

source [file join [file dirname [info script]] .. scripts lf.tcl]

# Log of a sweep as the bench's control loop echoes it, one leak and one cap line a point
proc sweep_log {leaks caps} {
    set lines {"Circuit: lf alone" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"}
    foreach leak $leaks cap $caps { lappend lines "leak $leak" "cap $cap" }
    lappend lines sim_end_marker
    return [join $lines \n]
}

# Sweep points

check lf_sweep {concat {*}[lf::sweep [sweep_log {0.12 -0.5 0.3} {-1105.2 -1098.7 -1090.1}] 3 0.25 0.025]} \
    {0.25 -1105.2 0.12 0.275 -1098.7 -0.5 0.3 -1090.1 0.3} 1e-12
check lf_sweep_step {lindex [lf::sweep [sweep_log {0.1 0.2} {-1e3 -1e3}] 2 0.25 0.05] end 0} 0.3 1e-12
check_error lf_sweep_short {lf::sweep [sweep_log {0.12 -0.5} {-1105.2 -1098.7}] 3 0.25 0.025} "*2 of 3 sweep points*"
check_error lf_sweep_long {lf::sweep [sweep_log {0.1 0.1 0.1 0.1} {-1e3 -1e3 -1e3 -1e3}] 3 0.25 0.025} "*4 of 3 sweep points*"
check_error lf_sweep_no_leak {lf::sweep [string map {"leak " "leakage "} [sweep_log {0.1 0.1 0.1} {-1e3 -1e3 -1e3}]] 3 0.25 0.025} \
    "*3 of 3 sweep points*"
check_error lf_sweep_garbled {lf::sweep [sweep_log {0.12 -0.5 0.3} {-1105.2 1e3x -1090.1}] 3 0.25 0.025} "*unreadable value '1e3x' at 0.275 V*"
check_error lf_sweep_nan {lf::sweep [sweep_log {0.12 nan 0.3} {-1105.2 -1e3 -1090.1}] 3 0.25 0.025} "*unreadable value 'nan'*"
check_error lf_sweep_empty {lf::sweep "" 19 0.25 0.025} "*0 of 19 sweep points*"

# Extremes over 0.25 to 0.45 V: 0.2 and 0.475 V lie outside, 0.45 V (from the count) inside
set samples [list {0.2 -900 -9.0} {0.25 -1105.2 0.12} {0.30 -1090.1 -0.5} [list [expr {0.25 + 8 * 0.025}] -1120.4 0.3] {0.475 -1500 8.0}]
check lf_extremes {lf::extremes $samples 0.25 0.45} {1090.1 1120.4 0.5} 1e-12
check lf_extremes_reversed {lf::extremes [lreverse $samples] 0.25 0.45} {1090.1 1120.4 0.5} 1e-12
check lf_extremes_positive_leak {lf::extremes {{0.3 -1000 -0.2} {0.35 -1000 0.7}} 0.25 0.45} {1000 1000 0.7} 1e-12
check lf_extremes_negative_leak {lf::extremes {{0.3 -1000 0.2} {0.35 -1000 -0.7}} 0.25 0.45} {1000 1000 0.7} 1e-12
check lf_extremes_positive_cap {lf::extremes {{0.3 1000 0.2} {0.35 -1200 0.1}} 0.25 0.45} {1000 1200 0.2} 1e-12
check_error lf_extremes_none_inside {lf::extremes {{0.2 -900 -9.0} {0.475 -1500 8.0}} 0.25 0.45} "*no sweep point inside the fine range*"
check_error lf_extremes_empty {lf::extremes {} 0.25 0.45} "*no sweep point inside*"

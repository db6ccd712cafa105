# Short runs of the behavioural model: ring calibration, frequency scale and the start knobs

source [file join [file dirname [info script]] .. scripts behav.tcl]
sim::folder test_model

# A fit of round numbers: every band runs 3.8 to 4.2 GHz in steps of 0.1 GHz at the five vctrl points.
# ref waits 130 ps less 6 ps a ramp setting, so a wrong setting moves the settled error by 6 ps or more.
set buffer [dict create t_pre_start 13e-12 t_clk_rise 17e-12 t_clk_fall 18e-12 t_cut 70e-12]
for {set code 0} {$code < 8} {incr code} {
    dict set buffer t_ref_rise_$code [expr {(130 - 6 * $code) * 1e-12}]
    dict set buffer t_pre_end_$code [expr {(117 - 6 * $code) * 1e-12}]
    dict set buffer t_ref_fall_$code 53e-12
}
set fit [dict merge [behav::constants] $buffer [dict create t_mux_fb 18e-12 t_mux_ref 18e-12 t_arbiter 0 t_reset 20e-12 r_preset 7e3 \
    cint 850e-15 i_up 65e-6 i_dn 65e-6 i_bleed_zero 0 i_bleed_source 7.5e-9 i_bleed_sink 7.5e-9 vpreset 0.35 \
    tau_bias 50e-9 tau_vpreset 10e-9 ibias 8e-6 v_top 0.62 v_bottom 0.08 table [dict create points {0.25 0.30 0.35 0.40 0.45} curves [lrepeat 32 {3.8e9 3.9e9 4.0e9 4.1e9 4.2e9}]]]]
set fit [behav::calibrate $fit]

# Free runs: reset until 1 ns, the first reference rise starts the line at 2 ns, no injection
set free [join {"vrstb rstb 0 pwl(0 0 1n 0 1.02n {vdd})" "vinj inj_en 0 0" "vpreset preset 0 0"
    "vcp cp_en 0 0" "venb enb 0 {vdd}"} \n]
set rises {2e-9 6e-9 10e-9 14e-9 18e-9}
proc free_run {name vctrl knobs {controls ""}} {
    global fit free rises
    if {$controls eq ""} { set controls $free }
    set table [behav::run $name "model ring, $knobs" $fit [dict create band 7 n 16 trim 0 vctrl $vctrl rises $rises \
        stop 20e-9 controls $controls knobs $knobs]]
    return [dict get [behav::edges $table] out]
}

set edges [free_run ring_middle 0.35 ""]
check ring_middle {behav::period $edges} 250e-12 0.25e-12

# Backward Euler keeps every period within 0.01 ps of the others; the trapezoidal rule spread
# them over 0.3 ps
set periods [lmap early [lrange $edges 10 end-1] late [lrange $edges 11 end] { expr {$late - $early} }]
check ring_steady {expr {[tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods] < 0.01e-12}} 1
check ring_high {behav::period [free_run ring_high 0.45 ""]} [expr {1.0 / 4.2e9}] 0.25e-12
check ring_scaled {behav::period [free_run ring_scaled 0.35 "fscale=0.5"]} 500e-12 0.5e-12
check ring_never {llength [free_run ring_never 0.35 "stuck=2"]} 0

# stuck = 1: still through the first reset, running after the second rise of rstb at 12 ns
set restart [string map {"vrstb rstb 0 pwl(0 0 1n 0 1.02n {vdd})" "vrstb rstb 0 pwl(0 0 1n 0 1.02n {vdd} 10n {vdd} 10.02n 0 12n 0 12.02n {vdd})"} $free]
set edges [free_run ring_restart 0.35 "stuck=1" $restart]
check ring_restart_before {llength [lmap edge $edges { expr {$edge < 12e-9 ? $edge : [continue]} }]} 0
check ring_restart_after {expr {[llength $edges] > 20}} 1

# Deck inputs
check_error deck_no_band {behav::deck test $fit [dict create n 16 trim 0 vctrl 0.35 rises {} stop 1e-9 table x.txt]} "*band*"
check_error params_no_table {behav::params_text [dict remove $fit table]} "*table*"
check_error step_errors_no_trim {behav::step_errors [dict create band 7 n 16 vctrl 0.35 fit $fit]} "*no trim*"
check_error step_errors_no_start {behav::step_errors [dict create band 7 n 16 trim 0 fit $fit]} "*neither vctrl nor start_error*"

# Both start signs from a quarter period at N = 16: the ring slow or fast settles from its own side
# at one rate, near the first-order loop's 5.9 compares (kappa 0.51 /V at 3.9 GHz, 65 uA on 850 fF).
# sel lets go 20 ps after the injected edge here, before a slow ring's would-be edge, which must
# still hold it.
set quick [dict replace $fit t_release 20e-12]
set slow [behav::step_errors [dict create band 7 n 16 trim 0 start_error 60e-12 fit $quick compares 30]]
set fast [behav::step_errors [dict create band 7 n 16 trim 0 start_error -60e-12 fit $quick compares 30]]
check start_slow_late {expr {[lindex $slow 0] > 40e-12}} 1
check start_fast_early {expr {[lindex $fast 0] < -40e-12}} 1
check start_slow_tau {behav::settling_tau $slow} 5.9 0.9
check start_fast_tau {behav::settling_tau $fast} 5.9 0.9
check start_same_tau {expr {[behav::settling_tau $slow] / [behav::settling_tau $fast]}} 1.0 0.1

# Settled, the model's ref and fb meet within the 1 ps by which its PFD's gate delays fb. A wrong ramp
# setting in the model or in the reading would leave 6 ps or more. N = 14 (setting 2) runs on the
# table scaled by 7/8, which the calibration does not see.
check settled_n16 {lindex [behav::decay_fit $slow] 0} -1e-12 1e-12
set table [dict get $quick table]
dict set table curves [lmap curve [dict get $table curves] { lmap frequency $curve { expr {0.875 * $frequency} } }]
set n14 [behav::step_errors [dict create band 7 n 14 trim 0 start_error -30e-12 fit [dict replace $quick table $table] compares 30]]
check settled_n14 {lindex [behav::decay_fit $n14] 0} -1e-12 1e-12
set n17 [behav::step_errors [dict create band 7 n 17 trim 0 start_error -30e-12 fit $quick compares 30]]
check settled_n17 {lindex [behav::decay_fit $n17] 0} -1e-12 1e-12

# A ring 90 ps late at the first compare: force ends its last high phase t_cut after ref_in, so the
# compare reads t_cut + T/2 - t_mux_fb - t_ref_rise (74 ps at its 3.91 GHz) in place of 90 ps
set late [behav::step_errors [dict create band 7 n 16 trim 0 start_error 90e-12 fit $quick compares 12]]
check start_forced {lindex $late 0} [expr {(70 + 0.5e12 / (4e9 / 1.0225) - 18 - 106) * 1e-12}] 2e-12

# Unit tests of the logic bench: co-simulation events, the band search's expectation and the case checks

set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts sim.tcl]
source [file join $scripts logic.tcl]
set cases [file join [file dirname [info script]] cases]

proc events_of {name} { return [cosim::events [file join $::cases logic_bench_$name.events]] }

# Failed checks of a list, by name
proc missed {checks} {
    return [lmap check $checks { if {[lindex $check 1]} continue; lindex $check 0 }]
}

# Text of a case file with one line replaced
proc edited {name pattern replacement} {
    set handle [open [file join $::cases logic_bench_$name.events]]
    set text [read $handle]
    close $handle
    return [cosim::parse_events [regsub -line $pattern $text $replacement] $name]
}

# Event log

set cold [events_of cold]
check events_count {llength $cold} 34
check events_first {dict get [lindex $cold 0] name} start
check events_start_fields {dict get [lindex $cold 0] limit} 800
check events_inj_en {dict get [lindex [cosim::named $cold inj_en] 1] clk_ref} 0
check events_read {
    set read [lindex [cosim::named $cold read] 1]
    list [dict get $read cycle] [dict get $read address] [dict get $read value] [dict get $read pins]
} {508 4 28673 100,100}
check events_signed_trim {dict get [lindex [cosim::named $cold trim] 1] value} -8
check events_end {dict get [cosim::finish $cold] value} lock
check events_unknown_value {
    dict get [lindex [cosim::parse_events "0 0 start\n5 1 lock x\n" x] 1] value
} x
check_error events_missing {cosim::events [file join $cases logic_bench_no_such.events]} "*no event log*"
check_error events_empty {events_of empty} "*no start line*"
check_error events_no_start {events_of no_start} "*no start line*"
check_error events_garbled {events_of garbled} "*line 3 does not parse*"
check_error events_bad_value {events_of bad_value} "*\"one\" is not a value*"
check_error events_unknown {cosim::parse_events "0 0 start\n5 1 glitch 1\n" x} "*unknown event \"glitch\"*"
check_error events_bad_field {cosim::parse_events "0 0 start\n5 1 inj_en 1 clk_ref\n" x} "*not a key=value*"
check_error events_script {cosim::parse_events "0 0 start\n0 0 script_error line_3\n" x} "*register script*"

# Signals from the log

check edges_rise {cosim::edges [events_of relock] lock rise} {506 1525}
check edges_fall {cosim::edges [events_of relock] lock fall} {971}
check edges_rstb_falls {cosim::edges [events_of dead] rstb fall} {61 116 171 226}
check value_before {cosim::value_at $cold band 20} 0
check value_after {cosim::value_at $cold band 253} 14
check value_none {cosim::value_at $cold band -1} none
check low_pulses {cosim::low_pulses [events_of relock] rstb 1557} {10 4}
check low_pulses_open {cosim::low_pulses [cosim::parse_events "0 0 start\n0 0 rstb 0\n" x] rstb 7} {7}
check_error finish_missing {cosim::finish [cosim::parse_events "0 0 start\n" x]} "*0 end lines*"
check_error finish_twice {
    cosim::finish [cosim::parse_events "0 0 start\n4 1 end lock\n8 2 end limit\n" x]
} "*2 end lines*"
check lock_delay {cosim::lock_delay $cold} 2.006 1e-9
check_error lock_delay_never {cosim::lock_delay [events_of dead]} "*lock never rose*"
check_error lock_delay_no_release {cosim::lock_delay [cosim::parse_events "0 0 start\n0 0 rst_n 0\n" x]} "*never released*"

# Band search expectation. With f = 4 GHz (1 + 0.02 (13 - band)) at N = 16, band 13 counts exactly 4N in
# 32 cycles and 8N in 64, so it is dropped, and band 12 (65.28 counts) is kept.
proc tuning {{band13 ""}} {
    set frequencies {}
    for {set band 0} {$band < 32} {incr band} { lappend frequencies [expr {4.0e9 * (1 + 0.02 * (13 - $band))}] }
    if {$band13 ne ""} { lset frequencies 13 $band13 }
    return $frequencies
}
check decide_keep {cosim::decide 4.0625e9 16 32} 1
check decide_drop {cosim::decide 4.0e9 16 32} 0
check decide_either {cosim::decide 4.03e9 16 32} either
check decide_long {cosim::decide 4.04e9 16 64} 1
check search_clean {cosim::search [tuning] 16} {{12 1}}
check search_either_last {cosim::search [tuning 4.015625e9] 16} {{12 1} {13 1}}
check search_either_upper {cosim::search [tuning] 14} {{18 1} {19 1}}
check search_none {cosim::search [lrepeat 32 3.0e9] 16} {{0 0}}
check_error search_short {cosim::search [lrange [tuning] 0 30] 16} "*needs 32 band frequencies*"
check_error search_garbled {cosim::search [lreplace [tuning] 3 3 fast] 16} "*\"fast\" is not a frequency*"
check_error search_negative {cosim::search [lreplace [tuning] 3 3 -4e9] 16} "*\"-4e9\" is not a frequency*"

# Netlist and reference

check logic_outputs {cosim::logic_outputs} {b4 b3 b2 b1 b0 n4 n3 n2 n1 n0 src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e inj_en preset cp_en rstb enb lock freq_err cal_fail done}
check netlist_delays {
    set text [cosim::netlist logic.vvp {limit:10} 0.7]
    list [regexp {d_cosim simulation="\./cosim_shim\.vpi" delay=1e-12} $text] [regexp {rise_delay=1e-12 fall_delay=1e-12} $text] \
        [regexp {t_rise=10e-12 t_fall=10e-12} $text] [regexp {sim_args=\["logic.vvp" "\+limit:10"\]} $text]
} {1 1 1 1}
check netlist_bridges {
    set text [cosim::netlist logic.vvp {limit:10} 0.7]
    list [regexp -all -line {^adrive_\w+ \[d_\w+\] \[\w+\] cosim_drive$} $text] \
        [regexp -all -line {^asense_\w+ \[\w+\] \[d_\w+\] cosim_sense$} $text] [regexp -line {^adrive_done \[d_done\] \[done\] } $text]
} {30 3 1}

# Rising edges of the stepped reference: 4 ns periods, then 4 ns / 1.03 from the step
proc rises {text} {
    regexp {pwl\(([^)]*)\)} $text -> points
    set result {}
    foreach {t0 v0 t1 v1 t2 v2 t3 v3 t4 v4 t5 v5} [lrange $points 2 end] { lappend result $t0 }
    return $result
}
set stepped [rises [cosim::reference 6 0.7 3 1.03]]
check reference_before {expr {[lindex $stepped 2] - [lindex $stepped 1]}} 4e-9 1e-15
check reference_after {expr {[lindex $stepped 5] - [lindex $stepped 4]}} [expr {4e-9 / 1.03}] 1e-15
check reference_first_after {expr {[lindex $stepped 4] - [lindex $stepped 3]}} [expr {4e-9 / 1.03}] 1e-15
check reference_steady {
    regexp {^vref ref_src 0 pwl\(0 0 2.000000000000e-09 0 2.010000000000e-09 0.350007 2.020000000000e-09 0.7 4.000000000000e-09 0.7 4.010000000000e-09 0.349993 4.020000000000e-09 0 6.000000000000e-09 0 } [cosim::reference 6 0.7]
} 1
check reference_cycles {llength [rises [cosim::reference 6 0.7 3 1.03]]} 16
check reference_repeat {
    regexp {^vref ref_src 0 pwl\(0 0 2.000000000000e-09 0 (\S+ \S+ ){5}6.000000000000e-09 0 r=2.000000000000e-09\)\n} [cosim::reference 600 0.7]
} 1
check reference_time_step {cosim::reference_time 5 3 0.5} [expr {2e-9 + 3 * 4e-9 + 2 * 8e-9}] 1e-18
check reference_time_steady {cosim::reference_time 5} 2.2e-8 1e-18
check reference_time_edge {lindex $stepped 5} [cosim::reference_time 5 3 1.03] 1e-18
check reference_impedance {lindex [split [cosim::reference 6 0.7] \n] 1} "rref ref_src ref_in {200*rpass}"

# Checks of a cold start

check cold_pass {missed [concat [logic::common_checks $cold 16] [logic::cold_checks $cold {14}]]} {}
check cold_cp_en_high {
    missed [logic::common_checks [edited cold {^1316019 329 cp_en 1 clk_ref=0$} "1314019 329 cp_en 1 clk_ref=1"] 16]
} {cp_en_ref_low}
check cold_preset_no_level {
    missed [logic::common_checks [edited cold {^1316019 329 preset 0 clk_ref=0$} "1316019 329 preset 0"] 16]
} {preset_ref_low}
check cold_wrong_band {missed [logic::cold_checks $cold {13 15}]} {band}
check cold_wrong_n {missed [logic::common_checks $cold 14]} {n_code}
check cold_not_locked {
    missed [logic::cold_checks [edited cold {^2022019 506 lock 1$} ""] {14}]
} {locked}
check cold_restarted {
    missed [logic::cold_checks [edited cold {^82019 21 band 16$} "82019 21 band 16\n90019 23 rstb 0\n110019 28 rstb 1"] {14}]
} {no_restart}
check cold_short_reset {
    missed [logic::common_checks [edited cold {^38019 10 rstb 1$} "38019 10 rstb 1\n50019 13 rstb 0\n62019 16 rstb 1"] 16]
} {rstb_width}
check cold_inj_en_high {
    missed [logic::common_checks [edited cold {^1308019 327 inj_en 1 clk_ref=0$} "1308019 327 inj_en 1 clk_ref=1"] 16]
} {inj_en_ref_low}
check cold_status_wrong {
    missed [logic::common_checks [edited cold {^2032019 508 read 4 28673} "2032019 508 read 4 28672"] 16]
} {status_pins}
check cold_status_one_edge_late {
    missed [logic::common_checks [edited cold {pins=100,100} "pins=000,100"] 16]
} {}
check cold_unknown_output {
    missed [logic::common_checks [edited cold {^1566025 392 trim -8$} "1566025 392 trim x"] 16]
} {known_outputs}
check cold_preset_early {
    missed [logic::common_checks [edited cold {^1316019 329 preset 0 clk_ref=0$} "1300019 325 preset 0 clk_ref=0"] 16]
} {loop_order}
check cold_pump_early {
    missed [logic::common_checks [edited cold {^1316019 329 cp_en 1 clk_ref=0$} "1300019 325 cp_en 1 clk_ref=0"] 16]
} {loop_order}
check cold_enb_late {
    missed [logic::common_checks [edited cold {^22019 6 enb 0$} "40019 11 enb 0"] 16]
} {enb_first}

# Checks of a stop with cal_fail

set dead [events_of dead]
check dead_pass {missed [concat [logic::common_checks $dead 16] [logic::fail_checks $dead 4]]} {}
check dead_three {missed [logic::fail_checks $dead 3]} {restarts}
check dead_five {missed [logic::fail_checks $dead 5]} {restarts}
check dead_moved {
    missed [logic::fail_checks [edited dead {^1250019 313 end} "1200019 300 band 3\n1250019 313 end"] 4]
} {stopped}
check dead_not_failed {missed [logic::fail_checks $cold]} {cal_fail never_locked}

# Checks of a loss of lock and relock

set relock [events_of relock]
check relock_pass {missed [concat [logic::common_checks $relock 16] [logic::relock_checks $relock 640 3]]} {}
check relock_trim_reached_end {missed [logic::relock_checks $relock 640 0.5]} {}
check relock_trim_far {
    set handle [open [file join $cases logic_bench_relock.events]]
    set text [regsub -all -line {^\d+ \d+ trim -1[456]\n} [read $handle] ""]
    close $handle
    missed [logic::relock_checks [cosim::parse_events $text relock] 640 2]
} {trim_near_end}
check relock_trim_far_enough {
    set handle [open [file join $cases logic_bench_relock.events]]
    set text [regsub -all -line {^\d+ \d+ trim -1[456]\n} [read $handle] ""]
    close $handle
    missed [logic::relock_checks [cosim::parse_events $text relock] 640 3]
} {}
check relock_late_disturbance {missed [logic::relock_checks $relock 500]} {locked_before}
check relock_never_lost {missed [logic::relock_checks $cold 600]} {lost}
check relock_no_restart {
    missed [logic::relock_checks [edited relock {^3888019 972 rstb 0$} ""] 640]
} {restarted}
check recover_pass {missed [logic::recover_checks $relock]} {}
check recover_no_restart {missed [logic::recover_checks $cold]} {restarted}

# Checks of the register case

set registers [events_of registers]
set expected {{4 status} {5 codes} {1 0xa5a5} {1 0x5a5a} {1 0x280c} {4 status}}
check registers_pass {missed [logic::register_checks $registers $expected]} {}
check registers_wrong {missed [logic::register_checks $registers {{4 status} {5 codes} {1 0xa5a4}}]} {read_back}
check registers_missing {missed [logic::register_checks $registers {{4 status} {3 0}}]} {read_back}
check registers_codes {
    missed [logic::register_checks [edited registers {^2036019 509 read 5 7950} "2036019 509 read 5 7951"] $expected]
} {read_back}
check registers_lock_once {missed [logic::register_checks [edited registers {^32019 8 read 4 4096.*$} ""] $expected]} {status_lock}
set refusals {{4 status} {5 codes} {0 0x1001} {4 refused} {0 0x1001} {4 refused} {4 taken} {1 0xa5a5}}
check registers_refused_pass {missed [logic::register_checks $registers $refusals]} {}
check registers_refused_bit_clear {
    missed [logic::register_checks [edited registers {^2048019 512 read 4 28801} "2048019 512 read 4 28673"] $refusals]
} {read_back}
check registers_refused_bit_kept {
    missed [logic::register_checks [edited registers {^2068019 517 read 4 28673} "2068019 517 read 4 28801"] $refusals]
} {read_back}
check registers_refused_restart {
    missed [logic::register_checks [edited registers {^2052019 513 write 0 4867$} "2052019 513 write 0 4867\n2058019 514 rstb 0"] $expected]
} {refused_n}
check registers_refused_n_taken {
    missed [logic::register_checks [edited registers {^2040019 510 write 0 3075$} "2040019 510 write 0 3075\n2046019 511 n_code 12"] $expected]
} {refused_n}
check registers_refused_none {
    missed [logic::register_checks [edited registers {^(2040019 510 write 0 )3075((?:\n.*){2}\n2052019 513 write 0 )4867$} {\14097\24097}] $expected]
} {refused_n}
check register_script_length {llength [logic::register_script]} 35
check register_script_refused {lrange [logic::register_script] 2 4} {{lock 0 w 0 c03} {lock 0 r 0 0} {lock 0 r 4 0}}
check register_expectations {lrange [logic::register_expectations] 2 10} {{0 4097} {4 refused} {0 4097} {4 refused} {4 taken} {0 3605} {0 4617} {0 4097} {1 42405}}
check setup_n14 {logic::setup 14} {{reset 0 w 0 e01}}

# A search that keeps at 4N - 1 ends on band 13, exactly on target, or on band 14, 2% slow
check search_margin {cosim::search [tuning] 16 -1} {{13 1} {14 1}}
check search_band0_either {cosim::search [lreplace [lrepeat 32 3.0e9] 0 0 4.015625e9] 16} {{0 either}}
check search_band0_fast {cosim::search [lreplace [lrepeat 32 3.0e9] 0 0 4.1e9] 16} {{0 1}}
check decide_margin {cosim::decide 3.97e9 16 32 -1} 1

# Case set-up

check near_slow_scale {logic::near_slow_scale [tuning] 16} {1.0100 13}
check_error near_slow_none {logic::near_slow_scale [lrepeat 32 3.0e9] 16} "*no frequency scale*"
set model [dict create frequencies [tuning] lowest [lmap frequency [tuning] { expr {0.7 * $frequency} }] \
    highest [lmap frequency [tuning] { expr {1.2 * $frequency} }] code_time 0.46e-12]
set case_list [logic::cases $model]
check cases_names {lmap case $case_list { dict get $case name }} {cold_n14 cold_n16 cold_n18 near_slow no_band held_ring dead_ring ref_step ref_jump trim_end slow_loop registers}
check cases_slow_loop {
    set case [lindex $case_list 10]
    list [dict get $case knobs] [dict get $case needs] [dict get $case bands] [dict get $case script]
} {{pump 0.5} cold_n16 {12 13} {{reset 0 w 1 818}}}
check cases_cold_bands {dict get [lindex $case_list 1] bands} {12 13}
check cases_no_band_scale {dict get [lindex $case_list 4] knobs} {fscale 0.7540}
check cases_trim_end_step {dict get [lindex $case_list 9] ratio} 0.6300
check cases_ref_jump_step {dict get [lindex $case_list 8] ratio} 1.2852

set folder [file join [file dirname [file normalize [info script]]] .. build test_logic_bench]
file mkdir $folder
file copy -force [file join $cases logic_bench_cold.events] [file join $folder cold_n16.events]
check trim_end_offset {logic::trim_end_knobs [lindex $case_list 9] $model $folder} {offset 5.9800e-12}
file delete [file join $folder cold_n16.events]
check trim_end_no_cold {logic::trim_end_knobs [lindex $case_list 9] $model $folder} {offset 6.4400e-12}

# Deck of a run

set deck [cosim::deck "test" logic.vvp [dict create model_lines {".include model.sp"} model_call "mdll_model fscale=0.9" \
    control_lines {"pre_osdi a.osdi"} cycles 100 plusargs {events:e.txt} step 2p max_step 2p tran_options uic]]
check deck_model {regexp {\nxmodel vdd 0 ref_in clk_out mon_clk clk_ref early vctrl b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e inj_en preset cp_en enb rstb mdll_model fscale=0.9\n} $deck} 1
check deck_control {regexp {\.control\npre_osdi a.osdi\nsave v\(done\) v\(vctrl\)\nstop when v\(done\) > 0.35\ntran 2p 4.340000e-07 0 2p uic\n} $deck} 1
check deck_limit {regexp {"\+limit:100" "\+events:e.txt"} $deck} 1
check deck_end {regexp {echo sim_end_marker\n\.endc\n\.end$} $deck} 1

# A reference step after lock must end lock, restart and lock again

check ref_step_kept_lock {missed [logic::judge [dict create kind ref_step n 16 step_cycle 520] $cold]} {lost}
check ref_step_relocked {missed [logic::judge [dict create kind ref_step n 16 step_cycle 640] $relock]} {}
check ref_step_before_lock {missed [logic::relock_checks $relock 400]} {locked_before}

# A start judged up to the register script, which runs on from its lock

check cut_end {
    set finish [cosim::finish [logic::cut $registers 510]]
    list [dict get $finish cycle] [dict get $finish value] [dict get $finish lock] [dict get $finish band] [dict get $finish trim]
} {510 cut 1 14 -1}
check cut_drops_later {llength [cosim::named [logic::cut $registers 510] write]} 1
check cut_keeps_earlier {llength [cosim::named [logic::cut $registers 511] write]} 2
check case_events_cut {
    dict get [cosim::finish [logic::case_events [dict create script {x}] $registers]] cycle
} 510
check case_events_whole {dict get [cosim::finish [logic::case_events [dict create] $registers]] value} lock
check case_events_no_lock {
    dict get [cosim::finish [logic::case_events [dict create script {x}] [edited registers {^2022019 506 lock 1$} ""]]] value
} lock
check cold_n16_on_registers {
    missed [concat [logic::common_checks [logic::case_events [dict create script {x}] $registers] 16] \
        [logic::cold_checks [logic::case_events [dict create script {x}] $registers] {14}]]
} {}
check cases_register_run {dict get [lindex $case_list 11] run} cold_n16
check cases_cold_n16_script {list [dict get [lindex $case_list 1] hold] [llength [dict get [lindex $case_list 1] script]]} {96 35}
check cases_runs {lmap case [logic::runs $case_list] { dict get $case name }} {cold_n14 cold_n16 cold_n18 near_slow no_band held_ring dead_ring ref_step ref_jump trim_end slow_loop}
set listed {ref_step "follows the step"}
check tally_listed {logic::tally $listed ref_step 1} {0 1 {FAIL (a listed miss: follows the step)}}
check tally_unlisted {logic::tally $listed ref_jump 2} {2 0 FAIL}
check tally_listed_passed {logic::tally $listed ref_step 0} {0 0 {FAIL (a listed miss: follows the step)}}
check tally_none_listed {logic::tally {} ref_step 3} {3 0 FAIL}
check_error tally_garbled_count {logic::tally $listed ref_step two} "*not a count*"
check_error tally_negative {logic::tally $listed ref_step -1} "*not a count*"
check_error tally_garbled_list {logic::tally {ref_step} ref_step 1} "*not a dictionary*"
check cases_ref_step {list [dict get [lindex $case_list 7] ratio] [dict get [lindex $case_list 7] settled] [dict get [lindex $case_list 7] needs]} {1.03 320 cold_n16}

file copy -force [file join $cases logic_bench_cold.events] [file join $folder cold_n16.events]
check step_after_cold {logic::step_cycle $folder} 538
file delete [file join $folder cold_n16.events]
check step_without_cold {logic::step_cycle $folder} 512

# The co-simulation shim compiles
check shim_builds {file isfile [cosim::build_shim $folder]} 1

check decide_guard_keep {cosim::decide 4.0625e9 16 32 1 0.25} either
check decide_guard_drop {cosim::decide 3.98e9 16 32 1 0.25} 0
check search_guard {cosim::search [tuning] 16 1 0.2} {{12 1} {13 1}}

# Lock read against the model's injection errors

set settle_events [cosim::parse_events "0 0 start\n0 0 rst_n 0\n16000 4 rst_n 1\n0 0 lock 0\n2000000 500 lock 1\n" settle]
set settle_rises {1.998e-6 2.002e-6 2.006e-6 2.010e-6}
check settled_lock {
    set found [cosim::settled_lock $settle_events $settle_rises {-1e-12 15e-12 -12e-12 3e-12}]
    lmap key {flag_us lock_us error_ps flag_error_ps} { format %.4f [dict get $found $key] }
} {1.9840 1.9940 3.0000 15.0000}
check settled_lock_at_flag {
    dict get [cosim::settled_lock $settle_events $settle_rises {40e-12 -9e-12 -12e-12 3e-12}] lock_us
} 1.986 1e-9
check settled_lock_limit {
    dict get [cosim::settled_lock $settle_events $settle_rises {0 -12e-12 5e-12 3e-12} 15e-12] lock_us
} 1.986 1e-9
check_error settled_lock_never {cosim::settled_lock $settle_events $settle_rises {0 15e-12 -12e-12 11e-12}} "*stays beyond 10.0 ps*"
check_error settled_lock_lost {
    cosim::settled_lock [cosim::parse_events "0 0 start\n16000 4 rst_n 1\n2000000 500 lock 1\n2007000 501 lock 0\n" x] \
        $settle_rises {0 15e-12 -12e-12 3e-12}
} "*stays beyond*"
check_error settled_lock_no_lock {cosim::settled_lock [events_of dead] $settle_rises {0 0 0 0}} "*lock never rose*"
check_error settled_lock_late_edges {cosim::settled_lock $settle_events {2.002e-6 2.006e-6} {0 0}} "*start after lock rose*"
check_error settled_lock_lengths {cosim::settled_lock $settle_events $settle_rises {0 0 0}} "*4 reference rises against 3 errors*"

# Checks of the slow loop: trim at cold_n16's lock, and the injection error at the first compare after lock

# Waves with ref_in rising 2 ns before it falls, and ring_p falling 100 ps before it rises, through vdd/2 at the
# given times, each edge a 1 ps ramp
proc slow_waves {ref_rises ring_falls} {
    set changes {}
    foreach t $ref_rises { lappend changes [list $t ref 0.7] [list [expr {$t + 2e-9}] ref 0] }
    foreach t $ring_falls { lappend changes [list $t ring 0] [list [expr {$t + 100e-12}] ring 0.7] }
    set level [dict create ref 0 ring 0.7]
    set time {0}
    set ref {0}
    set ring {0.7}
    foreach change [lsort -real -index 0 $changes] {
        lassign $change t which value
        lappend time [expr {$t - 0.5e-12}] [expr {$t + 0.5e-12}]
        set old [dict get $level $which]
        dict set level $which $value
        if {$which eq "ref"} {
            lappend ref $old $value
            lappend ring [dict get $level ring] [dict get $level ring]
        } else {
            lappend ring $old $value
            lappend ref [dict get $level ref] [dict get $level ref]
        }
    }
    return [dict create time $time v(ref_in) $ref v(xmodel.ring_p) $ring]
}
# ref rises 115 ps after ref_in at N = 16 (ramp setting 4), so the first compare after lock rose at 2.022019 us
# is at 2.022115 us; 100 ps at N = 14 (setting 2) reads the same ring 15 ps later
set slow_fit {t_sq 4e-12 t_ref_rise_4 115e-12 t_ref_rise_2 100e-12}
set slow_events [edited cold {^2022019 506 lock 1$} "2022019 506 lock 1"]
set slow_refs {2.018e-6 2.022e-6 2.026e-6}
set slow_settled {2.0183e-6 2.022115e-6 2.0263e-6}
check slow_pass {
    missed [logic::slow_checks $slow_events {506 -1} [slow_waves $slow_refs $slow_settled] $slow_fit 16]
} {}
check slow_wrong_trim {
    missed [logic::slow_checks $slow_events {506 0} [slow_waves $slow_refs $slow_settled] $slow_fit 16]
} {trim_at_flip}
check slow_unsettled {
    missed [logic::slow_checks $slow_events {506 -1} [slow_waves $slow_refs {2.0183e-6 2.022125e-6 2.0263e-6}] $slow_fit 16]
} {settled_at_lock}
check slow_early_unsettled {
    missed [logic::slow_checks $slow_events {506 -1} [slow_waves $slow_refs {2.0183e-6 2.022095e-6 2.0263e-6}] $slow_fit 16]
} {settled_at_lock}
check slow_other_n {
    missed [logic::slow_checks $slow_events {506 -1} [slow_waves $slow_refs $slow_settled] $slow_fit 14]
} {settled_at_lock}
check slow_no_cold {
    missed [logic::slow_checks $slow_events {} [slow_waves $slow_refs $slow_settled] $slow_fit 16]
} {trim_at_flip}

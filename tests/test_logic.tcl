# Unit tests of the logic benches' parsing: monitor, reset and synthesis

set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts monitor.tcl]
source [file join $scripts reset.tcl]
source [file join $scripts synth.tcl]
set cases [file join [file dirname [info script]] cases]

proc case_text {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Monitor lines

check monitor_line {monitor::parse_line 1 "flag n=14 offset_ppm=-20000 phase=3 cycles=420"} \
    {kind flag n 14 offset_ppm -20000 phase 3 cycles 420}
check_error monitor_line_kind {monitor::parse_line 7 "windows n=14"} "*line 7: unexpected output*"
check_error monitor_line_missing {monitor::parse_line 2 "flag n=14 offset_ppm=5000 phase=0"} "*line 2: flag has no cycles*"
check_error monitor_line_real {monitor::parse_line 3 "flag n=14 offset_ppm=5000 phase=0 cycles=4.5"} "*garbled field \"cycles=4.5\"*"
check monitor_case_minus {monitor::case_name 14 -15000} flagged_n14_minus1p5
check monitor_case_plus {monitor::case_name 18 25000} flagged_n18_plus2p5

# Monitor runs

set records [monitor::parse [case_text logic_monitor_good.txt]]
check monitor_records {llength $records} 25
set figures [monitor::figures $records]
set reversed [monitor::figures [lreverse $records]]
check monitor_read_error {dict get $figures read_error_pct} [expr {(1.0 - 446.0 / 448.0) * 100.0}] 1e-12
check monitor_read_error_reversed {dict get $reversed read_error_pct} [expr {(1.0 - 446.0 / 448.0) * 100.0}] 1e-12
check monitor_exact_error {dict get $figures read_error_exact_pct} [expr {(1.0 - 446.0 / 448.0) * 100.0}] 1e-12
set offset_worst [monitor::parse [string map {count=450 count=454} [case_text logic_monitor_good.txt]]]
check monitor_read_error_offset {dict get [monitor::figures $offset_worst] read_error_pct} \
    [expr {(454.0 / 450.24 - 1.0) * 100.0}] 1e-12
check monitor_read_error_offset_reversed {dict get [monitor::figures [lreverse $offset_worst]] read_error_pct} \
    [expr {(454.0 / 450.24 - 1.0) * 100.0}] 1e-12
check monitor_exact_error_offset {dict get [monitor::figures $offset_worst] read_error_exact_pct} \
    [expr {(1.0 - 446.0 / 448.0) * 100.0}] 1e-12
check monitor_flag_cycles {dict get $figures flag_cycles} 420
check monitor_flag_cycles_reversed {dict get $reversed flag_cycles} 420
check monitor_false_flags {dict get $figures false_flags} 1
check monitor_cases {dict get $figures cases} {flagged_n14_plus1p5 0 flagged_n14_plus2p5 1 flagged_n14_minus2p5 0}
check monitor_cases_reversed {dict get $reversed cases} {flagged_n14_minus2p5 0 flagged_n14_plus2p5 1 flagged_n14_plus1p5 0}
check monitor_failures {monitor::failures $figures} 2
check_error monitor_no_end {monitor::parse [case_text logic_monitor_no_end.txt]} "*stopped before its end line*"
check_error monitor_garbled {monitor::parse [case_text logic_monitor_garbled.txt]} "*line 11: garbled field \"count=4x7\"*"
check_error monitor_empty {monitor::parse ""} "*no output*"
check_error monitor_no_start {monitor::parse [join [lrange [split [case_text logic_monitor_good.txt] \n] 1 end] \n]} \
    "*does not begin with its start line*"
check_error monitor_window_count {monitor::parse [string map {windows=7 windows=8} [case_text logic_monitor_good.txt]]} \
    "*7 window lines, the end line counts 8*"
check_error monitor_other_n {monitor::parse [string map {"cycles=300" "cycles=300\nflag n=15 offset_ppm=0 phase=0 cycles=1"} \
    [case_text logic_monitor_good.txt]]} "*N = 15 in the run for N = 14*"
check_error monitor_unflagged {monitor::figures [monitor::parse [case_text logic_monitor_unflagged.txt]]} \
    "*-2.0% error at N = 14 was never flagged*"
check_error monitor_no_exact {monitor::figures [lsearch -all -inline -not $records "*start_ppm 0 end_ppm 0*"]} \
    "*no steady window at the exact frequency*"
check_error monitor_no_offset {monitor::figures [lsearch -all -inline -not -regexp $records {start_ppm -?[1-9]}]} \
    "*no steady window at an offset frequency*"

# Reset runs

set run [reset::parse [case_text logic_reset_good.txt]]
set figures [reset::figures $run]
check reset_unknown {dict get $figures unknown_outputs} 0
check reset_wrong {dict get $figures reset_value_errors} 0
check reset_samples {dict get $figures samples} 5
check reset_lock {dict get $figures lock_cycles} 1
set figures [reset::figures [reset::parse [case_text logic_reset_unknown.txt]]]
check reset_unknown_count {dict get $figures unknown_outputs} 4
check reset_unknown_bits {join [dict get $figures unknown_bits] ,} {bleed_source_n[3],bleed_source_n[4],reg_rdata[0],trim[3]}
check reset_wrong_count {dict get $figures reset_value_errors} 1
check reset_wrong_bits {join [dict get $figures wrong_bits] ,} {preset[0]}
check_error reset_no_end {reset::parse [case_text logic_reset_no_end.txt]} "*stopped before its end line*"
check_error reset_garbled {reset::parse [case_text logic_reset_garbled.txt]} "*line 4: band is \"1101\", not 5 bits*"
check_error reset_no_again {reset::parse [join [lsearch -all -inline -not [split [case_text logic_reset_good.txt] \n] \
    "*phase=again*"] \n]} "*no sample in phase again*"
check_error reset_after_end {reset::parse "[case_text logic_reset_good.txt]\nsample cycle=9"} "*output after the end line*"
check_error reset_other_line {reset::parse "VCD warning\n[case_text logic_reset_good.txt]"} "*line 1: unexpected output*"
check_error reset_empty {reset::parse ""} "*stopped before its end line*"

# Synthesis logs

check synth_good {synth::parse [case_text logic_synth_good.log]} {cells 1460 flops 238 latches 0 problems 0}
check synth_latch {synth::parse [case_text logic_synth_latch.log]} {cells 1462 flops 238 latches 2 problems 0}
check synth_problems {dict get [synth::parse [string map {"reported 0 problems" "reported 3 problems"} \
    [case_text logic_synth_good.log]]] problems} 3
check_error synth_no_statistics {synth::parse [case_text logic_synth_no_stat.log]} "*no statistics in the log*"
check_error synth_garbled {synth::parse [case_text logic_synth_garbled.log]} "*add up to 1460, the count is 1461*"
check_error synth_error {synth::parse "ERROR: Module `mdll_ctrl' not found!\n[case_text logic_synth_good.log]"} \
    "*yosys: ERROR: Module*"
check_error synth_no_check {synth::parse [string map {"Found and reported 0 problems." ""} \
    [case_text logic_synth_good.log]]} "*no report from check*"

# Monitor verdict: each limit alone, at and past its edge; an unflagged 1.5% case is no failure
set passing [dict create read_error_pct 0.3 flag_cycles 420 false_flags 0 \
    cases {flagged_n14_plus1p5 0 flagged_n14_plus2p5 1 flagged_n14_minus2p5 1}]
check monitor_failures_none {monitor::failures $passing} 0
check monitor_failures_read_edge {monitor::failures [dict replace $passing read_error_pct 0.5]} 0
check monitor_failures_read {monitor::failures [dict replace $passing read_error_pct 0.51]} 1
check monitor_failures_flag_edge {monitor::failures [dict replace $passing flag_cycles 512]} 0
check monitor_failures_flag {monitor::failures [dict replace $passing flag_cycles 513]} 1
check monitor_failures_false {monitor::failures [dict replace $passing false_flags 2]} 1
check monitor_failures_unflagged {monitor::failures [dict replace $passing cases \
    {flagged_n14_plus1p5 0 flagged_n14_plus2p5 0 flagged_n14_minus2p5 0}]} 2
check monitor_failures_all {monitor::failures [dict create read_error_pct 0.6 flag_cycles 600 false_flags 1 \
    cases {flagged_n14_plus2p5 0}]} 4

# Monitor figures over two runs: the worst flag and reading error, whichever run holds them
set run_15 [monitor::parse [string map {n=14 n=15 cycles=420 cycles=470 count=446 count=477 count=449 count=481} \
    [case_text logic_monitor_good.txt]]]
set both [monitor::figures [concat $records $run_15]]
set both_reversed [monitor::figures [concat $run_15 $records]]
check monitor_two_runs_flag {dict get $both flag_cycles} 470
check monitor_two_runs_flag_reversed {dict get $both_reversed flag_cycles} 470
check monitor_two_runs_error {dict get $both read_error_exact_pct} [expr {(1.0 - 477.0 / 480.0) * 100.0}] 1e-12
check monitor_two_runs_error_reversed {dict get $both_reversed read_error_exact_pct} [expr {(1.0 - 477.0 / 480.0) * 100.0}] 1e-12
check monitor_two_runs_cases {dict get $both cases} \
    {flagged_n14_plus1p5 0 flagged_n14_plus2p5 1 flagged_n14_minus2p5 0 flagged_n15_plus1p5 0 flagged_n15_plus2p5 1 flagged_n15_minus2p5 0}
check monitor_two_runs_false {dict get $both false_flags} 2

# A 1.5% or 2.5% case counts as flagged up to 512 cycles; a steady window near the exact frequency that flags is false
check monitor_case_at_limit {dict get [monitor::figures [monitor::parse [string map {cycles=530 cycles=512} \
    [case_text logic_monitor_good.txt]]]] cases} {flagged_n14_plus1p5 1 flagged_n14_plus2p5 1 flagged_n14_minus2p5 0}
check monitor_case_past_limit {dict get [monitor::figures [monitor::parse [string map {cycles=250 cycles=513} \
    [case_text logic_monitor_good.txt]]]] cases} {flagged_n14_plus1p5 0 flagged_n14_plus2p5 0 flagged_n14_minus2p5 0}
check monitor_false_exact {dict get [monitor::figures [monitor::parse [string map {"count=446 freq_err=0" "count=446 freq_err=1"} \
    [case_text logic_monitor_good.txt]]]] false_flags} 2
check_error monitor_no_two_percent {monitor::figures [lsearch -all -inline -not -regexp $records {offset_ppm -?20000 .*cycles}]} \
    "*no 2% case*"
check_error monitor_no_cases {monitor::figures [lsearch -all -inline -not -regexp $records {offset_ppm -?(15|25)000 .*cycles}]} \
    "*no 1.5% or 2.5% case*"

# Reset samples with a field missing or unreadable, and unknown bits during reset
set good_reset [case_text logic_reset_good.txt]
check_error reset_no_cycle {reset::parse [string map {"cycle=2 " ""} $good_reset]} "*line 4: no cycle*"
check_error reset_bad_phase {reset::parse [string map {phase=again phase=later} $good_reset]} "*line 6: no known phase*"
check_error reset_no_field {reset::parse [string map {"bleed_sink=000000 inj_en=0 preset=1 cp_en=0 rstb=1 "
    "bleed_sink=000000 inj_en=0 cp_en=0 rstb=1 "} $good_reset]} "*line 3: no preset*"
check_error reset_bad_bits {reset::parse [string map {trim=11011 trim=11021} $good_reset]} "*line 4: trim is \"11021\", not 5 bits*"
check_error reset_bad_end {reset::parse [string map {lock_cycles=1 lock_cycles=one} $good_reset]} "*garbled end line*"
check_error reset_bad_field {reset::parse [string map {"lock=1 " "lock:1 "} $good_reset]} "*line 4: garbled field \"lock:1\"*"
set figures [reset::figures [reset::parse [string map {"cycle=3 phase=reset band=00000" "cycle=3 phase=reset band=0X000"} $good_reset]]]
check reset_unknown_in_reset {join [concat [dict get $figures unknown_bits] [dict get $figures wrong_bits]]} {band[3] band[3]}
set figures [reset::figures [reset::parse [string map {"cycle=4 phase=again band=00000" "cycle=4 phase=again band=00010"} $good_reset]]]
check reset_again_free {list [dict get $figures unknown_outputs] [dict get $figures reset_value_errors]} {0 0}

# Synthesis logs: another module, no count, several reports and set-reset latches
set good_synth [case_text logic_synth_good.log]
check_error synth_other_module {synth::parse [string map {"=== mdll_ctrl ===" "=== mdll_top ==="} $good_synth]} \
    "*no statistics for mdll_ctrl*"
check_error synth_no_count {synth::parse [string map {"1460 cells" "1460 cell"} $good_synth]} "*no cell count*"
check synth_worst_check_last {dict get [synth::parse "Found and reported 2 problems.\n[string map {"reported 0" "reported 5"} $good_synth]"] problems} 5
check synth_worst_check_first {dict get [synth::parse "Found and reported 5 problems.\n$good_synth"] problems} 5
check synth_last_statistics {dict get [synth::parse "4. Printing statistics.\n\n=== mdll_ctrl ===\n\n     3 cells\n     3   \$_AND_\n$good_synth"] cells} 1460
check synth_flops {dict get [synth::parse [string map {"$_DFF_PN1_" "$_SDFF_PN1_"} $good_synth]] flops} 238
check synth_sr_latch {dict get [synth::parse [string map {"1460 cells" "1463 cells" "$_XOR_" "$_XOR_\n        3   $_SR_PN_"} $good_synth]] latches} 3
check synth_dlatchsr {dict get [synth::parse [string map {"1460 cells" "1461 cells" "$_XOR_" "$_XOR_\n        1   $_DLATCHSR_PPP_"} $good_synth]] latches} 1

# Bleed decode: mdll_bleed in Icarus against the benches' own decode, for every trim code

proc bleed_decodes {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir [file join $root build tests]
    set binary [file join $root build tests bleed_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $root tb bleed_tb.sv] [file join $root rtl mdll_bleed.sv]
    set decodes {}
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^code=(-?\d+) source_n=([01]{5}) sink=([01]{6})$} $line -> code source sink]} {
            dict set decodes $code [split $source$sink ""]
        }
    }
    return $decodes
}
set decodes [bleed_decodes]
check bleed_codes {dict size $decodes} 32
set mismatched {}
set wrong_units {}
dict for {code bits} $decodes {
    if {$bits ne [sim::bleed_bits $code]} { lappend mismatched $code }
    if {[sim::bleed_units $bits] != $code} { lappend wrong_units $code }
}
check bleed_rtl_matches_benches {set mismatched} {}
check bleed_units_follow_code {set wrong_units} {}
check bleed_minus_one {sim::bleed_bits -1} {1 1 1 1 1 0 0 0 0 0 1}
check bleed_plus_four {sim::bleed_bits 4} {0 1 1 1 1 0 0 0 0 0 0}
check bleed_units_swapped {sim::bleed_units {1 1 1 1 1 0 0 0 0 0 1}} -1
check_error bleed_code_range {sim::bleed_bits 16} "*not a trim code*"
check_error bleed_code_garbled {sim::bleed_bits x} "*not a trim code*"
check_error bleed_units_short {sim::bleed_units {1 1 1}} "*11 enables*"
check_error bleed_units_garbled {sim::bleed_units {1 1 1 1 2 0 0 0 0 0 0}} "*not 0 or 1*"

# Start-up trim: mdll_trim in Icarus against a stand-in detector that reads early at and above its flip code

proc trim_trials {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    file mkdir [file join $root build tests]
    set binary [file join $root build tests trim_tb.vvp]
    exec iverilog -g2012 -o $binary [file join $root tb trim_tb.sv] [file join $root rtl mdll_trim.sv]
    set trials {}
    foreach line [split [exec vvp -n $binary] \n] {
        if {[regexp {^flip=(-?\d+) early_for=(\d+) trim=(-?\d+) out_of_range=([01]) cycles=(\d+) closing=(-?\d+)$} \
                $line -> flip early_for trim out_of_range cycles closing]} {
            dict set trials $flip,$early_for [list $trim $out_of_range $cycles $closing]
        }
    }
    return $trials
}
set trials [trim_trials]
check trim_trial_count {dict size $trials} 37
set off_flip {}
foreach flip {-15 -14 -9 -2 -1 0 1 2 7 8 9 14 15} {
    lassign [dict get $trials $flip,0] trim out_of_range
    if {$trim != $flip - 1 || $out_of_range} { lappend off_flip "$flip:$trim/$out_of_range" }
}
check trim_ends_below_flip {set off_flip} {}
check trim_one_redundant_decision {lindex [dict get $trials 5,0] 2} 136
check trim_count_starts_at_last_bit {lindex [dict get $trials 5,0] 3} 80
check trim_early_at_bottom {lrange [dict get $trials -16,0] 0 1} {-16 1}
check trim_late_at_top {lrange [dict get $trials 16,0] 0 1} {15 1}
check trim_walks_up_after_early_start {lrange [dict get $trials 3,40] 0 2} {2 0 400}
check trim_walks_to_zero_flip {lrange [dict get $trials 0,60] 0 1} {-1 0}
check trim_early_through_walk {lrange [dict get $trials -12,200] 0 1} {-16 1}

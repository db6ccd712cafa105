# Unit tests of the bands bench's figures

source [file join [file dirname [info script]] .. scripts bands.tcl]
set cases [file join [file dirname [info script]] cases]

proc table {path} {
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set slow {}
    set fast {}
    foreach line $lines {
        lassign [split $line ,] band low high
        lappend slow $low
        lappend fast $high
    }
    return [list $slow $fast]
}

# Three bands 10% apart at the slow end, each tuning 15%: overlap (1.15 * 0.9 - 1) / 0.1 = 35%,
# and from band 1 to 2 (1.15 * 0.81 - 0.9) / 0.09 = 35%
lassign [table [file join $cases bands_good.csv]] slow fast
check bands_overlap {bands::overlap $slow $fast} 35.0 1e-9
check bands_overlap_worst_first {bands::overlap {5.0 4.5 4.05} {5.75 5.05 4.6575}} 10.0 1e-9
check bands_overlap_worst_last {bands::overlap {5.0 4.5 4.05} {5.75 5.175 4.545}} 10.0 1e-9
check_error bands_overlap_order {bands::overlap {4.5 5.0 4.05} {5.2 5.7 4.6}} "*not slower than band*"

# Tuning gain ln(1.15) / 0.2 V for each band; a band tuning the wrong way fails
check bands_kappas {bands::kappas $slow $fast 0.25 0.45} {0.6988 0.6988 0.6988} 1e-4
check bands_kappas_spread {bands::kappas {5.0 4.0} {5.5 4.8} 0.25 0.45} {0.4766 0.9116} 1e-4
check_error bands_kappas_swapped_ends {bands::kappas $slow $fast 0.45 0.25} "*must lie above*"
check_error bands_kappas_wrong_way {bands::kappas {5.0 4.0} {4.9 4.8} 0.25 0.45} "*not faster*"

# Spare: band 0 tunes 15% with a step of 11.11% and 2 counts of 3.57%: 15 - 13.33 - 3.57 = -1.90;
# band 1 the same step: -1.90; both orders of a worst band are tried
check bands_spare {bands::spare $slow $fast [expr {2.0 / 56}] 3.5 6.0} {-1.9048 0} 1e-4
check bands_spare_worst_second {bands::spare {5.0 4.9 3.9} {5.5 5.39 4.5} 0.0 3.5 6.0} {-20.7692 1} 1e-4
check bands_spare_worst_first {bands::spare {5.0 4.0 3.9} {5.5 4.8 4.5} 0.0 3.5 6.0} {-20.0 0} 1e-4
check_error bands_spare_none_in_use {bands::spare $slow $fast 0.0 1.0 2.0} "*no band reaches*"

# Garbled and short tables
lassign [table [file join $cases bands_garbled.csv]] slow fast
check_error bands_garbled {bands::overlap $slow $fast} "*is not a frequency*"
check_error bands_short {bands::overlap {5.0} {5.5}} "*1 slow and 1 fast*"
check_error bands_missing {bands::kappas {5.0 4.5} {5.5} 0.25 0.45} "*2 slow and 1 fast*"

# Step ratio: 7.0 to 2.6 GHz with the switches against 7.3 to 2.5 GHz hard-wired
check bands_step_ratio {bands::step_ratio {7.0 5.1 2.6} [expr {1 / 7.3e9}] [expr {1 / 2.5e9}]} [expr {4.4 / 4.8}] 1e-9
check bands_step_ratio_short_span {bands::step_ratio {7.0 5.1 4.6} [expr {1 / 7.3e9}] [expr {1 / 2.5e9}]} 0.5 1e-9
check_error bands_step_ratio_swapped {bands::step_ratio {7.0 5.1 2.6} [expr {1 / 2.5e9}] [expr {1 / 7.3e9}]} "*not slower with every capacitor on*"
check_error bands_step_ratio_garbled {bands::step_ratio {7.0 5.1 2.6} {} 4e-10} "*\"\" is not a period*"
check_error bands_step_ratio_zero {bands::step_ratio {7.0 5.1 2.6} 1.4e-10 0} "*\"0\" is not a period*"
check_error bands_step_ratio_one_band {bands::step_ratio {7.0} 1.4e-10 4e-10} "*1 slow and 1 fast*"

# Ring logs: the period, a numerical failure (retried with fallbacks), a count too short for the
# run (retried longer) and every other failure
proc sim::fail {message} { error "bench failed: $message" }
proc log_of {text} {
    set handle [file tempfile path bands.log]
    puts -nonewline $handle $text
    close $handle
    set state [log_state $path]
    file delete $path
    return [string map [list $path LOG] $state]
}
set header "Circuit: * ring, band 3, vctrl 0.25\nDoing analysis at TEMP = 25.000000 and TNOM = 25.000000\n"
check bands_log_period {log_of "${header}period = 2.512345e-10\nsim_end_marker\n"} {period 2.512345e-10}
check bands_log_timestep {log_of "${header}doAnalyses: TRAN:  Timestep too small; time = 1.2e-10\nsim_end_marker\n"} numeric
check bands_log_operating_point {log_of "${header}Warning: operating point could not be simulated\n"} numeric
check bands_log_short {
    log_of "${header}measure  end_time  when(WHEN) : out of interval\nError: no such vector end_time\nsim_end_marker\n"
} short
check bands_log_aborted {log_of "${header}simulation(s) aborted\nperiod = 2.5e-10\nsim_end_marker\n"} {failed: 'simulation(s) aborted' in LOG}
check bands_log_error {log_of "${header}Error: no such vector end_time\nsim_end_marker\n"} {failed: 'Error' in LOG}
check bands_log_no_marker {log_of "${header}period = 2.5e-10\n"} {failed: no end marker in LOG}
check bands_log_no_period {log_of "${header}sim_end_marker\n"} {failed: no period in LOG}
check bands_log_garbled_period {log_of "${header}period = 2.5e-10s\nsim_end_marker\n"} {failed: no period in LOG}
check bands_log_negative_period {log_of "${header}period = -2.5e-10\nsim_end_marker\n"} {failed: no period in LOG}
check bands_log_nan_period {log_of "${header}period = nan\nsim_end_marker\n"} {failed: no period in LOG}
check bands_log_inf_period {log_of "${header}period = inf\nsim_end_marker\n"} {failed: no period in LOG}
check bands_log_error_value {log_of "${header}Error = 1e-3\nperiod = 2.5e-10\nsim_end_marker\n"} {period 2.5e-10}
check bands_log_missing {string match "failed: no log *" [log_state [file join $cases no_such.log]]} 1

# Subcircuit bodies: comments dropped, continuation lines joined
set netlist ".subckt other a b\nR1 a b 1k\n.ends\n.SUBCKT capbank vdd vss node\n* bank\nNc0 vss node vss vss nmos_lvt \$ band 0\n+ l=20n nfin=2\n\nNc1 vss node vss vss nmos_lvt l=20n nfin=4\n.ends capbank\n"
check bands_subckt_lines {lmap line [subckt_lines $netlist capbank] { regexp -all -inline {\S+} $line }} \
    {{Nc0 vss node vss vss nmos_lvt l=20n nfin=2} {Nc1 vss node vss vss nmos_lvt l=20n nfin=4}}
check bands_subckt_other {subckt_lines $netlist other} {{R1 a b 1k}}
check_error bands_subckt_missing {subckt_lines $netlist dline} "*no subcircuit dline in the cells*"

# Hard-wired banks from the schematics: every band capacitor tied to vss, and the line built on them
set text [hardwired_line]
set on [lindex [regexp -inline {\.subckt bank_on [^\n]*\n(.*?)\.ends bank_on} $text] 1]
check bands_hardwired_on {lmap line [split [string trim $on] \n] { lrange $line 1 4 }} [lrepeat 5 {vss node vss vss}]
check bands_hardwired_off {regexp {\.subckt bank_off [^\n]*\n\.ends bank_off} $text} 1
check bands_hardwired_lines {list [regexp -all -line {^x\S+ .* bank_on$} $text] [regexp -all -line {^x\S+ .* bank_off$} $text] [regexp -all {capbank} $text]} {8 8 0}

# A netlist whose bank lacks a capacitor
set handle [file tempfile netlist capbank.sp]
puts $handle ".subckt capbank vdd vss node b0 b1 b2 b3 b4\nNcap0 plate0 node plate0 vss nmos_lvt l=230n nfin=1\n.ends capbank"
close $handle
set env(SIGNOFF_NETLIST) $netlist
check_error bands_hardwired_short {hardwired_line} "*expected 5 band capacitors in capbank, found 1*"
unset env(SIGNOFF_NETLIST)
file delete $netlist

# Ring deck: a stalled run is repeated at 2 ps at most, then with KLU at 1 ps
set first_rise 2
set periods 3
proc deck_setting {step fallback} {
    set text [deck 5 0.3 1e-9 $step dline $fallback]
    list [lindex [regexp -inline {\.options [^\n]*} $text] 0] [lindex [regexp -inline {\.tran \S+ \S+ 0 (\S+)} $text] 1]
}
check bands_deck_first {deck_setting 3.6e-12 0} {{.options method=trap rshunt=1e12} 3.6e-12}
check bands_deck_stalled {deck_setting 3.6e-12 1} {{.options method=trap rshunt=1e12} 2e-12}
check bands_deck_stalled_fine {deck_setting 1.5e-12 1} {{.options method=trap rshunt=1e12} 1.5e-12}
check bands_deck_stalled_again {deck_setting 3.6e-12 2} {{.options method=trap rshunt=1e12 klu} 1e-12}

# Keep margin at N = 18: the threshold is 18 * 250 MHz * 73 / 72 = 4.5625 GHz, so 5.01875 GHz is
# 10% over it and 4.5625 GHz exactly on it; a slower band reads negative
check bands_keep_margin {bands::keep_margin 5.01875e9 18 250e6} 10.0 1e-9
check bands_keep_margin_edge {bands::keep_margin 4.5625e9 18 250e6} 0.0 1e-9
check bands_keep_margin_slow {bands::keep_margin 4.10625e9 18 250e6} -10.0 1e-9
check bands_keep_margin_n14 {bands::keep_margin 3.5625e9 14 250e6} 0.0 1e-9
check_error bands_keep_margin_garbled {bands::keep_margin nan 18 250e6} "*not a frequency*"
check_error bands_keep_margin_zero {bands::keep_margin 0 18 250e6} "*not a frequency*"
check_error bands_keep_margin_n {bands::keep_margin 5e9 x 250e6} "*positive integer*"

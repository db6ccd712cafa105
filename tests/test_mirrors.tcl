# Unit tests of the mirror bench's figures

source [file join [file dirname [info script]] .. scripts mirrors_mm.tcl]

# A bias of 7 uA into the pump and 19 uA into the ramp, held 2 mV over vsc
set bias [dict create ibias 7e-6 ibias_before 6.93e-6 iramp 19e-6 iramp_before 19e-6 held 0.352 vsc 0.350 tau_bias 150e-9]

# Pumps with dn 10% over up at 0.25 V, equal at 0.35 V and 4% under at 0.45 V; bleed units of
# 5 nA (sources) and 6 nA (sinks) at 0.35 V
proc pump {up dn source sink} { dict create i_up $up i_dn $dn i_bleed_source $source i_bleed_sink $sink }
set pumps [dict create 0.25 [pump 50e-6 55e-6 5e-9 6e-9] 0.35 [pump 56e-6 56e-6 5e-9 6e-9] 0.45 [pump 60e-6 57.6e-6 5e-9 6e-9]]
set figures [mirrors::seed_figures $bias $pumps]

check mirrors_ibias {dict get $figures ibias_ua} 7.0 1e-9
check mirrors_ibias_moves {dict get $figures ibias_moves_pct} 1.0101 1e-3
check mirrors_iramp {dict get $figures iramp_ua} 19.0 1e-9
check mirrors_iramp_still {dict get $figures iramp_moves_pct} 0.0 1e-9
check mirrors_tau {dict get $figures tau_bias_ns} 150.0 1e-6
check mirrors_offset {dict get $figures ota_offset_mv} 2.0 1e-6
check mirrors_updn_low {dict get $figures updn_pct_250} 10.0 1e-6
check mirrors_updn_middle {dict get $figures updn_pct_350} 0.0 1e-6
check mirrors_updn_high {dict get $figures updn_pct_450} -4.0 1e-6
check mirrors_up_high {dict get $figures up_ua_450} 60.0 1e-6
check mirrors_dn_low {dict get $figures dn_ua_250} 55.0 1e-6
check mirrors_icp {dict get $figures icp_ua} 56.0 1e-6

# Full scale 15 x 5 + 16 x 6 = 171 nA: 12.214 ps over 4 ns at 56 uA, 0.394 ps a step
check mirrors_full_scale {dict get $figures trim_full_scale_ps} 12.2143 1e-3
check mirrors_step {dict get $figures trim_step_ps} 0.39401 1e-4

# Up and dn swapped turn the sign
set swapped [dict create 0.35 [pump 56e-6 50.4e-6 5e-9 6e-9]]
check mirrors_updn_swapped {dict get [mirrors::seed_figures $bias $swapped] updn_pct_350} -10.0 1e-6

# Missing and garbled input
check_error mirrors_no_middle {mirrors::seed_figures $bias [dict create 0.25 [pump 50e-6 55e-6 5e-9 6e-9]]} "*0.35*"
check_error mirrors_no_ramp {mirrors::seed_figures [dict remove $bias iramp] $pumps} "*no iramp*"
check_error mirrors_garbled_held {mirrors::seed_figures [dict replace $bias held x] $pumps} "*not a number*"
check_error mirrors_dead_bias {mirrors::seed_figures [dict replace $bias ibias 0] $pumps} "*not positive*"
check_error mirrors_no_dn {mirrors::seed_figures $bias [dict create 0.35 [dict remove [pump 56e-6 56e-6 5e-9 6e-9] i_dn]]} "*no i_dn*"
check_error mirrors_reversed_sink {mirrors::seed_figures $bias [dict create 0.35 [pump 56e-6 56e-6 5e-9 -6e-9]]} "*not positive*"

# Worst deviation and worst value, unequal values in both orders
check mirrors_worst_low_first {mirrors::worst_deviation 10.0 {8.0 11.0}} -20.0 1e-9
check mirrors_worst_high_first {mirrors::worst_deviation 10.0 {13.0 8.5}} 30.0 1e-9
check mirrors_worst_value {mirrors::worst {1.5 -2.5 2.0}} -2.5 1e-12
check mirrors_worst_value_reversed {mirrors::worst {2.0 -2.5 1.5}} -2.5 1e-12
check mirrors_worst_positive {mirrors::worst {-1.0 3.0}} 3.0 1e-12
check_error mirrors_worst_empty {mirrors::worst {}} "*no values*"
check_error mirrors_worst_zero_nominal {mirrors::worst_deviation 0 {1.0}} "*zero*"
check_error mirrors_worst_garbled {mirrors::worst_deviation 10.0 {8.0 nan}} "*not a number*"

# A seed's printed figures
check mirrors_parse {mirrors::parse "icp_ua = 56.1000\nibias_ua = 7.0000\n"} {icp_ua 56.1000 ibias_ua 7.0000}
check_error mirrors_parse_stray {mirrors::parse "icp_ua = 56.1\nngspice warning\n"} "*unparsed line*"
check_error mirrors_parse_twice {mirrors::parse "icp_ua = 56.1\nicp_ua = 57\n"} "*twice*"
check_error mirrors_parse_empty {mirrors::parse "\n"} "*no figures*"
check_error mirrors_parse_garbled {mirrors::parse "icp_ua = fast\n"} "*not a number*"

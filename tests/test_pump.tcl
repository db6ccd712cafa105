# Unit tests of the pump bench's figures

source [file join [file dirname [info script]] .. scripts pump.tcl]

# Pump current
check pump_current {pump::current 13e-15 -13e-15 200e-12} 65e-6 1e-12
check pump_current_offset_cancels {pump::current 14e-15 -12e-15 200e-12} 65e-6 1e-12
check_error pump_current_swapped {pump::current -13e-15 13e-15 200e-12} "*wrong sign*"
check_error pump_current_zero_offset {pump::current 13e-15 -13e-15 0} "*must be positive*"
check_error pump_current_garbled {pump::current abc -13e-15 200e-12} "*not a number*"
check_error pump_current_missing {pump::current {} -13e-15 200e-12} "*not a number*"

# Trim LSB: 30 nA more for 4 ns is 0.12 fC a step, 1.85 ps of 65 uA
check pump_trim_lsb {pump::trim_lsb 0.62e-15 0.38e-15 65e-6} 1.8461538e-12 1e-18
check pump_trim_lsb_half {pump::trim_lsb 0.56e-15 0.44e-15 65e-6} 0.9230769e-12 1e-18
check_error pump_trim_swapped {pump::trim_lsb 0.38e-15 0.62e-15 65e-6} "*does not add charge*"
check_error pump_trim_garbled {pump::trim_lsb 0.62e-15 nan 65e-6} "*not a number*"

# I_cp / C_int in V/us
check pump_slew {pump::slew 65e-6 1.1e-12} 59.0909 1e-3
check pump_slew_double {pump::slew 130e-6 1.1e-12} 118.1818 1e-3
check_error pump_slew_negative {pump::slew 65e-6 -1.1e-12} "*must be positive*"
check_error pump_slew_garbled {pump::slew 65e-6 pF} "*not a number*"

# Reference against C_sc * vdd/2 * f_ref: 93 fF at 0.7 V and 250 MHz is 8.1375 uA
check pump_reference {pump::reference_ratio 8.1375e-6 93e-15 0.7 250e6} 1.0 1e-9
check pump_reference_low {pump::reference_ratio 8.0561e-6 93e-15 0.7 250e6} 0.99 1e-5
check pump_reference_ss {pump::reference_ratio 9.2768e-6 111.6e-15 0.665 250e6} 1.0 1e-4
check_error pump_reference_negative {pump::reference_ratio -8.1e-6 93e-15 0.7 250e6} "*not positive*"
check_error pump_reference_no_cap {pump::reference_ratio 8.1e-6 0 0.7 250e6} "*must be positive*"
check_error pump_reference_garbled {pump::reference_ratio 8.1e-6 fF 0.7 250e6} "*not a number*"

# C_sc from the bias cell's netlist, not from another cell's capacitor of the same name
set netlist ".subckt lf vdd vss vctrl\nCsc vctrl vss {1.66p*cpass}\n.ends lf\n.SUBCKT bias vdd vss enb\nNsc_dump sc_top phase2 vss vss nmos_lvt l=20n nfin=4\nCsc sc_top vss {93f*cpass} \$ 93 fF\n.ends bias"
check pump_capacitance [list pump::capacitance $netlist bias csc] 93e-15 1e-20
check pump_capacitance_other_cell [list pump::capacitance $netlist lf Csc] 1.66e-12 1e-18
check_error pump_capacitance_missing [list pump::capacitance $netlist bias cheld] "*no cheld in subcircuit bias*"
check_error pump_capacitance_no_cell [list pump::capacitance $netlist cp csc] "*no csc in subcircuit cp*"
check_error pump_capacitance_unscaled {pump::capacitance ".subckt bias a b\nCsc sc_top vss 93f\n.ends" bias csc} "*not a value times cpass*"

# Pump currents from the held vctrl source: up adds current, dn draws it, idle is the offset
check pump_mirror {pump::mirror 1e-9 65.001e-6 -64.999e-6 8.125e-6} {65e-6 65e-6 8.0 8.0} 1e-12
check pump_mirror_unequal {pump::mirror -2e-9 64.998e-6 -65.002e-6 8.125e-6} {65e-6 65e-6 8.0 8.0} 1e-12
check pump_mirror_ratio {pump::mirror 0 60e-6 -70e-6 8.125e-6} {60e-6 70e-6 7.384615 8.615385} 1e-6
check_error pump_mirror_swapped {pump::mirror 0 -65e-6 65e-6 8.125e-6} "*up does not add current*"
check_error pump_mirror_dn_wrong {pump::mirror 0 65e-6 65e-6 8.125e-6} "*dn does not draw current*"
check_error pump_mirror_no_bias {pump::mirror 0 65e-6 -65e-6 0} "*must be positive*"
check_error pump_mirror_garbled {pump::mirror 0 65e-6 {} 8.125e-6} "*not a number*"

# sim::fail exits, which would end the test run
proc sim::fail {message} { error "bench failed: $message" }

# Bias start: every node within 0.5 mV of its value ten cycles earlier
check pump_settled {pump::settled_ic xbias. {gate held vsc} {0.41 0.3 0.2} {0.4103 0.3 0.1996} 160} \
    ".ic v(xbias.gate)=0.41 v(xbias.held)=0.3 v(xbias.vsc)=0.2"
check pump_settled_core {pump::settled_ic xcore.xbias. {gate} {0.41} {0.41} 160} ".ic v(xcore.xbias.gate)=0.41"
check_error pump_settled_rising {pump::settled_ic xbias. {gate held vsc} {0.41 0.3 0.2} {0.41 0.3 0.1994} 160} "*vsc still moves after 160 cycles*"
check_error pump_settled_falling {pump::settled_ic xbias. {gate held vsc} {0.41 0.3 0.2} {0.4106 0.3 0.2} 160} "*gate still moves*"
check_error pump_settled_short {pump::settled_ic xbias. {gate held vsc} {0.41 0.3} {0.41 0.3} 160} "*3 bias nodes, 2 end*"
check_error pump_settled_garbled {pump::settled_ic xbias. {gate} {nan} {0.41} 160} "*not a number*"

# Reset overlap from the later rise to the earlier fall, and the power, each the larger of the runs
proc edges {up_rise up_fall dn_rise dn_fall supply} {
    return [dict create up_rise $up_rise up_fall $up_fall dn_rise $dn_rise dn_fall $dn_fall supply $supply]
}
set wide [edges 4.99e-9 5.035e-9 5.001e-9 5.04e-9 -1.31e-5]
set narrow [edges 4.99e-9 5.031e-9 5.002e-9 5.033e-9 -1.4e-5]
check pump_zero_offset {pump::zero_offset [list $wide $narrow] 5e-9 0.7} {34e-12 9.8e-6} 1e-15
check pump_zero_offset_reversed {pump::zero_offset [list $narrow $wide] 5e-9 0.7} {34e-12 9.8e-6} 1e-15
check pump_zero_offset_dn_first {pump::zero_offset [list [edges 5.002e-9 5.03e-9 4.995e-9 5.04e-9 -1e-5]] 5e-9 0.7} {28e-12 7e-6} 1e-15
check_error pump_zero_offset_apart {pump::zero_offset [list [edges 4.99e-9 5.0e-9 5.01e-9 5.03e-9 -1e-5]] 5e-9 0.7} "*do not overlap*"
check_error pump_zero_offset_late {pump::zero_offset [list $wide [edges 5.16e-9 5.2e-9 5.155e-9 5.21e-9 -1e-5]] 5e-9 0.7} \
    "*up_rise is not near the last reference edge*"
check_error pump_zero_offset_missing {pump::zero_offset [list [dict remove $wide supply]] 5e-9 0.7} "*has no supply*"
check_error pump_zero_offset_garbled {pump::zero_offset [list [dict replace $wide dn_fall x]] 5e-9 0.7} "*\"x\" is not a number*"
check_error pump_zero_offset_none {pump::zero_offset {} 5e-9 0.7} "*no zero-offset run*"

# Arbiter offset: early high below a threshold, 8 halvings of 8 ps leave 31 fs
proc early {threshold offset} { expr {$offset < $threshold} }
check pump_bisect {pump::bisect {early 0.37e-12} -4e-12 4e-12 8} 0.359375e-12 1e-20
check pump_bisect_negative {pump::bisect {early -1.3e-12} -4e-12 4e-12 8} -1.296875e-12 1e-20
check pump_bisect_fine {pump::bisect {early 0.37e-12} -4e-12 4e-12 16} 0.37e-12 1e-16
check_error pump_bisect_inverted {pump::bisect {apply {{offset} { expr {$offset > 0} }}} -4e-12 4e-12 8} "*does not flip between -4.0 and 4.0 ps*"
check_error pump_bisect_outside {pump::bisect {early 5e-12} -4e-12 4e-12 8} "*does not flip*"

# C_int from the log
check pump_cint {pump::cint "cap = 1.0123e-12\nsim_end_marker"} 1.0123e-12 1e-18
check_error pump_cint_negative {pump::cint "cap = -1.0123e-12\nsim_end_marker"} "*C_int reads -1.0123e-12 F*"
check_error pump_cint_missing {pump::cint "capacitance = 1e-12\nsim_end_marker"} "*no value for cap*"

# Arbiter decision from the level of early at the end of a run
check pump_early_high {pump::early_high "early_level = 0.698\nsim_end_marker" 0.7} 1
check pump_early_low {pump::early_high "early_level = 0.002\nsim_end_marker" 0.7} 0
check pump_early_above_middle {pump::early_high "early_level = 0.36\nsim_end_marker" 0.7} 1
check pump_early_below_middle {pump::early_high "early_level = 0.34\nsim_end_marker" 0.7} 0
check_error pump_early_missing {pump::early_high "sim_end_marker" 0.7} "*no value for early_level*"
check_error pump_early_vdd {pump::early_high "early_level = 0.36" {}} "*\"\" is not a number*"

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

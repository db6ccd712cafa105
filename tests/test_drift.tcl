# Unit tests of the drift bench's figures

source [file join [file dirname [info script]] .. scripts drift.tcl]

# Gains: 4.03 and 3.97 GHz around 4 GHz over +-10 mV is +0.075 %/mV; a ring slowing when hot is negative
check drift_gain_supply {drift::gain 3.97e9 4.0e9 4.03e9 10} 0.075 1e-9
check drift_gain_temperature {drift::gain 4.01e9 4.0e9 3.99e9 10} -0.025 1e-9
check_error drift_gain_garbled {drift::gain 3.97e9 {} 4.03e9 10} "*not a positive number*"
check_error drift_gain_nan {drift::gain 3.97e9 nan 4.03e9 10} "*not a positive number*"

# Held drift adds both magnitudes: 0.15 %/mV over 14 mV and 0.01 %/C over 40 C
check drift_total {drift::total 0.15 -0.01 14 40} 2.5 1e-9
check drift_total_signs {drift::total -0.15 0.01 14 40} 2.5 1e-9
check_error drift_total_garbled {drift::total 0.15 x 14 40} "*not a number*"

# Margins around vpreset: 10% below and 4% above it, a 3% step, 3.57% of counts and 2.5% of drift
check drift_margins {drift::margins 4.0e9 4.4e9 4.576e9 4.271845e9 [expr {2.0 / 56}] 2.5} {0.3286 1.5} 1e-3
check drift_margins_fast_short {drift::margins 4.0e9 4.4e9 4.444e9 4.271845e9 0.0 2.5} {3.9 -1.5} 1e-3
check_error drift_margins_outside {drift::margins 4.0e9 4.7e9 4.6e9 4.2e9 0.0 2.5} "*does not lie inside*"
check_error drift_margins_next_faster {drift::margins 4.0e9 4.4e9 4.6e9 4.5e9 0.0 2.5} "*not slower*"
check_error drift_margins_garbled {drift::margins 4.0e9 abc 4.6e9 4.2e9 0.0 2.5} "*not a frequency*"

# Slowest band kept: 20% below vpreset, 11.11% above, a pull of 3.6 / 3.5 (2.857%), a fifth of the
# 2.778% step from the band above and 5% of drift
check drift_slowest {drift::slowest_margins 3.0e9 3.6e9 4.0e9 3.5e9 3.7e9 5.0} {11.587 6.111} 1e-3
check drift_slowest_pull {drift::slowest_margins 3.0e9 3.6e9 4.0e9 3.0e9 3.7e9 5.0} {-5.556 6.111} 1e-3
check_error drift_slowest_target_above {drift::slowest_margins 3.0e9 3.6e9 4.0e9 3.7e9 3.8e9 5.0} "*slower than the target*"
check_error drift_slowest_faster {drift::slowest_margins 3.0e9 3.6e9 4.0e9 3.5e9 3.5e9 5.0} "*not faster*"
check_error drift_slowest_outside {drift::slowest_margins 3.0e9 4.1e9 4.0e9 3.5e9 4.2e9 5.0} "*does not lie inside*"
check_error drift_slowest_garbled {drift::slowest_margins 3.0e9 3.6e9 x 3.5e9 3.7e9 5.0} "*not a frequency*"

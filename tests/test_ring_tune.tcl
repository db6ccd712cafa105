# Unit tests of the generated tuning table of the behavioural ring

source [file join [file dirname [info script]] .. scripts behav.tcl]
source [file join [file dirname [info script]] .. scripts ring_tune_va.tcl]

# The committed module is the generator's output for the model's points
set handle [open [file join $behav::root model ring_tune.va]]
set committed [string trimright [read $handle] \n]
close $handle
check ring_tune_current {expr {$committed eq [ring_tune::text $behav::points]}} 1
check ring_tune_points {regexp -all -line {^\s*parameter real v_\d+ = } [ring_tune::text $behav::points]} [llength $behav::points]
check ring_tune_frequencies {regexp -all -line {^\s*parameter real f_\d+_\d+ = } [ring_tune::text {0.25 0.35 0.45}]} 96
check_error ring_tune_two_points {ring_tune::text {0.25 0.45}} "*at least 3 points*"
check_error ring_tune_garbled {ring_tune::text {0.25 x 0.45}} "*\"x\" is not a vctrl level*"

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

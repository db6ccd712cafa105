# Unit tests of the deck writer's merging of repeated units

source [file join [file dirname [info script]] .. scripts sim.tcl]

set cell [file normalize [file join [file dirname [info script]] cases merge_cell.sp]]
set deck "* merge test\n.include \"$cell\"\nx1 vdd 0 g d mcell\nNtop_1 a b 0 0 nmos_lvt l=20n\nNtop_2 a b 0 0 nmos_lvt l=20n\n.control\nop\n.endc\n.end"
set merged [sim::merge_parallel $deck]
set lines [split $merged \n]

# Three units of 2 fins become one of 6, the other ones stay, and the units' order of keys does not matter
check merge_units {llength [lsearch -all -regexp $lines {^Nunit_}]} 1
check merge_unit_fins {regexp -inline {nfin=\d+} [lsearch -inline -regexp $lines {^Nunit_1 }]} nfin=6
check merge_other_nets {regexp -inline {nfin=\d+} [lsearch -inline -regexp $lines {^Nother }]} nfin=1
check merge_other_length {regexp -inline {nfin=\d+} [lsearch -inline -regexp $lines {^Nlong }]} nfin=2
check merge_resistor {llength [lsearch -all -regexp $lines {^Rload }]} 1

# At the top, units without nfin count one fin each; the control block passes unchanged
check merge_top {regexp -inline {nfin=\d+} [lsearch -inline -regexp $lines {^Ntop_1 }]} nfin=2
check merge_top_once {llength [lsearch -all -regexp $lines {^Ntop_2 }]} 0
check merge_control {string range $merged [string first .control $merged] end} ".control\nop\n.endc\n.end"

# Units sized by a parameter stay apart
set sized [split [sim::merge_parallel "* t\n.subckt p a b nf=2\nNp_1 a b 0 0 nmos_lvt l=20n nfin={nf}\nNp_2 a b 0 0 nmos_lvt l=20n nfin={nf}\n.ends p\n.end"] \n]
check merge_sized {llength [lsearch -all -regexp $sized {^Np_}]} 2
check merge_sized_kept {lsearch -inline -regexp $sized {^Np_2 }} "Np_2 a b 0 0 nmos_lvt l=20n nfin={nf}"

# Garbled transistor lines and a missing include fail
check_error merge_garbled {sim::merge_parallel "* t\nNbad a b 0 0 nmos_lvt l=20n nfin\n.end"} "*not KEY=VALUE*"
check_error merge_short {sim::merge_parallel "* t\n.subckt c a\nNbad a b 0 0 nmos_lvt\n.ends c\n.end"} "*too few fields*"
check_error merge_fins {sim::merge_parallel "* t\nNbad a b 0 0 nmos_lvt l=20n nfin=0\n.end"} "*nfin*"
check_error merge_missing {sim::merge_parallel "* t\n.include \"/nonexistent/nokit.sp\"\n.end"} "*missing*"

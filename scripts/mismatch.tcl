# Threshold mismatch on fixed seeds: every transistor instance of the design gets its own delvtrand

namespace eval mismatch {
    # Five named seeds; a name stands for its draws in every bench
    variable names {amber birch cedar delta ember}
    variable sigma 0.015
}

# Seed name of this run from SEED in the environment, "" for none. An unknown name stops the run.
proc mismatch::seed {} {
    variable names
    if {![info exists ::env(SEED)] || $::env(SEED) eq ""} { return "" }
    set seed $::env(SEED)
    if {$seed ni $names} { error "mismatch: SEED \"$seed\" is none of the seeds ($names)" }
    return $seed
}

# Offset in V of the device at PATH (its lower-case instance path from the top of the core, for
# example xbias.nref_1) on SEED: a normal draw of sigma from a hash of both, the same in every deck
proc mismatch::draw {seed path} {
    variable names
    variable sigma
    if {$seed ni $names} { error "mismatch: \"$seed\" is none of the seeds ($names)" }
    if {$path eq ""} { error "mismatch: no device path" }

    # Two uniforms in (0, 1) from two hashes, then Box-Muller
    set uniforms {}
    foreach salt {a b} {
        set hash [zlib crc32 "$seed/$path/$salt"]
        set hash [expr {($hash * 2654435761 + [zlib adler32 "$salt/$path/$seed"]) % 4294967291}]
        lappend uniforms [expr {($hash + 0.5) / 4294967291.0}]
    }
    lassign $uniforms u1 u2
    return [expr {$sigma * sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1) * $u2)}]
}

# Text of a deck with included netlists read in, continuation lines joined and .control blocks
# kept apart. Returns the lines before .control and the .control block's text.
proc mismatch::expand {text {depth 0}} {
    if {$depth > 8} { error "mismatch: includes nested more than 8 deep" }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {![file isfile $path]} { error "mismatch: included file $path is missing" }
            set handle [open $path]
            set body [read $handle]
            close $handle
            # Model cards stay included; only netlists with subcircuits are read in
            if {[regexp -nocase -line {^\s*\.subckt\s} $body]} {
                lappend lines {*}[expand $body [expr {$depth + 1}]]
                continue
            }
        }
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# DECK with every nmos_ and pmos_ instance inside a subcircuit given its own delvtrand on SEED. Each
# instance of a subcircuit becomes its own copy of it, so repeated instances draw apart. A device's
# path starts below the core (an instance of mdll_core), so a bench that names its blocks as the
# core does (xbias, xcp) gives them the core's draws. Devices at the top of a deck are the bench's
# own stand-ins and keep no offset.
proc mismatch::apply {deck seed} {
    draw $seed check

    # .control blocks pass unchanged
    set control ""
    set start [string first "\n.control" [string tolower $deck]]
    if {$start >= 0} {
        set control [string range $deck $start end]
        set deck [string range $deck 0 [expr {$start - 1}]]
    }

    # Subcircuit bodies by name, and the lines outside them
    set bodies [dict create]
    set heads [dict create]
    set top {}
    set inside ""
    foreach line [expand $deck] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} { error "mismatch: subcircuit [lindex $words 1] opens inside $inside" }
            set inside [string tolower [lindex $words 1]]
            dict set heads $inside $words
            dict set bodies $inside {}
        } elseif {$first eq ".ends"} {
            if {$inside eq ""} { error "mismatch: .ends outside a subcircuit" }
            set inside ""
        } elseif {$inside ne ""} {
            dict lappend bodies $inside $line
        } else {
            lappend top $line
        }
    }
    if {$inside ne ""} { error "mismatch: subcircuit $inside has no .ends" }

    variable copies {}
    variable count 0
    set lines {}
    foreach line $top { lappend lines [instance $line "" $seed $bodies $heads] }
    return [join [concat $lines $copies] \n]$control
}

# One line of a netlist at PATH (the instance path above it, "" at the top or at the core): an
# instance of a subcircuit becomes an instance of its own copy, with the copy appended to copies.
proc mismatch::instance {line path seed bodies heads} {
    variable copies
    variable count
    set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
    set name [string tolower [lindex $words 0]]
    if {[string index $name 0] ne "x"} { return $line }

    # The subcircuit is the last word that is not a parameter
    set index [expr {[llength $words] - 1}]
    while {$index > 0 && ([string first = [lindex $words $index]] >= 0 || [string tolower [lindex $words $index]] eq "params:")} { incr index -1 }
    set cell [string tolower [lindex $words $index]]
    if {![dict exists $bodies $cell]} { return $line }

    set below [expr {$cell eq "mdll_core" ? "" : "$path$name."}]
    set copy "${cell}_mm[incr count]"
    set body {}
    foreach inner [dict get $bodies $cell] {
        set inner_words [regexp -all -inline {\S+} [lindex [split $inner \$] 0]]
        set first [string tolower [lindex $inner_words 0]]
        if {[string index $first 0] eq "n" && [regexp -nocase {^[np]mos_} [lindex $inner_words 5]]} {
            if {[regexp -nocase {delvtrand} $inner]} { error "mismatch: $below$first already sets delvtrand" }
            set offset [format %.6e [draw $seed $below$first]]
            lappend body "[string trimright [lindex [split $inner \$] 0]] delvtrand=$offset"
        } else {
            lappend body [instance $inner $below $seed $bodies $heads]
        }
    }
    set head [dict get $heads $cell]
    lappend copies [join [lreplace $head 1 1 $copy]] {*}$body ".ends $copy"
    return [join [lreplace $words $index $index $copy]]
}

# ==============================================================================
# extract.test  Unit tests of the MOS merge of extracted netlists
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] extract-test-[pid]]
file mkdir [temporaryDirectory]

set script [file join $root tools extract.tcl]
set case   [file join $root tests cases extract_fingers.spice]

proc merge {in} {
    set out [file join [temporaryDirectory] merged.spice]
    file delete $out
    exec [info nameofexecutable] $::script $in $out
    set channel [open $out]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

proc element {lines name} {
    set found [lsearch -inline -regexp $lines "^$name "]
    if {$found eq ""} {
        error "no element $name"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

# X1, X2 (drain and source exchanged, junctions with them) and X3 (m=2) are
# one group of four fingers. X4 has another length.
test parallel-fingers {fingers on the same nets become one device with m} -body {
    set lines [merge $case]
    list [regexp -inline {m=\d+} [element $lines X1]] \
        [llength [lsearch -all -regexp $lines {^X[23] }]] \
        [regexp -inline {m=\d+} [element $lines X4]]
} -result {m=4 0 {}}

test exchanged-ends {the exchanged finger keeps its junctions on their nets} -body {
    set lines [merge $case]
    set words [regexp -all -inline {\S+} [element $lines X1]]
    list [lrange $words 1 4] [lsearch -inline $words ad=*] [lsearch -inline $words as=*]
} -result {{a g vss vss} ad=0.2p as=0.3p}

test continuation {a continued line joins its element} -body {
    regexp -inline {m=\d+} [element [merge $case] X5]
} -result m=2

test capacitors-kept {every cmim unit and capacitor stays its own element} -body {
    set lines [merge $case]
    list [llength [lsearch -all $lines {X[78] a b cap_cmim*}]] [llength [lsearch -all $lines {C0 *}]]
} -result {2 1}

test mos-count {the count of devices written} -body {
    llength [lsearch -all -regexp [merge $case] {sg13_lv_[np]mos}]
} -result 3

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test missing-input {a missing netlist fails} -body {
    merge [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*}

test garbled-parameter {a MOS word that is no parameter fails} -body {
    set path [file join [temporaryDirectory] garbled.spice]
    set channel [open $path w]
    puts $channel "X1 a g vss vss sg13_lv_nmos w=1u l=0.13u junk"
    close $channel
    merge $path
} -returnCodes error -match glob -result {*unexpected word junk*}

test fractional-m {an m that is not a whole number fails} -body {
    set path [file join [temporaryDirectory] fraction.spice]
    set channel [open $path w]
    puts $channel "X1 a g vss vss sg13_lv_nmos w=1u l=0.13u m=1.5"
    close $channel
    merge $path
} -returnCodes error -match glob -result {*not a whole number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
if {$failed} {
    exit 1
}

# ==============================================================================
# flow_toggles.test  Unit tests of the flow's register toggle count
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow-toggles-test-[pid]]
file mkdir [temporaryDirectory]
source [file join $root flow flow.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A VCD of eight clocks in which count runs 1, 2, 3, 0, 1, 2, 3, 0 and flag
# rises once, written with Icarus's short vectors
proc counter_vcd {name range} {
    set text "\$timescale 1ns \$end\n\$scope module tuner \$end\n"
    append text "\$var wire 1 ! clk \$end\n"
    append text "\$var reg 2 \" count $range \$end\n"
    append text "\$var reg 1 # flag \$end\n"
    append text "\$var reg 4 % other \[3:0\] \$end\n"
    append text "\$upscope \$end\n\$enddefinitions \$end\n#0\n\$dumpvars\n0!\nb0 \"\n0#\nb0 %\n\$end\n"
    for {set clock 1} {$clock <= 8} {incr clock} {
        set count [expr {$clock % 4}]
        set bits  [string trimleft [format %d%d [expr {$count >> 1}] [expr {$count & 1}]] 0]
        append text "#[expr {2 * $clock - 1}]\n1!\nb[expr {$bits eq "" ? 0 : $bits}] \"\n"
        append text "b[expr {$clock % 2 ? 1010 : 101}] %\n"
        if {$clock == 3} { append text "1#\n" }
        append text "#[expr {2 * $clock}]\n0!\n"
    }
    set path [file join [temporaryDirectory] $name]
    write_file $path $text
    return $path
}

test toggles-counter {each bit of a counter toggles at its own rate} -body {
    lassign [read_toggles [counter_vcd counter.vcd {[1:0]}] {count flag}] toggles clocks
    list $clocks [dict get $toggles {count[0]}] [dict get $toggles {count[1]}] \
         [dict get $toggles flag] [dict exists $toggles {other[0]}]
} -result {8 8 4 1 0}

test toggles-ascending {a range written low bit first keeps its bit names} -body {
    lassign [read_toggles [counter_vcd ascending.vcd {[0:1]}] {count}] toggles clocks
    list [dict get $toggles {count[0]}] [dict get $toggles {count[1]}]
} -result {4 8}

test toggles-no-clock {a VCD without the clock fails} -body {
    set path [file join [temporaryDirectory] no_clock.vcd]
    write_file $path [string map {"! clk" "! clock"} [read_file [counter_vcd plain.vcd {[1:0]}]]]
    read_toggles $path {count}
} -returnCodes error -match glob -result {no clock*}

test toggles-garbled {a file that is no VCD fails} -body {
    set path [file join [temporaryDirectory] garbled.vcd]
    write_file $path "clock 1 2 3\nnot a dump\n"
    read_toggles $path {count}
} -returnCodes error -match glob -result {no clock*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
if {$failed} {
    exit 1
}

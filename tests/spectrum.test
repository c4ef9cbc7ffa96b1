# ==============================================================================
# spectrum.test  Unit tests of the bitstream spectrum and SNDR
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] spectrum-test-[pid]]
file mkdir [temporaryDirectory]
source [file join $root tools spectrum.tcl]

set pi    [expr {acos(-1.0)}]
set rate  16.0e6
set count 16384
set tone  [expr {4100 * $rate / $count}]

# Tone plus seeded Gaussian noise. Expected SNDR over the 100 kHz channel is
# (A^2/2) / (s^2 x 100 kHz / 8 MHz).
proc record {amplitude sigma {seed 7}} {
    global pi rate count tone
    expr {srand($seed)}
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set gauss [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        lappend samples [expr {$amplitude * cos(2.0 * $pi * $tone * $n / $rate + 0.4) + $sigma * $gauss}]
    }
    return $samples
}

proc expected_db {amplitude sigma} {
    expr {10.0 * log10((0.5 * $amplitude * $amplitude) / ($sigma * $sigma * 100e3 / 8e6))}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

set half [record 0.5 0.1]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

test sndr-tone-in-noise {a -6 dBFS tone in known noise gives the expected SNDR} -body {
    set result [spectrum::sndr $half $rate $tone 3.95e6 4.05e6]
    expr {abs([dict get $result sndr_db] - [expected_db 0.5 0.1]) < 0.6}
} -result 1

test sndr-tone-level {the tone of amplitude 0.5 reads -6.02 dBFS} -body {
    set result [spectrum::sndr $half $rate $tone 3.95e6 4.05e6]
    expr {abs([dict get $result tone_dbfs] + 6.0206) < 0.05}
} -result 1

test sndr-double-amplitude {twice the amplitude in the same noise gains 6.02 dB} -body {
    set low  [dict get [spectrum::sndr $half $rate $tone 3.95e6 4.05e6] sndr_db]
    set high [dict get [spectrum::sndr [record 1.0 0.1] $rate $tone 3.95e6 4.05e6] sndr_db]
    expr {abs($high - $low - 6.0206) < 0.05}
} -result 1

test sndr-double-noise {twice the noise costs 6.02 dB, not 3} -body {
    set low  [dict get [spectrum::sndr [record 0.5 0.2] $rate $tone 3.95e6 4.05e6] sndr_db]
    set high [dict get [spectrum::sndr $half $rate $tone 3.95e6 4.05e6] sndr_db]
    expr {abs($high - $low - 6.0206) < 0.05}
} -result 1

test sndr-noise-out-of-channel {a second tone outside the channel costs nothing} -body {
    set samples {}
    set n 0
    foreach value $half {
        lappend samples [expr {$value + 0.3 * cos(2.0 * $pi * 3.5e6 * $n / $rate)}]
        incr n
    }
    set with    [dict get [spectrum::sndr $samples $rate $tone 3.95e6 4.05e6] sndr_db]
    set without [dict get [spectrum::sndr $half $rate $tone 3.95e6 4.05e6] sndr_db]
    expr {abs($with - $without) < 0.1}
} -result 1

# The bins under the tone's lobe are filled in at the mean of the others, so
# a lone spur reads 0.4 dB high (102 channel bins over 93 counted).
test sndr-distortion-counts {a spur inside the channel is charged as distortion} -body {
    set samples {}
    set n 0
    foreach value [record 0.5 0.001] {
        lappend samples [expr {$value + 0.005 * cos(2.0 * $pi * 4.03e6 * $n / $rate)}]
        incr n
    }
    set result [spectrum::sndr $samples $rate $tone 3.95e6 4.05e6]
    expr {abs([dict get $result sndr_db] - 40.0 + 0.4) < 0.2}
} -result 1

# ------------------------------------------------------------------------------
# Swapped or wrong inputs
# ------------------------------------------------------------------------------

test sndr-swapped-rate-tone {rate and tone given the wrong way round fail} -body {
    spectrum::sndr $half $tone $rate 3.95e6 4.05e6
} -returnCodes error -match glob -result {spectrum: *}

test sndr-swapped-channel {a channel given high edge first fails} -body {
    spectrum::sndr $half $rate $tone 4.05e6 3.95e6
} -returnCodes error -match glob -result {spectrum: channel *}

test sndr-tone-outside {a tone outside the channel fails} -body {
    spectrum::sndr $half $rate 3.9e6 3.95e6 4.05e6
} -returnCodes error -match glob -result {spectrum: tone *}

test sndr-short-record {a record not a power of two fails} -body {
    spectrum::sndr [lrange $half 0 999] $rate $tone 3.95e6 4.05e6
} -returnCodes error -match glob -result {spectrum: a record of 1000 *}

test sndr-no-signal {a record of noise alone fails} -body {
    spectrum::sndr [lrepeat $count 0.0] $rate $tone 3.95e6 4.05e6
} -returnCodes error -match glob -result {spectrum: no signal *}

# ------------------------------------------------------------------------------
# Records on disk
# ------------------------------------------------------------------------------

test bits-read {0 and 1 read as -1 and +1} -body {
    set path [makeFile "1\n0\n1\n\n-1\n+1\n" bits.txt]
    spectrum::read_bits $path
} -result {1 -1 1 -1 1}

test bits-missing {a missing record fails} -body {
    spectrum::read_bits [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {spectrum: no record *}

test bits-garbled {a garbled line fails} -body {
    set path [makeFile "1\n0\n0.5\n" garbled.txt]
    spectrum::read_bits $path
} -returnCodes error -match glob -result {spectrum: * line 3 holds '0.5'*}

test bits-empty {an empty record fails} -body {
    set path [makeFile "" empty.txt]
    spectrum::read_bits $path
} -returnCodes error -match glob -result {spectrum: * holds no decisions}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
if {$failed} {
    exit 1
}

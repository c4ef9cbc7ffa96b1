# ==============================================================================
# model_figures.test  Unit tests of the model bench's figures
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-figures-test-[pid]]
file mkdir [temporaryDirectory]
source [file join $root tools model_figures.tcl]

# ------------------------------------------------------------------------------
# Worst
# ------------------------------------------------------------------------------

test worst-max-both-orders {the larger of two is worst for max, in either order} -body {
    list [model_figures::worst {3 7} max] [model_figures::worst {7 3} max]
} -result {7 7}

test worst-min-both-orders {the smaller of two is worst for min, in either order} -body {
    list [model_figures::worst {48.2 46.9} min] [model_figures::worst {46.9 48.2} min]
} -result {46.9 46.9}

test worst-empty {no values fail} -body {
    model_figures::worst {} max
} -returnCodes error -match glob -result {model_figures: worst of no values}

test worst-garbled {a value that is no number fails} -body {
    model_figures::worst {1 nan? 2} max
} -returnCodes error -match glob -result {model_figures: 'nan?' *}

# ------------------------------------------------------------------------------
# Centre frequency against code
# ------------------------------------------------------------------------------

test fcode-known {1% high at one code and 0.5% low at another gives 1%} -body {
    set rows {{0 5.05e6 5.0e6} {127 3.184e6 3.2e6}}
    format %.4f [model_figures::fcode_error_pct $rows]
} -result 1.0000

test fcode-both-orders {the worst code is found in either order} -body {
    set rows {{0 4.02e6 4.0e6} {64 4.08e6 4.0e6}}
    list [format %.3f [model_figures::fcode_error_pct $rows]] \
         [format %.3f [model_figures::fcode_error_pct [lreverse $rows]]]
} -result {2.000 2.000}

test fcode-swapped {the transistors' f0 is the reference, not the model's} -body {
    format %.4f [model_figures::fcode_error_pct {{5 4.4e6 4.0e6}}]
} -result 10.0000

test fcode-garbled {a row without two frequencies fails} -body {
    model_figures::fcode_error_pct {{0 4.0e6}}
} -returnCodes error -match glob -result {model_figures: *not a code and two frequencies}

test nearest-code {the code nearest 4 MHz on a falling curve} -body {
    model_figures::nearest_code {50 4.05e6 51 4.01e6 52 3.99e6 53 3.97e6} 4.0e6
} -result 51

# ------------------------------------------------------------------------------
# Tuning trace
# ------------------------------------------------------------------------------

test settle-from-above {the code enters the band at 30000 and stays} -body {
    set trace {0 30 10000 40 20000 48 30000 51 40000 52 50000 51}
    model_figures::settle_clock $trace 52
} -result 30000

test settle-leaves-again {a code that leaves the band restarts the count} -body {
    set trace {0 30 10000 51 20000 54 30000 53}
    model_figures::settle_clock $trace 52
} -result 30000

test settle-never {a code outside the band at the end gives -1} -body {
    model_figures::settle_clock {0 30 10000 40} 52
} -result -1

test settle-at-start {a start within the band settles at clock 0} -body {
    model_figures::settle_clock {0 53 100 52} 52
} -result 0

test trace-read {a trace file reads as clock and code pairs} -body {
    set path [makeFile "0 30\n1024 31\n2048 32\n" trace.txt]
    set trace [model_figures::read_trace $path]
    list $trace [model_figures::final_code $trace]
} -result {{0 30 1024 31 2048 32} 32}

test trace-missing {a missing trace fails} -body {
    model_figures::read_trace [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result {model_figures: no trace *}

test trace-garbled {a garbled line fails} -body {
    set path [makeFile "0 30\n1024 x\n" garbled.txt]
    model_figures::read_trace $path
} -returnCodes error -match glob -result {model_figures: * line 2 holds *}

test trace-late-start {a trace that does not start at clock 0 fails} -body {
    set path [makeFile "10 30\n" late.txt]
    model_figures::read_trace $path
} -returnCodes error -match glob -result {model_figures: * does not start at clock 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
if {$failed} {
    exit 1
}

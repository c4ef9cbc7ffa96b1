# ==============================================================================
# model_params.test  Unit tests of the model's parameter fits
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-params-test-[pid]]
file mkdir [temporaryDirectory]
set model_params_library 1
source [file join $root bench model_params.tcl]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# 1/A of A0 / ((1 + s/wp)(1 + s/w2)) at f, as {real imaginary}
proc inverse_gain {gain ft pole2 f} {
    set wt [expr {2.0 * $::pi * $ft}]
    set w2 [expr {2.0 * $::pi * $pole2}]
    set wp [expr {$wt / $gain}]
    set w  [expr {2.0 * $::pi * $f}]
    # (1 + j w/wp)(1 + j w/w2) / A0
    set real [expr {(1.0 - $w * $w / ($wp * $w2)) / $gain}]
    set imaginary [expr {$w * (1.0 / $wp + 1.0 / $w2) / $gain}]
    return [list $real $imaginary]
}

# ------------------------------------------------------------------------------
# Opamp fit
# ------------------------------------------------------------------------------

test opamp-fit-known {a two-pole opamp comes back with its gain, ft and second pole} -body {
    set frequencies {3.0e6 4.0e6 5.0e6}
    set reals {}
    set imaginaries {}
    foreach f $frequencies {
        lassign [inverse_gain 600.0 350e6 200e6 $f] real imaginary
        lappend reals $real
        lappend imaginaries $imaginary
    }
    lassign [opamp_fit test $frequencies $reals $imaginaries] gain ft pole2
    list [near $gain 600.0 1e-6] [near $ft 350e6 1e-6] [near $pole2 200e6 1e-6]
} -result {1 1 1}

test opamp-fit-order {the fit does not depend on the order of its points} -body {
    set reals {}
    set imaginaries {}
    foreach f {5.0e6 3.0e6 4.0e6} {
        lassign [inverse_gain 600.0 350e6 200e6 $f] real imaginary
        lappend reals $real
        lappend imaginaries $imaginary
    }
    lassign [opamp_fit test {5.0e6 3.0e6 4.0e6} $reals $imaginaries] gain ft pole2
    list [near $gain 600.0 1e-6] [near $ft 350e6 1e-6] [near $pole2 200e6 1e-6]
} -result {1 1 1}

test opamp-fit-lead {a lead in place of a second pole keeps Re(1/A) at 4 MHz and drops the pole} -body {
    # Re(1/A) rising with frequency, as a zero would make it
    set reals {1.60e-3 1.65e-3 1.71e-3}
    set imaginaries {8.0e-3 10.667e-3 13.333e-3}
    lassign [opamp_fit test {3.0e6 4.0e6 5.0e6} $reals $imaginaries] gain ft pole2
    list [near $gain [expr {1.0 / 1.65e-3}] 1e-9] [near $ft [expr {4.0e6 / 10.667e-3}] 1e-3] \
         [expr {$pole2 > 1e3 * $ft}]
} -result {1 1 1}

test opamp-fit-no-opamp {a negative 1/A fits no opamp} -body {
    opamp_fit test {3.0e6 4.0e6 5.0e6} {-1e-3 -1e-3 -1e-3} {8e-3 10e-3 12e-3}
} -returnCodes error -match glob -result {model_params: test: 1/A over 3 to 5 MHz fits no opamp*}

# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------

# A series R and C between the ports and a shunt C at port 1: driven from
# either port through 50 Ohm, the two excitations give Y11 = Ys + Yt and
# Y12 = -Yt.
test two-port-known {a series RC and a shunt C come back from two excitations} -body {
    set w [expr {2.0 * $::pi * 4e6}]
    # Yt = 1/(R + 1/(j w C)), R = 150, C = 3.4 pF; Ys = j w 0.4 pF
    set zr 150.0
    set zi [expr {-1.0 / ($w * 3.4e-12)}]
    set yt_r [expr {$zr / ($zr * $zr + $zi * $zi)}]
    set yt_i [expr {-$zi / ($zr * $zr + $zi * $zi)}]
    set ys_i [expr {$w * 0.4e-12}]
    # port voltages of the two runs, as measured (any independent pair)
    set first  {0.9999 -0.0032 4.8e-5 0.0029}
    set second {4.8e-5 0.0029 0.9999 -0.0034}
    foreach run {first second} {
        lassign [set $run] v1r v1i v2r v2i
        # I1 = (Ys + Yt) V1 - Yt V2
        set y11r $yt_r
        set y11i [expr {$yt_i + $ys_i}]
        set ir [expr {$y11r * $v1r - $y11i * $v1i - ($yt_r * $v2r - $yt_i * $v2i)}]
        set ii [expr {$y11r * $v1i + $y11i * $v1r - ($yt_r * $v2i + $yt_i * $v2r)}]
        lappend $run $ir $ii
    }
    lassign [two_port $first $second] y11r y11i y12r y12i
    set capacitance [expr {-($y12r * $y12r + $y12i * $y12i) / ($w * $y12i)}]
    set resistance  [expr {-$y12r / ($y12r * $y12r + $y12i * $y12i)}]
    set shunt       [expr {($y11i + $y12i) / $w}]
    list [near $capacitance 3.4e-12 1e-6] [near $resistance 150.0 1e-6] [near $shunt 0.4e-12 1e-6]
} -result {1 1 1}

test two-port-dependent {two excitations that are one and the same fail} -body {
    two_port {1 0 0.5 0 1e-6 0} {2 0 1 0 2e-6 0}
} -returnCodes error -match glob -result {*not independent*}

# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------

test tagged-reads {tagged lines come back as their numbers, quotes and all} -body {
    tagged deck "info: x\n\"delay: 1e-9 2 3 4\"\n" delay 4
} -result {{1e-9 2 3 4}}

test tagged-count {a tagged line of the wrong length fails} -body {
    tagged deck "delay: 1 2 3\n" delay 4
} -returnCodes error -match glob -result {*does not hold 4 words*}

test tagged-garbled {a tagged value that is no number fails} -body {
    tagged deck "delay: 1 2 x 4\n" delay 4
} -returnCodes error -match glob -result {*'x' * is not a number*}

test tagged-missing {a missing tag fails} -body {
    tagged deck "info: nothing\n" delay 4
} -returnCodes error -match glob -result {*no 'delay:' line*}

test values-missing {a value asked for and not printed fails} -body {
    values deck "a = 1\n" {a b}
} -returnCodes error -match glob -result {*no value of b*}

test values-garbled {a printed value that is no number fails} -body {
    values deck "a = 1x\n" {a}
} -returnCodes error -match glob -result {*a is '1x', not a number*}

test error-lines {ngspice's error lines void a run, its notes do not} -body {
    list [regexp $error_pattern "Error: unknown subckt: xckb"] \
         [regexp $error_pattern "Warning from checkvalid: vector x is not available or has zero length."] \
         [regexp $error_pattern "Note: Starting dynamic gmin stepping"] \
         [regexp $error_pattern "info: model_delay ran in 77 s"]
} -result {1 1 0 0}

test script-without-environment {the script fails without the sign-off's environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh [file join $root bench model_params.tcl] 2>@1} message]
    array set ::env $saved
    list $status [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
if {$failed} {
    exit 1
}

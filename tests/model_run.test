# ==============================================================================
# model_run.test  Unit tests of the real-number model and its harness
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-run-test-[pid]]
file mkdir [temporaryDirectory]

# The harness is built by make, which does nothing when it is up to date.
exec make -s -C $root model-build
set harness [file join $root build model model_run]

# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

# Near-ideal blocks: R = 12 kOhm, C(0) = 3.316 pF, opamps of 1e7 gain and
# 100 GHz ft, a 1 fF summing node, and a 60 Ohm series lead in each array.
# The resonator then rings at 1/(2 pi sqrt(t^2 + ts^2)) with t = R C and
# ts = 60 Ohm C, 3.9996 MHz, and loses energy to the lead: Q = R/(2 x 60) = 100.
set ideal {
    supply_v 1.2  output_common_v 0.6  output_low_v 0.05  output_high_v 1.15
    input_resistance_ohm 39.3e3  feedforward_resistance_ohm 12e3  feedback_resistance_ohm 12e3
    array_code0_f 3.316e-12  array_switch_rc_s 0  array_lead_ohm 60  array_self0_f 0
    opamp1_gain 1e7  opamp1_ft_hz 1e11  opamp1_pole2_hz 1e12
    opamp2_gain 1e7  opamp2_ft_hz 1e11  opamp2_pole2_hz 1e12
    summing1_capacitance_f 1e-15  summing2_capacitance_f 1e-15
    summing1_conductance_s 0  summing2_conductance_s 0
    dac_rz_positive_a -34.14e-6  dac_rz_negative_a 34.14e-6
    dac_hrz_positive_a 14.14e-6  dac_hrz_negative_a -14.14e-6
    dac_rz_start_s 3e-9  dac_rz_stop_s 34.25e-9  dac_hrz_start_s 34.25e-9  dac_hrz_stop_s 65.5e-9
    comparator_threshold_v 0  comparator_threshold_one_v -0.2  comparator_threshold_zero_v 0.2
    input_noise_v_rthz 0
}
foreach bit {0 1 2 3 4 5 6} {
    dict set ideal array_bit${bit}_f [expr {16.9e-15 * (1 << $bit)}]
    dict set ideal array_self_bit${bit}_f 0
}

proc parameter_file {name values} {
    set text ""
    dict for {key value} $values {
        append text [format "%-28s %s\n" $key $value]
    }
    return [makeFile $text $name]
}

# "name = value" lines of one harness run, as a dict
proc run_harness {arguments} {
    global harness
    set output [exec $harness {*}$arguments 2>@1]
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Free ringing
# ------------------------------------------------------------------------------

test ring-lead-known {a lead alone rings at 1/(2 pi R C) with Q = R/(2 R_lead)} -body {
    set path [parameter_file lead.txt $ideal]
    set result [run_harness [list +params=$path +ring=0]]
    set f0 [dict get $result f0_hz]
    set q  [dict get $result q]
    list [expr {abs($f0 / 3.99958e6 - 1) < 1e-3}] [expr {abs($q / 100.0 - 1) < 0.02}]
} -result {1 1}

# With the lead taken out, each opamp of 400 MHz ft lags its integrator by
# f0/ft, so the ringing grows: Q = -ft/(2 f0) = -50, a little off because the
# resistors' conductance over wt adds to C.
test ring-lag-grows {opamp lag alone gives a negative Q of -ft/(2 f0)} -body {
    set values [dict merge $ideal {array_lead_ohm 1e-3 opamp1_ft_hz 400e6 opamp2_ft_hz 400e6}]
    set result [run_harness [list +params=[parameter_file lag.txt $values] +ring=0]]
    set q [dict get $result q]
    list [expr {$q < 0}] [expr {abs($q / -50.0 - 1) < 0.05}]
} -result {1 1}

test ring-code-moves-f0 {code 127 adds 127 units to C and lowers f0 by C0/C} -body {
    set path [parameter_file code.txt $ideal]
    set low  [dict get [run_harness [list +params=$path +ring=0]] f0_hz]
    set high [dict get [run_harness [list +params=$path +ring=127]] f0_hz]
    set expected [expr {3.316e-12 / (3.316e-12 + 127 * 16.9e-15)}]
    expr {abs($high / $low / $expected - 1) < 1e-3}
} -result 1

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# A -6 dBFS tone in a tuned loop comes back in the bitstream at -6 dBFS: the
# count of +1 decisions correlated with the tone's cosine and sine gives its
# amplitude. With the DAC currents reversed the loop saturates instead.
proc tone_amplitude {path frequency} {
    set channel [open $path r]
    set bits [split [string trim [read $channel]] "\n"]
    close $channel
    set pi [expr {acos(-1.0)}]
    set in 0.0
    set quadrature 0.0
    set n 0
    foreach bit $bits {
        set value [expr {2.0 * $bit - 1.0}]
        set phase [expr {2.0 * $pi * $frequency * $n / 16.0e6}]
        set in [expr {$in + $value * cos($phase)}]
        set quadrature [expr {$quadrature + $value * sin($phase)}]
        incr n
    }
    return [expr {2.0 * hypot($in, $quadrature) / $n}]
}

test loop-tone-recovered {the tone comes back at half of full scale, the outputs within swing} -body {
    set path [parameter_file loop.txt $ideal]
    set bits [makeFile "" bits.txt]
    set result [run_harness [list +params=$path +hold=0 +clocks=8192 +skip=4096 +amplitude=0.25 \
                                 +frequency=3.99609375e6 +bits=$bits]]
    set amplitude [tone_amplitude $bits 3.99609375e6]
    list [expr {abs($amplitude / 0.5 - 1) < 0.1}] [expr {[dict get $result headroom_mv] > 150}]
} -result {1 1}

test loop-reversed-dac-saturates {DAC currents of the wrong sign drive the outputs to their limit} -body {
    set values [dict merge $ideal {dac_rz_positive_a 34.14e-6 dac_rz_negative_a -34.14e-6
                                   dac_hrz_positive_a -14.14e-6 dac_hrz_negative_a 14.14e-6}]
    set result [run_harness [list +params=[parameter_file reversed.txt $values] +hold=0 +clocks=4096 +amplitude=0.25]]
    expr {[dict get $result headroom_mv] < 60}
} -result 1

# ------------------------------------------------------------------------------
# Parameter file faults
# ------------------------------------------------------------------------------

test params-missing-file {a parameter file that does not exist is fatal} -body {
    run_harness [list +params=[file join [temporaryDirectory] none.txt] +ring=0]
} -returnCodes error -match glob -result {*cannot open*}

test params-missing-name {a parameter left out is fatal} -body {
    run_harness [list +params=[parameter_file short.txt [dict remove $ideal opamp2_ft_hz]] +ring=0]
} -returnCodes error -match glob -result {*parameter opamp2_ft_hz missing*}

test params-garbled-value {a value that is no number is fatal} -body {
    run_harness [list +params=[parameter_file garbled.txt [dict merge $ideal {array_lead_ohm 6O}]] +ring=0]
} -returnCodes error -match glob -result {*is not a name and a number*}

test params-unknown-name {a name the model does not know is fatal} -body {
    run_harness [list +params=[parameter_file unknown.txt [dict merge $ideal {array_leed_ohm 60}]] +ring=0]
} -returnCodes error -match glob -result {*unknown parameter array_leed_ohm*}

test params-none {no +params is fatal} -body {
    run_harness [list +ring=0]
} -returnCodes error -match glob -result {*no +params=FILE*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force [temporaryDirectory]
if {$failed} {
    exit 1
}

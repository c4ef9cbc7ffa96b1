#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  Model bench: block runs, f0 against code, tuning and SNDR
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spectrum.tcl]
source [file join $root tools model_figures.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_SEED} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder  $::env(SIGNOFF_DIR)
set binary  [file join $root build model model_run]
set seed    $::env(SIGNOFF_SEED)
if {![string is integer -strict $seed] || $seed < 1} {
    set seed 1
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set centre      4.0e6
set rate        16.0e6
set tune_clocks 262144
set record      65536
set tone        [expr {16512 * $rate / $record}]    ;# 4.03125 MHz, on a bin
set full_scale  0.5                                  ;# V peak differential at 0 dBFS
set channel_low  3.95e6
set channel_high 4.05e6

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc note {text} {
    puts "info: $text"
}

# Runs the harness and returns the "name = value" lines it printed
proc model_run {name args} {
    global binary folder
    set log [file join $folder $name.log]
    if {[catch {exec $binary +params=[file join $folder model_params.txt] {*}$args > $log 2>@1} message]} {
        error "model: run $name failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc model_value {values key run} {
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        error "model: run $run printed no number for $key"
    }
    return [dict get $values $key]
}

# Model f0 at a code, from the free ringing of its resonator
array set ring_f0 {}
array set ring_q {}
proc ring {code} {
    global ring_f0 ring_q
    if {![info exists ring_f0($code)]} {
        set values [model_run ring_$code +ring=$code]
        set ring_f0($code) [model_value $values f0_hz ring_$code]
        set ring_q($code)  [model_value $values q ring_$code]
    }
    return $ring_f0($code)
}

# Largest code whose f0 is at or above a frequency (f0 falls as the code
# rises), or -1 if even code 0 is below it
proc last_code_above {frequency} {
    if {[ring 0] < $frequency} {
        return -1
    }
    if {[ring 127] >= $frequency} {
        return 127
    }
    set low 0
    set high 127
    while {$high - $low > 1} {
        set probe [expr {($low + $high) / 2}]
        if {[ring $probe] >= $frequency} {
            set low $probe
        } else {
            set high $probe
        }
    }
    return $low
}

proc read_ac {path} {
    if {![file readable $path]} {
        error "model: no transistor AC results $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            close $channel
            error "model: $path holds '$line', not a code, f0 and Q"
        }
        lappend rows $line
    }
    close $channel
    return $rows
}

if {[catch {
    if {![file executable $binary]} {
        error "model: $binary is not built (make model-build)"
    }

    # --------------------------------------------------------------------------
    # Block runs
    # --------------------------------------------------------------------------

    set started [clock seconds]
    if {[catch {exec tclsh [file join $root bench model_params.tcl] > [file join $folder params.log] 2>@1} message]} {
        error "model: block runs failed ($message), see [file join $folder params.log]"
    }
    note "block runs took [expr {[clock seconds] - $started}] s"

    # --------------------------------------------------------------------------
    # Best code and the two 10% starts on the model
    # --------------------------------------------------------------------------

    set above [last_code_above $centre]
    if {$above < 0} {
        set best 0
    } elseif {$above == 127} {
        set best 127
    } elseif {abs([ring $above] - $centre) <= abs([ring [expr {$above + 1}]] - $centre)} {
        set best $above
    } else {
        set best [expr {$above + 1}]
    }
    puts "best_code = $best"
    note "model f0 at the best code [format %.5g [ring $best]] Hz"
    if {$best == 0 || $best == 127} {
        note "the best code lies at the end of the array"
    }

    set starts {}
    set high_start [last_code_above [expr {1.1 * $centre}]]
    if {$high_start >= 0} {
        lappend starts high $high_start
    }
    set low_start [expr {[last_code_above [expr {0.9 * $centre}]] + 1}]
    if {$low_start <= 127} {
        lappend starts low $low_start
    }
    foreach {side code} $starts {
        set detuning [expr {100.0 * ([ring $code] / [ring $best] - 1.0)}]
        puts [format "start_%s_code = %d" $side $code]
        puts [format "start_%s_detuning_pct = %.2f" $side $detuning]
    }
    foreach side {high low} {
        if {![dict exists $starts $side]} {
            note "no code starts the resonator 10% $side of 4 MHz, so that start is not run"
        }
    }

    # --------------------------------------------------------------------------
    # Model against transistors at eight codes
    # --------------------------------------------------------------------------

    set codes [lsort -integer -unique [list 0 127 $best 16 40 64 88 112]]
    set extra 24
    while {[llength $codes] < 8} {
        set codes [lsort -integer -unique [concat $codes $extra]]
        incr extra 16
    }
    set started [clock seconds]
    set centres {}
    foreach code $codes {
        lappend centres [format %.6g [ring $code]]
    }
    if {[catch {exec tclsh [file join $root bench model_params.tcl] -ac-only -codes $codes -centres $centres \
                    > [file join $folder ac.log] 2>@1} message]} {
        error "model: transistor AC runs failed ($message), see [file join $folder ac.log]"
    }
    note "transistor AC runs took [expr {[clock seconds] - $started}] s"
    set compare {}
    set transistor_q {}
    foreach row [read_ac [file join $folder resonator_ac.txt]] {
        lassign $row code f0 q
        lappend compare [list $code [ring $code] $f0]
        note [format "code %3d: model %.5g Hz, transistors %.5g Hz, Q model %.1f, Q transistors %.1f" \
                  $code [ring $code] $f0 $::ring_q($code) $q]
        if {$code == $best} {
            set transistor_q $q
        }
    }
    if {[llength $compare] != [llength $codes]} {
        error "model: the transistor AC runs gave [llength $compare] codes, not [llength $codes]"
    }
    puts [format "fcode_error_pct = %.4f" [model_figures::fcode_error_pct $compare]]

    if {$transistor_q eq {}} {
        error "model: no transistor Q at the best code $best"
    }
    set model_q $::ring_q($best)
    puts [format "q_model = %.2f" $model_q]
    puts [format "q_transistors = %.2f" $transistor_q]
    puts [format "q_model_abs = %.2f" [expr {abs($model_q)}]]
    puts [format "q_excess = %.5f" [expr {abs(1.0 / $model_q - 1.0 / $transistor_q)}]]

    # --------------------------------------------------------------------------
    # Tuning from both starts, with the tone and with no input
    # --------------------------------------------------------------------------

    set settle {}
    set errors {}
    set sndr {}
    set peak {}
    foreach {side code} $starts {
        foreach {input dbfs} {tone -6 quiet none peak -3} {
            set name tune_${side}_$input
            set arguments [list +start=$code +seed=$seed +trace=[file join $folder $name.trace]]
            if {$dbfs eq "none"} {
                lappend arguments +clocks=$tune_clocks
            } else {
                set amplitude [expr {$full_scale * pow(10.0, $dbfs / 20.0)}]
                lappend arguments +clocks=[expr {$tune_clocks + $record}] +skip=$tune_clocks \
                    +amplitude=$amplitude +frequency=$tone +bits=[file join $folder $name.bits]
            }
            set values [model_run $name {*}$arguments]
            set trace [model_figures::read_trace [file join $folder $name.trace]]
            set entered [model_figures::settle_clock $trace $best]
            set final [model_figures::final_code $trace]
            note [format "%s: start %d, final code %d, within a step from clock %d, dither on for %s clocks" \
                      $name $code $final $entered [dict get $values dither_clocks]]

            if {$input ne "peak"} {
                if {$dbfs eq "none"} {
                    set at_end $final
                } else {
                    # the code at 2^18 clocks, before the record
                    set at_end $code
                    foreach {clock value} $trace {
                        if {$clock <= $tune_clocks} {
                            set at_end $value
                        }
                    }
                    if {$entered > $tune_clocks} {
                        set entered -1
                    }
                }
                lappend errors [expr {abs($at_end - $best)}]
                if {$entered < 0} {
                    note "$name did not settle within one step of code $best in $tune_clocks clocks"
                    lappend settle [expr {$tune_clocks + 1}]
                } else {
                    lappend settle $entered
                }
            }

            if {$dbfs ne "none"} {
                set result [spectrum::sndr [spectrum::read_bits [file join $folder $name.bits]] \
                                $rate $tone $channel_low $channel_high]
                note [format "%s: SNDR %.2f dB, tone %.2f dBFS" $name \
                          [dict get $result sndr_db] [dict get $result tone_dbfs]]
                if {$input eq "tone"} {
                    lappend sndr [dict get $result sndr_db]
                } else {
                    lappend peak [dict get $result sndr_db]
                }
            }
        }
    }

    if {[llength $starts] > 0} {
        set worst_settle [model_figures::worst $settle max]
        if {$worst_settle > $tune_clocks} {
            note "a start did not settle within $tune_clocks clocks, so settle_clocks is not printed"
        } else {
            puts "settle_clocks = $worst_settle"
        }
        puts "code_error_steps = [model_figures::worst $errors max]"
        puts [format "sndr_db = %.2f" [model_figures::worst $sndr min]]
        puts [format "peak_sndr_db = %.2f" [model_figures::worst $peak min]]
    }
} message]} {
    puts stderr $message
    exit 1
}

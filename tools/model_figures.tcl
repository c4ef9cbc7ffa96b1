# ==============================================================================
# model_figures.tcl  Figures of the model bench from its runs
# ==============================================================================

namespace eval model_figures {}

# ------------------------------------------------------------------------------
# Worst of several runs
# ------------------------------------------------------------------------------

# sense is max (larger is worse) or min (smaller is worse)
proc model_figures::worst {values sense} {
    if {[llength $values] == 0} {
        error "model_figures: worst of no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "model_figures: '$value' is not a number"
        }
    }
    switch -exact -- $sense {
        max     { return [tcl::mathfunc::max {*}$values] }
        min     { return [tcl::mathfunc::min {*}$values] }
        default { error "model_figures: sense '$sense' is neither max nor min" }
    }
}

# ------------------------------------------------------------------------------
# Centre frequency against code
# ------------------------------------------------------------------------------

# Largest distance in percent of the model's f0 from the transistors' f0, over
# rows of {code model_hz transistor_hz}
proc model_figures::fcode_error_pct {rows} {
    if {[llength $rows] == 0} {
        error "model_figures: no codes to compare"
    }
    set errors {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "model_figures: '$row' is not a code and two frequencies"
        }
        lassign $row code model transistor
        if {![string is double -strict $model] || ![string is double -strict $transistor] || $transistor <= 0.0} {
            error "model_figures: code $code has frequencies '$model' and '$transistor'"
        }
        lappend errors [expr {100.0 * abs($model - $transistor) / $transistor}]
    }
    return [worst $errors max]
}

# Code nearest to a frequency on a curve that falls with the code, from a
# dict of code and f0
proc model_figures::nearest_code {curve frequency} {
    if {[dict size $curve] == 0} {
        error "model_figures: empty f0 curve"
    }
    set best {}
    dict for {code f0} $curve {
        set distance [expr {abs($f0 - $frequency)}]
        if {$best eq {} || $distance < $least} {
            set best $code
            set least $distance
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Tuning trace
# ------------------------------------------------------------------------------

# A trace holds "clock code" lines, the first at clock 0 with the start code
# and one at each change. Returns the first clock after which the code stays
# within one step of best up to the end of the run, or -1 if it is outside
# at the end.
proc model_figures::read_trace {path} {
    if {![file readable $path]} {
        error "model_figures: no trace $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set trace {}
    set number 0
    set previous -1
    foreach line $lines {
        incr number
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
            || ![string is integer -strict [lindex $line 1]]} {
            error "model_figures: $path line $number holds '$line', not a clock and a code"
        }
        lassign $line clock code
        if {$clock < $previous || $code < 0 || $code > 127} {
            error "model_figures: $path line $number is out of order or range"
        }
        set previous $clock
        lappend trace $clock $code
    }
    if {[llength $trace] == 0 || [lindex $trace 0] != 0} {
        error "model_figures: $path does not start at clock 0"
    }
    return $trace
}

proc model_figures::settle_clock {trace best} {
    set entered -1
    foreach {clock code} $trace {
        if {abs($code - $best) <= 1} {
            if {$entered < 0} {
                set entered $clock
            }
        } else {
            set entered -1
        }
    }
    return $entered
}

proc model_figures::final_code {trace} {
    if {[llength $trace] < 2} {
        error "model_figures: empty trace"
    }
    return [lindex $trace end]
}

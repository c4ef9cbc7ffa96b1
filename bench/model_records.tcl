#!/usr/bin/env tclsh
# ==============================================================================
# model_records.tcl  Records of the model too long for CI, at one point
# ==============================================================================

# Usage: tclsh bench/model_records.tcl RUN_FOLDER OUTPUT_FILE
#
# RUN_FOLDER is one run folder of the model bench (bench/model.tcl), whose
# model_params.txt and printed best code and starts are used as they are, so
# the records are of the same model as that run. Writes OUTPUT_FILE, one
# "record key value" line each, and keeps the harness's logs beside it:
#   settle  START INPUT SEED  clocks until the code stays within a step of the
#                             best code (-1: not by 2^18), and the code's
#                             distance from the best code at 2^18 clocks;
#                             seeds 1 to 32, both starts, -6 dBFS tone and none
#   level   DBFS              SNDR over the channel, -60 to 0 dBFS, with the
#                             tuner running from the best code for 2^18 clocks
#                             before the record and through it (so with its
#                             dither wherever its rules turn it on), and the
#                             final code
#   offset  STEPS             SNDR at -6 dBFS with the code held STEPS from the
#                             best code (-1, 0, +1), design review DR7
# One harness run at a time, one thread each; the seeds are fixed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spectrum.tcl]
source [file join $root tools model_figures.tcl]

lassign $argv folder output
if {$folder eq "" || $output eq ""} {
    puts stderr "usage: tclsh bench/model_records.tcl RUN_FOLDER OUTPUT_FILE"
    exit 2
}

set binary       [file join $root build model model_run]
set rate         16.0e6
set tune_clocks  262144
set settle_clock 16384
set record       65536
set tone         [expr {16512 * $rate / $record}]
set full_scale   0.5
set channel_low  3.95e6
set channel_high 4.05e6
set seeds        32
set levels       {-60 -50 -40 -30 -20 -15 -12 -9 -6 -4 -3 -2 -1 0}

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

# The bench's printed "name = integer"
proc printed {path key} {
    if {![file readable $path]} {
        fail "no bench log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$key = (\\d+)\$" $text -> value]} {
        fail "$path printed no $key"
    }
    return $value
}

set params [file join $folder model_params.txt]
if {![file readable $params]} {
    fail "no parameter file $params"
}
if {![file executable $binary]} {
    fail "$binary is not built (make model-build)"
}
set log  [file join $folder command.log]
set best [printed $log best_code]
set starts [list high [printed $log start_high_code] low [printed $log start_low_code]]

set work [file rootname $output]
file mkdir $work

proc run {name arguments} {
    global binary params work
    set path [file join $work $name.log]
    if {[catch {exec $binary +params=$params {*}$arguments > $path 2>@1} message]} {
        fail "run $name failed ($message), see $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^final_code = (\d+)$} $text -> final]} {
        fail "run $name printed no final code, see $path"
    }
    return $final
}

proc amplitude {dbfs} {
    global full_scale
    return [expr {$full_scale * pow(10.0, $dbfs / 20.0)}]
}

proc sndr_of {name} {
    global work rate tone channel_low channel_high
    set result [spectrum::sndr [spectrum::read_bits [file join $work $name.bits]] \
                    $rate $tone $channel_low $channel_high]
    file delete [file join $work $name.bits]
    return [format %.2f [dict get $result sndr_db]]
}

set lines {}
lappend lines "# model records of $folder, best code $best, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"

# ------------------------------------------------------------------------------
# Settling over seeds
# ------------------------------------------------------------------------------

foreach {side code} $starts {
    foreach {input dbfs} {tone -6 quiet none} {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set name settle_${side}_${input}_$seed
            set arguments [list +start=$code +seed=$seed +clocks=$tune_clocks \
                               +trace=[file join $work $name.trace]]
            if {$dbfs ne "none"} {
                lappend arguments +amplitude=[amplitude $dbfs] +frequency=$tone
            }
            set final [run $name $arguments]
            set trace [model_figures::read_trace [file join $work $name.trace]]
            set entered [model_figures::settle_clock $trace $best]
            lappend lines "settle $side $input $seed $entered [expr {abs($final - $best)}]"
        }
    }
}

# ------------------------------------------------------------------------------
# SNDR against input level and with the code held off the best code
# ------------------------------------------------------------------------------

foreach dbfs $levels {
    set name level_$dbfs
    set final [run $name [list +start=$best +seed=1 +clocks=[expr {$tune_clocks + $record}] +skip=$tune_clocks \
                   +amplitude=[amplitude $dbfs] +frequency=$tone +bits=[file join $work $name.bits]]]
    lappend lines "level $dbfs [sndr_of $name] $final"
}

foreach steps {-1 0 1} {
    set code [expr {$best + $steps}]
    if {$code < 0 || $code > 127} {
        continue
    }
    set name offset_$steps
    run $name [list +hold=$code +seed=1 +clocks=[expr {$settle_clock + $record}] +skip=$settle_clock \
                   +amplitude=[amplitude -6] +frequency=$tone +bits=[file join $work $name.bits]]
    lappend lines "offset $steps [sndr_of $name]"
}

set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts "model_records: wrote $output"

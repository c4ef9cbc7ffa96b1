#!/usr/bin/env tclsh
# ==============================================================================
# plot_model.tcl  Plots one run folder of the model bench with gnuplot
# ==============================================================================

# Usage: tclsh tools/plot_model.tcl RUN_FOLDER OUTPUT_FOLDER TITLE
#
# Draws, from the files that bench/model.tcl leaves in its run folder:
#   model_spectrum.png   the bitstream spectrum after tuning from the +10%
#                        start with the -6 dBFS tone (tune_high_tone.bits)
#   model_code_path.png  the code against clocks from both starts, with the
#                        tone and with no input (tune_*.trace)
#   model_f0.png         f0 against code, the model's free ringing (ring_*.log)
#                        beside the transistor AC runs (resonator_ac.txt)

set here [file dirname [file normalize [info script]]]
source [file join $here spectrum.tcl]
source [file join $here model_figures.tcl]

lassign $argv folder output title
if {$folder eq "" || $output eq "" || $title eq ""} {
    puts stderr "usage: tclsh tools/plot_model.tcl RUN_FOLDER OUTPUT_FOLDER TITLE"
    exit 2
}
set rate 16.0e6

proc fail {message} {
    puts stderr "plot_model: $message"
    exit 1
}

proc gnuplot {script lines} {
    set channel [open $script w]
    puts $channel [join $lines "\n"]
    close $channel
    if {[catch {exec gnuplot $script} message]} {
        fail "gnuplot failed on $script: $message"
    }
}

# "name = number" from a harness log
proc log_value {path key} {
    if {![file readable $path]} {
        fail "no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        fail "$path holds no number for $key"
    }
    return $value
}

file mkdir $output
set work [file join $folder plots]
file mkdir $work

# ------------------------------------------------------------------------------
# Spectrum after tuning
# ------------------------------------------------------------------------------

# dBFS a bin: a full-scale tone (amplitude 1 in a bitstream of +/-1) sums to
# 1/2 over its main lobe
set bits [spectrum::read_bits [file join $folder tune_high_tone.bits]]
set bins [spectrum::power $bits]
set step [expr {$rate / [llength $bits]}]
set data [file join $work spectrum.dat]
set channel [open $data w]
set k 0
foreach value $bins {
    if {$k > 0} {
        set level [expr {$value > 0.0 ? 10.0 * log10($value / 0.5) : -200.0}]
        puts $channel [format "%.6f %.2f" [expr {$k * $step / 1e6}] $level]
    }
    incr k
}
close $channel
gnuplot [file join $work spectrum.gp] [list \
    "set terminal pngcairo size 760,440 font 'sans,9'" \
    "set output '[file join $output model_spectrum.png]'" \
    "set multiplot layout 2,1 title '$title: bitstream after tuning from +10%, -6 dBFS tone, 65536 clocks, Blackman-Harris'" \
    "set ylabel 'dBFS a bin'" \
    "set grid" \
    "set xrange \[0:8\]" \
    "set xlabel 'frequency (MHz)'" \
    "plot '$data' using 1:2 with lines notitle" \
    "set xrange \[3.8:4.2\]" \
    "set arrow from 3.95, graph 0 to 3.95, graph 1 nohead dt 2" \
    "set arrow from 4.05, graph 0 to 4.05, graph 1 nohead dt 2" \
    "plot '$data' using 1:2 with lines notitle" \
    "unset multiplot"]

# ------------------------------------------------------------------------------
# The code's path from both starts
# ------------------------------------------------------------------------------

set plots {}
# the tone runs last 2^18 clocks of tuning and the 2^16 of the record, the
# quiet runs 2^18
foreach {name label end} {tune_high_tone {+10% start, tone} 327680 tune_low_tone {-10% start, tone} 327680
                          tune_high_quiet {+10% start, no input} 262144 tune_low_quiet {-10% start, no input} 262144} {
    set path [file join $folder $name.trace]
    set trace [model_figures::read_trace $path]
    set data [file join $work $name.dat]
    set channel [open $data w]
    foreach {clock code} $trace {
        puts $channel "$clock $code"
    }
    # hold the last code to the end of the run
    puts $channel "$end [model_figures::final_code $trace]"
    close $channel
    lappend plots "'$data' using (\$1/1000):2 with steps title '$label'"
}
gnuplot [file join $work code_path.gp] [list \
    "set terminal pngcairo size 760,380 font 'sans,9'" \
    "set output '[file join $output model_code_path.png]'" \
    "set title '$title: array code while the tuner runs on the model'" \
    "set xlabel 'clocks (thousands)'" \
    "set ylabel 'code'" \
    "set grid" \
    "set key outside right" \
    "plot [join $plots {, }]"]

# ------------------------------------------------------------------------------
# f0 against code
# ------------------------------------------------------------------------------

set model {}
foreach path [glob -nocomplain -directory $folder ring_*.log] {
    if {![regexp {ring_(\d+)\.log$} $path -> code]} {
        continue
    }
    lappend model [list $code [log_value $path f0_hz]]
}
if {[llength $model] < 2} {
    fail "fewer than two ring runs in $folder"
}
set data [file join $work f0_model.dat]
set channel [open $data w]
foreach row [lsort -integer -index 0 $model] {
    lassign $row code f0
    puts $channel [format "%d %.6f" $code [expr {$f0 / 1e6}]]
}
close $channel

set path [file join $folder resonator_ac.txt]
if {![file readable $path]} {
    fail "no transistor AC results $path"
}
set channel [open $path r]
set text [read $channel]
close $channel
set transistors [file join $work f0_transistors.dat]
set out [open $transistors w]
set rows 0
foreach line [split [string trim $text] "\n"] {
    if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
        || ![string is double -strict [lindex $line 1]]} {
        close $out
        fail "$path holds '$line', not a code, f0 and Q"
    }
    puts $out [format "%d %.6f" [lindex $line 0] [expr {[lindex $line 1] / 1e6}]]
    incr rows
}
close $out
if {$rows == 0} {
    fail "$path holds no codes"
}
gnuplot [file join $work f0.gp] [list \
    "set terminal pngcairo size 760,380 font 'sans,9'" \
    "set output '[file join $output model_f0.png]'" \
    "set title '$title: resonator centre against array code'" \
    "set xlabel 'code'" \
    "set ylabel 'f0 (MHz)'" \
    "set grid" \
    "set xrange \[0:127\]" \
    "plot '$data' using 1:2 with linespoints pt 7 ps 0.5 title 'model, free ringing', '$transistors' using 1:2 with points pt 6 ps 1.5 title 'transistors, AC of the extracted core', 4 with lines dt 2 title '4 MHz'"]

puts "plot_model: wrote model_spectrum.png, model_code_path.png and model_f0.png in $output"

# ==============================================================================
# model_params.tcl  Block simulations that set the modulator model's parameters
# ==============================================================================

# Run from the project root under a signoff command bench:
#   tclsh bench/model_params.tcl ?-ac-only? ?-codes {c1 c2 ...}?
# A test sources it with model_params_library set, for its procs alone.

set root [file dirname [file dirname [file normalize [info script]]]]
set pi   [expr {acos(-1.0)}]

proc fail {message} {
    if {[info exists ::model_params_library]} {
        error "model_params: $message"
    }
    puts stderr "model_params: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------------

# Lines of a log that void a run, after the sign-off's own list
set error_pattern {(?i)^\s*(error|fatal)\y|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line|^undefined parameter|unable to open|failed to|cannot open|^too (few|many) parameters|^\s*\S+\s+failed!|no such vector|not available or has zero length|can't evaluate|is not a number|no simulations run}

proc run_deck {name substitutions} {
    global root directory header error_pattern
    set template [file join $root bench $name.cir]
    if {![file readable $template]} {
        fail "no deck $template"
    }
    set channel [open $template r]
    set text [string map [concat [list @HEADER@ $header @PROJECT@ $root] $substitutions] [read $channel]]
    close $channel
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        fail "$name.cir keeps the placeholder $placeholder"
    }
    set deck [file join $directory $name.cir]
    set log  [file join $directory $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set started [clock milliseconds]
    # ngspice's warnings go to stderr, unbuffered, and would break the
    # control section's echo lines if both streams shared one file
    set errors [file join $directory $name.err]
    set status [catch {exec ngspice -b $deck > $log 2> $errors} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {![file readable $log] || ![file readable $errors]} {
        fail "$name: ngspice left no log ($message)"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set channel [open $errors r]
    set warnings [read $channel]
    close $channel
    if {$status != 0} {
        fail "$name: ngspice failed ($message), see $log and $errors"
    }
    foreach {text file} [list $output $log $warnings $errors] {
        foreach line [split $text "\n"] {
            if {[regexp $error_pattern $line]} {
                fail "$name: '[string trim $line]' in $file"
            }
        }
    }
    puts [format "info: %s ran in %.0f s" $name $seconds]
    return $output
}

# "name = number" lines; every name asked for must be there once, as a number
proc values {name output names} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set found $key $value
        }
    }
    set result [dict create]
    foreach key $names {
        if {![dict exists $found $key]} {
            fail "$name: no value of $key"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value]} {
            fail "$name: $key is '$value', not a number"
        }
        dict set result $key $value
    }
    return $result
}

# "tag: word word ..." lines, as lists of the words after the tag, of which
# all but the first $labels must be numbers
proc tagged {name output tag count {labels 0}} {
    set rows {}
    foreach line [split $output "\n"] {
        set line [string trim $line "\" \t\r"]
        if {[string match "$tag: *" $line]} {
            set words [lrange $line 1 end]
            if {[llength $words] != $count} {
                fail "$name: '$line' does not hold $count words"
            }
            foreach word [lrange $words $labels end] {
                if {![string is double -strict $word]} {
                    fail "$name: '$word' in '$line' is not a number"
                }
            }
            lappend rows $words
        }
    }
    if {[llength $rows] == 0} {
        fail "$name: no '$tag:' line"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

# Least squares of y = a + b x
proc line_fit {xs ys} {
    set n [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$n * $sxx - $sx * $sx}]
    if {$determinant == 0.0} {
        fail "a line fit through equal abscissae"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $determinant}]
    return [list [expr {($sy - $slope * $sx) / $n}] $slope]
}

# The opamp is A0 / ((1 + s/wp)(1 + s/w2)) with wt = A0 wp, so
#   Re(1/A) = 1/A0 - w^2 / (wt w2)   and   Im(1/A) = w (1/wt + 1/(A0 w2)).
# Both are fitted over 3 to 5 MHz, where the resonator lives. Their
# low-frequency limit, not the 1 kHz gain, is the model's A0, because a slow
# doublet below 1 MHz lowers the gain the resonator sees. A lead in place of
# a second pole (Re(1/A) rising with w) is taken as no second pole, with A0
# set to give Re(1/A) at 4 MHz.
proc opamp_fit {label frequencies reals imaginaries} {
    global pi
    set squares {}
    set omegas {}
    foreach f $frequencies {
        set w [expr {2.0 * $pi * $f}]
        lappend omegas $w
        lappend squares [expr {($w / 1.0e7) ** 2}]
    }
    lassign [line_fit $squares $reals] inverse_gain slope
    set lag [expr {-$slope / 1.0e14}]
    set numerator 0.0
    set denominator 0.0
    foreach w $omegas imaginary $imaginaries {
        set numerator   [expr {$numerator + $w * $imaginary}]
        set denominator [expr {$denominator + $w * $w}]
    }
    set per_omega [expr {$numerator / $denominator}]
    if {$inverse_gain <= 0.0 || $per_omega <= 0.0} {
        fail "$label: 1/A over 3 to 5 MHz fits no opamp ($inverse_gain, $per_omega)"
    }
    if {$lag > 0.0} {
        # 1/wt from a b wt^2 - c wt + 1 = 0, the root near 1/c
        set a $inverse_gain
        set discriminant [expr {$per_omega ** 2 - 4.0 * $a * $lag}]
        if {$discriminant <= 0.0} {
            fail "$label: the fitted second pole lies below the first"
        }
        set wt [expr {($per_omega - sqrt($discriminant)) / (2.0 * $a * $lag)}]
        set w2 [expr {1.0 / ($lag * $wt)}]
        set gain [expr {1.0 / $inverse_gain}]
    } else {
        puts "info: $label shows lead rather than lag over 3 to 5 MHz, so no second pole"
        set gain [expr {1.0 / [lindex $reals 1]}]
        set wt [expr {1.0 / $per_omega}]
        set w2 [expr {1.0e6 * $wt}]
    }
    return [list $gain [expr {$wt / (2.0 * $pi)}] [expr {$w2 / (2.0 * $pi)}]]
}

# Admittance matrix of a two-port from two excitations, each given as
# V1, V2 (real, imaginary) and the current into port 1: Y11 V1 + Y12 V2 = I1.
proc two_port {first second} {
    lassign $first  a1r a1i a2r a2i ir ii
    lassign $second b1r b1i b2r b2i jr ji
    # complex Cramer's rule
    set dr [expr {$a1r * $b2r - $a1i * $b2i - ($a2r * $b1r - $a2i * $b1i)}]
    set di [expr {$a1r * $b2i + $a1i * $b2r - ($a2r * $b1i + $a2i * $b1r)}]
    set n1r [expr {$ir * $b2r - $ii * $b2i - ($a2r * $jr - $a2i * $ji)}]
    set n1i [expr {$ir * $b2i + $ii * $b2r - ($a2r * $ji + $a2i * $jr)}]
    set n2r [expr {$a1r * $jr - $a1i * $ji - ($ir * $b1r - $ii * $b1i)}]
    set n2i [expr {$a1r * $ji + $a1i * $jr - ($ir * $b1i + $ii * $b1r)}]
    set dd [expr {$dr * $dr + $di * $di}]
    if {$dd == 0.0} {
        fail "two-port excitations are not independent"
    }
    set y11r [expr {($n1r * $dr + $n1i * $di) / $dd}]
    set y11i [expr {($n1i * $dr - $n1r * $di) / $dd}]
    set y12r [expr {($n2r * $dr + $n2i * $di) / $dd}]
    set y12i [expr {($n2i * $dr - $n2r * $di) / $dd}]
    return [list $y11r $y11i $y12r $y12i]
}


if {[info exists model_params_library]} {
    return
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# -codes and -centres take one word each, a list with or without braces;
# -centres gives the frequency about which each code's AC sweep lies
set setting(codes) {}
set setting(centres) {}
set setting(ac_only) 0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -exact -- $option {
        -codes {
            if {[llength $arguments] == 0} {
                fail "-codes needs a list of codes"
            }
            set arguments [lassign $arguments value]
            set setting(codes) [string map {"\{" "" "\}" "" "," " "} $value]
        }
        -centres {
            if {[llength $arguments] == 0} {
                fail "-centres needs a list of frequencies"
            }
            set arguments [lassign $arguments value]
            set setting(centres) [string map {"\{" "" "\}" "" "," " "} $value]
        }
        -ac-only {
            set setting(ac_only) 1
        }
        default {
            fail "unknown argument '$option' (usage: model_params.tcl ?-ac-only? ?-codes {c1 c2 ...} -centres {f1 f2 ...}?)"
        }
    }
}
foreach code $setting(codes) {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        fail "code '$code' is not an integer from 0 to 127"
    }
}
if {[llength $setting(centres)] != [llength $setting(codes)]} {
    fail "-centres gives [llength $setting(centres)] frequencies for [llength $setting(codes)] codes"
}
foreach centre $setting(centres) {
    if {![string is double -strict $centre] || !($centre > 1e6 && $centre < 1e7)} {
        fail "centre '$centre' is not a frequency from 1 to 10 MHz"
    }
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        fail "$name names no readable file: $env($name)"
    }
}
if {![string is double -strict $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0.0} {
    fail "SIGNOFF_VDD is '$env(SIGNOFF_VDD)'"
}

set directory $env(SIGNOFF_DIR)
set vdd       $env(SIGNOFF_VDD)
set stdcells  [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
file mkdir $directory

# The decks take their solver options from the header, as the sign-off's
# own decks do; a header without them gets the configuration's.
set channel [open $env(SIGNOFF_HEADER) r]
set header_text [read $channel]
close $channel
set header $env(SIGNOFF_HEADER)
if {![regexp -nocase {reltol=1e-4} $header_text] || ![regexp -nocase {method=gear} $header_text]} {
    set header [file join $directory model_header.spice]
    set channel [open $header w]
    puts $channel $header_text
    puts $channel ".option reltol=1e-4 method=gear"
    close $channel
}

# ------------------------------------------------------------------------------
# Resonator AC at the listed codes
# ------------------------------------------------------------------------------

proc resonator_ac {codes centres} {
    global env directory
    set output [run_deck model_resonator [list @NETLIST@ $env(SIGNOFF_NETLIST) \
        @CODES@ [join $codes " "] @CENTRES@ [join $centres " "]]]
    set found [dict create]
    foreach row [tagged model_resonator $output resonance 3] {
        lassign $row code f0 q
        dict set found [expr {int($code)}] [list $f0 $q]
    }
    set path [file join $directory resonator_ac.txt]
    set channel [open $path w]
    foreach code $codes {
        if {![dict exists $found $code]} {
            close $channel
            fail "model_resonator: no centre and Q at code $code"
        }
        lassign [dict get $found $code] f0 q
        puts $channel [format "%d %.7g %.5g" $code $f0 $q]
    }
    close $channel
    puts "info: wrote $path"
}

# AC alone, for codes chosen after a first run
if {$setting(ac_only)} {
    if {[llength $setting(codes)] == 0} {
        fail "-ac-only needs -codes"
    }
    resonator_ac $setting(codes) $setting(centres)
    exit 0
}

# ------------------------------------------------------------------------------
# Resistors, as drawn in the resonator under test
# ------------------------------------------------------------------------------

set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [split [read $channel] "\n"]
close $channel
set inside 0
set resistors {}
foreach line $netlist {
    if {[regexp -nocase {^\.subckt\s+resonator\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 0
    } elseif {$inside && [regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+rppd\s} $line]} {
        lappend resistors $line
    }
}
if {[llength $resistors] < 6} {
    fail "the netlist under test holds no resonator with its rppd resistors"
}
set network [file join $directory core_resistors.spice]
set channel [open $network w]
puts $channel "* rppd resistors of the resonator in $env(SIGNOFF_NETLIST)"
puts $channel ".subckt core_resistors inp inn v1p v1n v2p v2n i1p i1n i2p i2n vss"
puts $channel [join $resistors "\n"]
puts $channel ".ends core_resistors"
close $channel

set output [run_deck model_resistors [list @RESISTORS@ $network]]
set ohms [dict create]
foreach row [tagged model_resistors $output resistor 3 1] {
    lassign $row node voltage current
    if {$current == 0.0} {
        fail "model_resistors: no current from $node"
    }
    dict set ohms $node [expr {$voltage / $current}]
}
foreach node {inp inn v1p v1n v2p v2n} {
    if {![dict exists $ohms $node]} {
        fail "model_resistors: no resistor from $node"
    }
}
set parameter(input_resistance_ohm)       [expr {([dict get $ohms inp] + [dict get $ohms inn]) / 2.0}]
set parameter(feedforward_resistance_ohm) [expr {([dict get $ohms v1p] + [dict get $ohms v1n]) / 2.0}]
set parameter(feedback_resistance_ohm)    [expr {([dict get $ohms v2p] + [dict get $ohms v2n]) / 2.0}]

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# Per code: C and series R of the transfer admittance -Y12, and the array's own
# load on the summing node, Y11 + Y12, as a capacitance.
set output [run_deck model_array [list @NETLIST@ $env(SIGNOFF_NETLIST)]]
set array_codes {}
foreach row [tagged model_array $output twoport 14] {
    set code      [lindex $row 0]
    set frequency [lindex $row 1]
    lassign [two_port [lrange $row 2 7] [lrange $row 8 13]] y11r y11i y12r y12i
    set omega [expr {2.0 * $pi * $frequency}]
    # Z = 1/Y_t, Y_t = -Y12
    set ytr [expr {-$y12r}]
    set yti [expr {-$y12i}]
    set magnitude [expr {$ytr * $ytr + $yti * $yti}]
    set resistance  [expr {$ytr / $magnitude}]
    set capacitance [expr {$magnitude / ($omega * $yti)}]
    set own         [expr {($y11i + $y12i) / $omega}]
    dict set array_codes $code [list $capacitance $resistance $own]
}
foreach code {0 1 2 4 8 16 32 64} {
    if {![dict exists $array_codes $code]} {
        fail "model_array: no result at code $code"
    }
}
lassign [dict get $array_codes 0] base_capacitance base_resistance base_own
set parameter(array_code0_f) $base_capacitance
set parameter(array_self0_f) $base_own
set inverse_capacitances {}
set resistances {}
foreach bit {0 1 2 3 4 5 6} {
    lassign [dict get $array_codes [expr {1 << $bit}]] capacitance resistance own
    set parameter(array_bit${bit}_f)      [expr {$capacitance - $base_capacitance}]
    set parameter(array_self_bit${bit}_f) [expr {$own - $base_own}]
    lappend inverse_capacitances [expr {1.0 / $capacitance}]
    lappend resistances $resistance
    if {$capacitance <= $base_capacitance} {
        fail "model_array: bit $bit adds no capacitance"
    }
}
lappend inverse_capacitances [expr {1.0 / $base_capacitance}]
lappend resistances $base_resistance

# The series R is the fixed rppd share plus the switches' R_on C over C
lassign [line_fit $inverse_capacitances $resistances] lead_ohm switch_rc
set parameter(array_lead_ohm)    $lead_ohm
set parameter(array_switch_rc_s) $switch_rc
set worst 0.0
foreach x $inverse_capacitances r $resistances {
    set residual [expr {abs($r - $lead_ohm - $switch_rc * $x)}]
    set worst [expr {max($worst, $residual)}]
}
puts [format "info: array series R %.1f Ohm + %.3g s / C, fitted within %.2f Ohm" $lead_ohm $switch_rc $worst]
if {$lead_ohm < 0.0 || $switch_rc < 0.0} {
    fail "model_array: the series R does not fall with C as a switch lead does"
}

# ------------------------------------------------------------------------------
# Opamps in their integrators, summing nodes and output swing
# ------------------------------------------------------------------------------

# The integrators are measured inside the resonator as drawn, so that the
# opamps see their real loads and the summing nodes their real wiring. A copy
# of the netlist puts a 0 V probe between each summing node and every rppd or
# cap_array that meets it. Whatever else draws current from the node (opamp
# input, sinks, servo, wiring, the DAC and its route) is then the current
# that the probes do not carry.
set summing_nodes {i1p i1n i2p i2n}
set probes {}
set probed_lines {}
set inside 0
set pending ""
foreach line [concat $netlist [list ""]] {
    # continuation lines join the card before them
    if {[string match "+*" $line]} {
        append pending " [string range $line 1 end]"
        continue
    }
    set card $pending
    set pending $line
    if {$card eq ""} {
        lappend probed_lines $card
        continue
    }
    if {[regexp -nocase {^\.subckt\s+resonator\s} $card]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $card]} {
        foreach probe $probes {
            lassign $probe number node
            lappend probed_lines "vprobe$number $node ${node}__probe$number 0"
        }
        set inside 0
    } elseif {$inside && [regexp -nocase {^x} $card]} {
        set words [regexp -all -inline {\S+} $card]
        set model_index -1
        for {set index [expr {[llength $words] - 1}]} {$index > 0} {incr index -1} {
            if {[string first "=" [lindex $words $index]] < 0} {
                set model_index $index
                break
            }
        }
        set model [string tolower [lindex $words $model_index]]
        set terminals {}
        if {$model eq "rppd"} {
            set terminals {1 2}
        } elseif {$model eq "cap_array"} {
            set terminals {1}
        }
        foreach terminal $terminals {
            set node [lindex $words $terminal]
            if {$node in $summing_nodes} {
                set number [llength $probes]
                lappend probes [list $number $node]
                lset words $terminal ${node}__probe$number
            }
        }
        set card [join $words " "]
    }
    lappend probed_lines $card
}
foreach node $summing_nodes {
    if {[llength [lsearch -all -index 1 $probes $node]] < 2} {
        fail "the resonator in the netlist under test has no resistors or array at $node"
    }
}
set probed [file join $directory probed_netlist.spice]
set channel [open $probed w]
puts $channel [join $probed_lines "\n"]
close $channel

set probe_lines {}
foreach probe $probes {
    lassign $probe number node
    lappend probe_lines "let current = i(v.xres.vprobe$number)" \
                        "let pr = real(current\[4\])" \
                        "let pj = imag(current\[4\])" \
                        "echo \"probe: $number \$&pr \$&pj\""
}
set output [run_deck model_integrator [list @PROBED@ $probed @CODE@ 64 @PROBES@ [join $probe_lines "\n"]]]

# current leaving each summing node into what the probes do not carry
set leaving [dict create]
foreach node $summing_nodes {
    dict set leaving $node {0.0 0.0}
}
set seen 0
foreach row [tagged model_integrator $output probe 3] {
    lassign $row number real imaginary
    set node [lindex [lsearch -inline -index 0 $probes [expr {int($number)}]] 1]
    lassign [dict get $leaving $node] sum_real sum_imaginary
    dict set leaving $node [list [expr {$sum_real - $real}] [expr {$sum_imaginary - $imaginary}]]
    incr seen
}
if {$seen != [llength $probes]} {
    fail "model_integrator: $seen probe currents for [llength $probes] probes"
}
lassign [lindex [tagged model_integrator $output summing 4] 0] x1r x1i x2r x2i
foreach amp {1 2} xr [list $x1r $x2r] xi [list $x1i $x2i] {
    lassign [dict get $leaving i${amp}p] pr pj
    lassign [dict get $leaving i${amp}n] nr nj
    set ir [expr {$pr - $nr}]
    set ij [expr {$pj - $nj}]
    set magnitude [expr {$xr * $xr + $xi * $xi}]
    if {$magnitude == 0.0} {
        fail "model_integrator: no signal at summing node $amp"
    }
    set admittance($amp,real)      [expr {($ir * $xr + $ij * $xi) / $magnitude}]
    set admittance($amp,imaginary) [expr {($ij * $xr - $ir * $xi) / $magnitude}]
}
set names {opamp1_gain_dc opamp2_gain_dc frequency_3 frequency_4 frequency_5
           output_common_v output_high_v output_low_v}
foreach amp {1 2} {
    foreach point {3 4 5} {
        lappend names opamp${amp}_inverse_re_$point opamp${amp}_inverse_im_$point
    }
}
set measured [values model_integrator $output $names]
set frequencies [list [dict get $measured frequency_3] [dict get $measured frequency_4] \
                      [dict get $measured frequency_5]]
foreach amp {1 2} {
    set reals {}
    set imaginaries {}
    foreach point {3 4 5} {
        lappend reals       [dict get $measured opamp${amp}_inverse_re_$point]
        lappend imaginaries [dict get $measured opamp${amp}_inverse_im_$point]
    }
    lassign [opamp_fit "opamp $amp" $frequencies $reals $imaginaries] gain ft pole2
    set parameter(opamp${amp}_gain)    $gain
    set parameter(opamp${amp}_ft_hz)   $ft
    set parameter(opamp${amp}_pole2_hz) $pole2
    puts [format "info: opamp %d gain %.1f at 1 kHz, %.1f as fitted over 3 to 5 MHz, ft %.1f MHz, second pole %.1f MHz" \
              $amp [dict get $measured opamp${amp}_gain_dc] $gain [expr {$ft / 1e6}] [expr {$pole2 / 1e6}]]
    set omega [expr {2.0 * $pi * [dict get $measured frequency_4]}]
    set parameter(summing${amp}_capacitance_f) [expr {$admittance($amp,imaginary) / $omega}]
    set parameter(summing${amp}_conductance_s) $admittance($amp,real)
    if {$parameter(summing${amp}_capacitance_f) <= 0.0 || $parameter(summing${amp}_conductance_s) < 0.0} {
        fail "model_integrator: summing node $amp is not a conductance and a capacitance"
    }
}
set parameter(supply_v)        $vdd
set parameter(output_common_v) [dict get $measured output_common_v]
set parameter(output_high_v)   [dict get $measured output_high_v]
set parameter(output_low_v)    [dict get $measured output_low_v]
if {!($parameter(output_low_v) < $parameter(output_common_v) && $parameter(output_common_v) < $parameter(output_high_v))} {
    fail "model_integrator: swing $parameter(output_low_v) to $parameter(output_high_v) V holds no common mode $parameter(output_common_v) V"
}

# ------------------------------------------------------------------------------
# DAC currents
# ------------------------------------------------------------------------------

set output [run_deck model_dac [list @NETLIST@ $env(SIGNOFF_NETLIST)]]
lassign [lindex [tagged model_dac $output dac 4] 0] \
    parameter(dac_rz_positive_a) parameter(dac_rz_negative_a) \
    parameter(dac_hrz_positive_a) parameter(dac_hrz_negative_a)

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

set output [run_deck model_comparator [list @NETLIST@ $env(SIGNOFF_NETLIST) @STDCELLS@ $stdcells]]
lassign [lindex [tagged model_comparator $output thresholds 3] 0] \
    parameter(comparator_threshold_v) parameter(comparator_threshold_one_v) \
    parameter(comparator_threshold_zero_v)
if {!($parameter(comparator_threshold_one_v) < $parameter(comparator_threshold_v)
      && $parameter(comparator_threshold_v) < $parameter(comparator_threshold_zero_v))} {
    fail "model_comparator: dither 1 must lower the threshold and dither 0 raise it"
}

# ------------------------------------------------------------------------------
# DAC pulse edges after the clock edge
# ------------------------------------------------------------------------------

set output [run_deck model_delay [list @NETLIST@ $env(SIGNOFF_NETLIST) @STDCELLS@ $stdcells]]
lassign [lindex [tagged model_delay $output delay 4] 0] \
    parameter(dac_rz_start_s) parameter(dac_rz_stop_s) \
    parameter(dac_hrz_start_s) parameter(dac_hrz_stop_s)
# The edges are read where the decisions were +1, -1, +1, +1; any other
# decision leaves a pulse missing, so each current level must be there
lassign [lindex [tagged model_delay $output levels 5] 0] rz_n rz_p hrz_p hrz_n hrz_p2
foreach {first second} [list $rz_n $rz_p $hrz_p $hrz_n $hrz_p $hrz_p2] {
    if {!($first > 0.0 && $second > 0.0 && $first < 1.5 * $second && $second < 1.5 * $first)} {
        fail "model_delay: pulse levels $rz_n $rz_p $hrz_p $hrz_n $hrz_p2 A do not show the decisions +1, -1, +1, +1"
    }
}
if {!($rz_n > 1.5 * $hrz_p)} {
    fail "model_delay: the RZ level $rz_n A is not above the HRZ level $hrz_p A"
}
if {!(0.0 < $parameter(dac_rz_start_s) && $parameter(dac_rz_start_s) < $parameter(dac_rz_stop_s)
      && $parameter(dac_rz_stop_s) <= $parameter(dac_hrz_stop_s)
      && $parameter(dac_hrz_start_s) < $parameter(dac_hrz_stop_s))} {
    fail "model_delay: pulse edges out of order"
}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

set output [run_deck model_noise [list @NETLIST@ $env(SIGNOFF_NETLIST) @CODE@ 64]]
set parameter(input_noise_v_rthz) [dict get [values model_noise $output input_noise_v_rthz] input_noise_v_rthz]
if {!($parameter(input_noise_v_rthz) > 0.0)} {
    fail "model_noise: no input-referred noise"
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

set order {
    supply_v output_common_v output_low_v output_high_v
    input_resistance_ohm feedforward_resistance_ohm feedback_resistance_ohm
    array_code0_f array_bit0_f array_bit1_f array_bit2_f array_bit3_f array_bit4_f array_bit5_f array_bit6_f
    array_switch_rc_s array_lead_ohm
    array_self0_f array_self_bit0_f array_self_bit1_f array_self_bit2_f array_self_bit3_f
    array_self_bit4_f array_self_bit5_f array_self_bit6_f
    opamp1_gain opamp1_ft_hz opamp1_pole2_hz opamp2_gain opamp2_ft_hz opamp2_pole2_hz
    summing1_capacitance_f summing2_capacitance_f summing1_conductance_s summing2_conductance_s
    dac_rz_positive_a dac_rz_negative_a dac_hrz_positive_a dac_hrz_negative_a
    dac_rz_start_s dac_rz_stop_s dac_hrz_start_s dac_hrz_stop_s
    comparator_threshold_v comparator_threshold_one_v comparator_threshold_zero_v
    input_noise_v_rthz
}
set corner "unnamed"
set seed   "none, nominal devices"
if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) ne ""} {
    set corner $env(SIGNOFF_CORNER)
}
if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
    set seed "$env(SIGNOFF_SEED) of the mismatch draw"
}
set path [file join $directory model_params.txt]
set channel [open $path w]
puts $channel "# Generated by bench/model_params.tcl from block simulations of the netlist under test."
puts $channel "# Corner $corner, vdd $vdd V, $env(SIGNOFF_TEMP) C, seed $seed. Parameters of ctbpsd_model, SI units."
foreach name $order {
    if {![info exists parameter($name)] || ![string is double -strict $parameter($name)]} {
        fail "parameter $name was not measured"
    }
    puts $channel [format "%-28s %.7g" $name $parameter($name)]
}
close $channel
puts "info: wrote $path"

if {[llength $setting(codes)] > 0} {
    resonator_ac $setting(codes) $setting(centres)
}

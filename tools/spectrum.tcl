# ==============================================================================
# spectrum.tcl  Bitstream spectrum and in-channel SNDR
# ==============================================================================

package require math::fourier

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]

    # Four-term Blackman-Harris: sidelobes below -92 dB, main lobe of four bins
    # each side, so a tone on a bin leaks nothing measurable into the channel.
    variable coefficients {0.35875 0.48829 0.14128 0.01168}
    variable lobe 4
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

# One decision a line, 0 and 1 or -1 and +1, returned as -1 and +1
proc spectrum::read_bits {path} {
    if {![file readable $path]} {
        error "spectrum: no record $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set bits {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        switch -exact -- $line {
            0 - -1  { lappend bits -1 }
            1 - +1  { lappend bits 1 }
            default { error "spectrum: $path line $number holds '$line', not a decision" }
        }
    }
    if {[llength $bits] == 0} {
        error "spectrum: $path holds no decisions"
    }
    return $bits
}

# ------------------------------------------------------------------------------
# Power spectrum
# ------------------------------------------------------------------------------

# Windowed power a bin for bins 0 to N/2, scaled so that a tone of amplitude A
# sums to A^2/2 over its main lobe and white noise of variance s^2 sums to s^2
# over the whole half spectrum.
proc spectrum::power {samples} {
    variable pi
    variable coefficients
    set count [llength $samples]
    if {$count < 256 || ($count & ($count - 1)) != 0} {
        error "spectrum: a record of $count samples is not a power of two of 256 or more"
    }
    lassign $coefficients a0 a1 a2 a3

    set windowed {}
    set energy 0.0
    set n 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "spectrum: sample '$value' is not a number"
        }
        set phase [expr {2.0 * $pi * $n / $count}]
        set weight [expr {$a0 - $a1 * cos($phase) + $a2 * cos(2.0 * $phase) - $a3 * cos(3.0 * $phase)}]
        lappend windowed [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
        incr n
    }

    set scale [expr {2.0 / ($count * $energy)}]
    set bins {}
    set k 0
    foreach term [math::fourier::dft $windowed] {
        if {$k > $count / 2} {
            break
        }
        lassign $term re im
        lappend bins [expr {$scale * ($re * $re + $im * $im)}]
        incr k
    }
    return $bins
}

# ------------------------------------------------------------------------------
# SNDR in a channel
# ------------------------------------------------------------------------------

# Signal is the tone's main lobe; noise and distortion are every other bin of
# the channel, scaled up for the bins that the lobe hides.
proc spectrum::sndr {samples rate tone low high} {
    variable lobe
    if {!($rate > 0.0)} {
        error "spectrum: clock rate $rate is not positive"
    }
    if {!($low < $high) || $low <= 0.0 || $high >= 0.5 * $rate} {
        error "spectrum: channel $low to $high Hz does not lie between 0 and [expr {0.5 * $rate}] Hz"
    }
    if {$tone < $low || $tone > $high} {
        error "spectrum: tone at $tone Hz lies outside the channel $low to $high Hz"
    }

    set bins  [power $samples]
    set count [llength $samples]
    set step  [expr {double($rate) / $count}]
    set first [expr {int(ceil($low / $step))}]
    set last  [expr {int(floor($high / $step))}]
    set centre [expr {int(round($tone / $step))}]
    if {$centre - $lobe < $first || $centre + $lobe > $last} {
        error "spectrum: the tone's main lobe does not fit in the channel at $step Hz a bin"
    }

    set signal 0.0
    set noise  0.0
    set counted 0
    for {set k $first} {$k <= $last} {incr k} {
        set value [lindex $bins $k]
        if {abs($k - $centre) <= $lobe} {
            set signal [expr {$signal + $value}]
        } else {
            set noise [expr {$noise + $value}]
            incr counted
        }
    }
    if {$counted < 8} {
        error "spectrum: only $counted noise bins in the channel"
    }
    set noise [expr {$noise * ($last - $first + 1) / double($counted)}]
    if {!($signal > 0.0) || !($noise > 0.0)} {
        error "spectrum: no signal or no noise in the channel"
    }

    return [dict create \
        sndr_db    [expr {10.0 * log10($signal / $noise)}] \
        tone_dbfs  [expr {10.0 * log10(2.0 * $signal)}] \
        noise_dbfs [expr {10.0 * log10(2.0 * $noise)}]]
}

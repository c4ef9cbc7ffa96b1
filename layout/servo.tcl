# ==============================================================================
# servo.tcl  Layout of the summing-node common-mode servo
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views servo
drc off
snap internal

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# From the bottom, the vss rail, the mirror and sink row, the degeneration
# and zero resistors, the input row in its own well on tail, the port
# channel, the supply row and the vdd rail. The Miller cap takes the right
# side.
set width      69.2
set height     42.6
set rail       1.5

# device row centres (diffusion bottom plus 1.095 um, or 0.905 um for the
# supply row, whose gates are at the bottom)
set y_nmos     3.295
set y_input    30.595
set y_supply   35.905

# degeneration segments, the zero resistor as one more at the right end
set y_resistor    16.6
set x_resistor    4.4
set segment_pitch 0.98

# input islands, left to right
set x_dummy_left  2.77
set x_senp        5.58
set x_refa        9.08
set x_refb        12.58
set x_senn        16.08
set x_dummy_right 18.89

# vertical wires on metal2
set x_tail     0.9
set x_dref     2.0
set x_first    5.58
set x_out      26.4

# ports on metal4, left to right
set x_sensep   5.58
set x_sensen   8.0
set x_ref      10.6
set x_pbias    12.8
set x_outport  15.2

# Miller cap, metal5 plate from x_cap
set x_cap      27.4
set y_cap      21.3

# ------------------------------------------------------------------------------
# Contact strip via
# ------------------------------------------------------------------------------

# via2 onto a generator's 0.2 um contact strip, landing on a metal3 track
proc strip_via {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    cut 2 $x $y
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Gates are joined on metal1 and get no via1. The generator's joined metal2
# bar would sit 0.15 um from the contact strips of a 2 um finger, under the
# metal2 space.
proc mos_cell {name type params} {
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        {conn_gates 1 viagate 0 doports 0} $params]
    save $name
}

# Across the segments the EXTBlock hint reaches half the pitch, so that the
# hints of neighbouring cells meet.
proc resistor_cell {name l nx} {
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w 0.5 l $l nx $nx guard 0 bar 0 vias 0 doports 0]]
    set half_x [expr {(($nx - 1) * 0.98 + 0.5) / 2.0 + 0.24}]
    set half_y [expr {$l / 2.0 + 0.61}]
    extblock_hint -$half_x -$half_y $half_x $half_y
    save $name
}

mos_cell servo_input  pmos {w 2.0 l 1.0 nf 2 botc 0}
mos_cell servo_dummy  pmos {w 2.0 l 1.0 nf 1 botc 0}
mos_cell servo_supply pmos {w 2.0 l 2.0 nf 5 topc 0 botc 1}
mos_cell servo_mirror nmos {w 2.0 l 2.0 nf 2 botc 0}
mos_cell servo_sink   nmos {w 2.0 l 2.0 nf 8 botc 0}

# 196.7 um in ten segments a resistor, 19.4 um in one
resistor_cell servo_degen 19.67 20
resistor_cell servo_zero  19.4  1

load servo_miller
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 40 l 40 doports 0}]
save servo_miller

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

load servo
catch {cellname delete (UNNAMED)}

# contact x of finger edge k in a device of nf fingers and length l
proc contact_x {x0 l nf k} {
    return [expr {$x0 + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# ------------------------------------------------------------------------------
# Supply rails and substrate taps
# ------------------------------------------------------------------------------

rect m1 0 0 $width $rail
rect m1 0 [expr {$height - $rail}] $width $height

ptap 0.6 0.67 [expr {$width - 0.6}] 0.83

# ------------------------------------------------------------------------------
# Mirror and sink
# ------------------------------------------------------------------------------

# mirror contacts dref, vss, first, and sink contacts vss and out in turn
set x_mirror 3.2
set x_sink   15.9
place servo_mirror $x_mirror $y_nmos
place servo_sink   $x_sink   $y_nmos

set strip_bottom [expr {$y_nmos - 0.9}]
set gate_bar     [expr {$y_nmos + 1.125}]
vwire m1 [contact_x $x_mirror 2.0 2 1] $rail $strip_bottom
for {set k 0} {$k <= 8} {incr k 2} {
    vwire m1 [contact_x $x_sink 2.0 8 $k] $rail $strip_bottom
}

# sink drains to the out wire
set y_sink_out [expr {$y_nmos - 0.3}]
for {set k 1} {$k <= 7} {incr k 2} {
    strip_via [contact_x $x_sink 2.0 8 $k] $y_sink_out
}
hwire m3 [contact_x $x_sink 2.0 8 1] $x_out $y_sink_out
strip_via $x_out $y_sink_out
square m2 $x_out $y_sink_out 0.15

# diode drain to its gate bar, dref wire from above
set x_diode [contact_x $x_mirror 2.0 2 0]
rect m1 [expr {$x_diode - 0.15}] [expr {$y_nmos + 0.7}] \
    [expr {$x_diode + 0.15}] [expr {$gate_bar + 0.08}]
set y_gate_via [expr {$y_nmos + 1.75}]
vwire m1 $x_dref $gate_bar $y_gate_via
stack 1 2 $x_dref $y_gate_via square

# first from the mirror drain to the sink gates
set x_sink_gate [expr {[contact_x $x_sink 2.0 8 0] + 1.19}]
stack 1 2 $x_first $y_gate_via square
hwire m1 $x_first $x_sink_gate $y_gate_via
vwire m1 $x_sink_gate $gate_bar $y_gate_via

# first to the Miller cap's bottom plate on metal5
set y_plate_tab 5.7
set x_plate_via 27.0
stack 2 3 $x_first $y_plate_tab square
hwire m3 $x_first $x_plate_via $y_plate_tab
stack 3 5 $x_plate_via $y_plate_tab square
rect m5 [expr {$x_plate_via - 0.2}] [expr {$y_plate_tab - 0.3}] \
    [expr {$x_cap + 0.3}] [expr {$y_plate_tab + 0.3}]

# ------------------------------------------------------------------------------
# Degeneration resistors, interleaved
# ------------------------------------------------------------------------------

# Positions 0 to 19 run from the left. xrsen and xrref alternate in pairs
# (sen, ref, ref, sen and so on), so both have their centroid in the middle.
# A jumper that passes over the other resistor's heads runs 0.6 um further
# out, clear of them.
set segment_length 19.67
set y_head_top    [expr {$y_resistor + $segment_length / 2.0 + 0.28}]
set y_head_bottom [expr {$y_resistor - $segment_length / 2.0 - 0.28}]
place servo_degen [expr {$x_resistor + 9.5 * $segment_pitch}] $y_resistor

proc segment_x {k} {
    return [expr {$::x_resistor + $k * $::segment_pitch}]
}

proc jumper {a b side} {
    if {$side eq "top"} {
        set y $::y_head_top
        set step 0.6
    } else {
        set y $::y_head_bottom
        set step -0.6
    }
    if {abs($b - $a) == 1} {
        hwire m1 [segment_x $a] [segment_x $b] $y
        return
    }
    set y_out [expr {$y + $step}]
    vwire m1 [segment_x $a] $y $y_out
    vwire m1 [segment_x $b] $y $y_out
    hwire m1 [segment_x $a] [segment_x $b] $y_out
}

for {set k 0} {$k < 20} {incr k} {
    rect m1 [expr {[segment_x $k] - 0.25}] [expr {$y_head_top - 0.15}] \
        [expr {[segment_x $k] + 0.25}] [expr {$y_head_top + 0.15}]
    rect m1 [expr {[segment_x $k] - 0.25}] [expr {$y_head_bottom - 0.15}] \
        [expr {[segment_x $k] + 0.25}] [expr {$y_head_bottom + 0.15}]
}

set chain_sen {0 3 4 7 8 11 12 15 16 19}
set chain_ref {1 2 5 6 9 10 13 14 17 18}
foreach chain [list $chain_sen $chain_ref] {
    set side bottom
    for {set i 0} {$i < 9} {incr i} {
        jumper [lindex $chain $i] [lindex $chain [expr {$i + 1}]] $side
        if {$side eq "bottom"} {
            set side top
        } else {
            set side bottom
        }
    }
}

# tail ends on the left, joined and taken to the tail wire
hwire m1 $x_tail [segment_x 1] $y_head_top
stack 1 2 $x_tail $y_head_top square

# source ends on the right, up to the input row
stack 1 2 [segment_x 18] $y_head_top square
stack 1 2 [segment_x 19] $y_head_top square

# ------------------------------------------------------------------------------
# Zero resistor
# ------------------------------------------------------------------------------

set x_zero [segment_x 20]
place servo_zero $x_zero $y_resistor
set y_zero_top    [expr {$y_resistor + 19.4 / 2.0 + 0.28}]
set y_zero_bottom [expr {$y_resistor - 19.4 / 2.0 - 0.28}]

# bottom end on out
hwire m1 $x_zero $x_out $y_zero_bottom
stack 1 2 $x_out $y_zero_bottom square

# top end up to TopMetal1 and over to the cap's top plate
square m1 $x_zero $y_zero_top 0.25
stack 1 5 $x_zero $y_zero_top square
set x_topvia [expr {$x_zero + 1.3}]
rect m5 [expr {$x_zero - 0.3}] [expr {$y_zero_top - 0.5}] \
    [expr {$x_topvia + 0.5}] [expr {$y_zero_top + 0.5}]
square via5 $x_topvia $y_zero_top 0.31
rect m6 [expr {$x_topvia - 0.82}] [expr {$y_zero_top - 0.82}] \
    [expr {$x_cap + 2.0}] [expr {$y_zero_top + 0.82}]

# ------------------------------------------------------------------------------
# Input row: dummy, senp, refa, refb, senn, dummy
# ------------------------------------------------------------------------------

foreach x [list $x_senp $x_refa $x_refb $x_senn] {
    place servo_input $x $y_input
}
place servo_dummy $x_dummy_left  $y_input
place servo_dummy $x_dummy_right $y_input

set input_strip_bottom [expr {$y_input - 1.065}]
set input_gate_bar     [expr {$y_input + 1.125}]

# sources on metal3 tracks over the row, to the resistor ends
set y_srcsen [expr {$y_input - 0.645}]
set y_srcref [expr {$y_input - 0.045}]
foreach x [list $x_senp $x_senn] {
    strip_via [expr {$x - 1.38}] $y_srcsen
    strip_via [expr {$x + 1.38}] $y_srcsen
}
foreach x [list $x_refa $x_refb] {
    strip_via [expr {$x - 1.38}] $y_srcref
    strip_via [expr {$x + 1.38}] $y_srcref
}
hwire m3 [expr {$x_senp - 1.38}] [segment_x 19] $y_srcsen
hwire m3 [expr {$x_refa - 1.38}] [segment_x 18] $y_srcref
vwire m2 [segment_x 19] $y_head_top $y_srcsen
strip_via [segment_x 19] $y_srcsen
vwire m2 [segment_x 18] $y_head_top $y_srcref
strip_via [segment_x 18] $y_srcref

# drains on metal3 tracks below the row
set y_first_track [expr {$input_strip_bottom - 0.53}]
set y_dref_track  [expr {$input_strip_bottom - 1.13}]
vwire m2 $x_first [expr {$y_nmos + 0.8}] [expr {$input_strip_bottom + 0.1}] 0.2
strip_via $x_senp $y_first_track
vwire m2 $x_senn $y_first_track [expr {$input_strip_bottom + 0.1}] 0.2
strip_via $x_senn $y_first_track
hwire m3 $x_senp $x_senn $y_first_track

foreach x [list $x_refa $x_refb] {
    vwire m2 $x $y_dref_track [expr {$input_strip_bottom + 0.1}] 0.2
    strip_via $x $y_dref_track
}
hwire m3 $x_dref $x_refb $y_dref_track
stack 2 3 $x_dref $y_dref_track square
vwire m2 $x_dref $y_gate_via $y_dref_track

# tail well tap under the row
set y_tap [expr {$y_input - 1.895}]
rect nsc 1.6 [expr {$y_tap - 0.08}] 20.0 [expr {$y_tap + 0.08}]
rect nsd 1.53 [expr {$y_tap - 0.15}] 20.07 [expr {$y_tap + 0.15}]
hwire m1 $x_tail 20.0 $y_tap 0.26
stack 1 2 $x_tail $y_tap square
rect nwell 1.2 [expr {$y_tap - 0.45}] 20.4 [expr {$y_input + 1.5}]

# dummies, every terminal on tail
foreach x [list $x_dummy_left $x_dummy_right] {
    foreach dx {-0.69 0.69} {
        vwire m1 [expr {$x + $dx}] $y_tap [expr {$y_input - 0.9}]
    }
}
foreach x [list [expr {$x_dummy_left - 0.69}] [expr {$x_dummy_right + 0.69}]] {
    rect m1 [expr {$x - 0.15}] [expr {$y_input + 0.7}] \
        [expr {$x + 0.15}] [expr {$input_gate_bar + 0.08}]
}

# gates up to the port channel
set y_gate_stack [expr {$input_gate_bar + 0.8}]
foreach x [list $x_sensep $x_ref $x_senn] {
    rect m1 [expr {$x - 0.15}] $input_gate_bar [expr {$x + 0.15}] $y_gate_stack
}
rect m1 [expr {$x_refa + 1.32}] [expr {$input_gate_bar - 0.08}] \
    [expr {$x_refb - 1.32}] [expr {$input_gate_bar + 0.08}]
stack 1 4 $x_sensep $y_gate_stack square
stack 1 4 $x_ref $y_gate_stack square
stack 1 3 $x_senn $y_gate_stack square
set y_sensen [expr {$y_gate_stack + 0.6}]
vwire m3 $x_senn $y_gate_stack $y_sensen
hwire m3 $x_sensen $x_senn $y_sensen
stack 3 4 $x_sensen $y_sensen square

# ------------------------------------------------------------------------------
# Supply row: xtail, then xload's four fingers
# ------------------------------------------------------------------------------

# contacts tail, vdd, out, vdd, out, vdd
set x_supply [expr {$x_tail + 2.5 * 2.38}]
place servo_supply $x_supply $y_supply

# tail wire from the resistors and the well tap to the drain strip
vwire m2 $x_tail $y_head_top [expr {$y_supply - 0.8}]

# sources up to the rail
foreach k {1 3 5} {
    vwire m1 [contact_x $x_supply 2.0 5 $k] [expr {$y_supply + 0.9}] [expr {$height - $rail}]
}

# drains to the out wire
set y_supply_out [expr {$y_supply + 0.3}]
foreach k {2 4} {
    strip_via [contact_x $x_supply 2.0 5 $k] $y_supply_out
}
hwire m3 [contact_x $x_supply 2.0 5 2] $x_out $y_supply_out
strip_via $x_out $y_supply_out
square m2 $x_out $y_supply_out 0.15
vwire m2 $x_out $y_sink_out $y_supply_out

# gates down to the pbias stack
set supply_gate_bar [expr {$y_supply - 1.125}]
set y_pbias [expr {$supply_gate_bar - 0.9}]
rect m1 [expr {$x_pbias - 0.15}] $y_pbias [expr {$x_pbias + 0.15}] $supply_gate_bar
stack 1 4 $x_pbias $y_pbias square

# well on vdd, tapped under the rail
set y_rail_tap [expr {$height - $rail / 2.0}]
rect nsc 0.7 [expr {$y_rail_tap - 0.08}] 13.1 [expr {$y_rail_tap + 0.08}]
rect nsd 0.63 [expr {$y_rail_tap - 0.15}] 13.17 [expr {$y_rail_tap + 0.15}]
rect nwell 0.3 [expr {$supply_gate_bar - 0.7}] 13.5 [expr {$height - 0.3}]

# ------------------------------------------------------------------------------
# Miller cap
# ------------------------------------------------------------------------------

place servo_miller [expr {$x_cap + 20.6}] $y_cap

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set port_bottom [dict create \
    sensep $y_gate_stack sensen $y_sensen ref $y_gate_stack \
    pbias $y_pbias out $y_supply_out]
set port_x [dict create \
    sensep $x_sensep sensen $x_sensen ref $x_ref pbias $x_pbias out $x_outport]
stack 3 4 $x_outport $y_supply_out square
dict for {net x} $port_x {
    vwire m4 $x [dict get $port_bottom $net] [expr {$height - 0.15}]
}

# made in the schematic's port order
foreach net {sensep sensen ref out pbias} {
    set x [dict get $port_x $net]
    pin $net m4 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height
}
pin vdd m1 0 [expr {$height - $rail}] $width $height
pin vss m1 0 0 $width $rail

property FIXED_BBOX "0 0 $width $height"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save servo
gds write servo.gds
quit -noprompt

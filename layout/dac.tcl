# ==============================================================================
# dac.tcl  Layout of the RZ and HRZ current-steering DACs
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views dac
drc off

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set width            76.0
set height           54.0
set centre_x         38.0

# source array: 13 columns (dummies at both ends) by 9 rows of 2u/4u fingers
set unit_pitch_x     5.0
set unit_pitch_y     3.0
set array_y0         26.5
set ring_half_x      33.2
set ring_bottom      18.8
set ring_top         52.9

# spines outside the ring, distance from the centre
array set spine_offset {pref 34.0 crz 34.6 chz 35.2}
set riser_offset     36.4

# cascodes: bottom of the diffusion, centres
set cascode_bottom   19.6
set cascode_rz_x     32.5
set cascode_hz_x     43.0

# dump resistors, two straight segments each
set vss_line_y       9.9
set dump_rz_x        23.32
set dump_hz_x        54.73
set dump_lower_y     11.2
set dump_rz_upper    14.0
set dump_hz_upper    13.0

# steering switches: bottom of the diffusion, tracks, drain exits
set switch_bottom    6.6
set ahz_track_y      7.1
set arz_track_y      8.1
set drain_exit_y     9.0
set switch_gate_y    6.1
set arz_drop_x       37.6
set ahz_drop_x       38.4

# driver row: the vss rail's centre and the left end
set logic_y          1.4
set logic_x0         25.52

# bias pair
set bias_y           7.0
set bias_tap_y       5.9
set bias_left_x      8.19
set bias_right_x     17.69
set ibias_y          8.2

# Assignment of the 99 array sites, top row first: R is the RZ source, H
# the HRZ source, P the reference. The map is point-symmetric about the
# centre site, so every device's centroid is the array's centre and a linear
# gradient leaves the ratio alone. The RZ and HRZ sites' second moments in x
# and y agree within 0.2%, so a quadratic gradient moves both alike.
set site_map {
    "R H H R R P P R H R R"
    "R H R R R R P R H P R"
    "R R R H R R R H R R H"
    "P R R P H H R R R P H"
    "P R R R H P H R R R P"
    "H P R R R H H P R R P"
    "H R R H R R R H R R R"
    "R P H R P R R R R H R"
    "R R H R P P R R H H R"
}

# ------------------------------------------------------------------------------
# Well tap
# ------------------------------------------------------------------------------

# n tap in a well: contact strip, n+ implant and metal1
proc ntap {x1 y1 x2 y2} {
    rect nsc $x1 $y1 $x2 $y2
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

proc device_cell {name generator params} {
    load $name
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] \
        {viasrc 0 viadrn 0 viagate 0 doports 0} $params]
    save $name
}

# EXTBlock hint, the segment's poly grown by 0.18 um
proc resistor_cell {name w l} {
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] \
        [list w $w l $l bar 0 guard 0 vias 0 doports 0]]
    set half_x [expr {$w / 2.0 + 0.18}]
    set half_y [expr {$l / 2.0 + 0.43 + 0.18}]
    extblock_hint -$half_x -$half_y $half_x $half_y
    save $name
}

# Source fingers have the gate contact on top, switches below.
device_cell dac_unit       sg13_lv_pmos {w 2.0 l 4.0 nf 1 topc 1 botc 0}
device_cell dac_cascode_rz sg13_lv_pmos {w 4.0 l 0.5 nf 8 topc 1 botc 0 conn_gates 1}
device_cell dac_cascode_hz sg13_lv_pmos {w 3.3 l 0.5 nf 4 topc 1 botc 0 conn_gates 1}
device_cell dac_switch_rz  sg13_lv_nmos {w 2.0 l 0.13 nf 1 topc 0 botc 1}
device_cell dac_switch_hz  sg13_lv_nmos {w 1.0 l 0.13 nf 1 topc 0 botc 1}
device_cell dac_bias       sg13_lv_nmos {w 1.0 l 8.0 nf 1 topc 1 botc 0}
device_cell dac_inv_n      sg13_lv_nmos {w 0.3 l 0.5 nf 1 topc 1 botc 0}
device_cell dac_inv_p      sg13_lv_pmos {w 1.0 l 0.13 nf 1 topc 0 botc 1}
resistor_cell dac_dump_rz 2.0 22.0
resistor_cell dac_dump_hz 1.0 26.5

# ------------------------------------------------------------------------------
# Driver inverter
# ------------------------------------------------------------------------------

# Standard-cell frame, 2.88 um wide with the kit's rails and taps. The NMOS
# source goes down and the PMOS source up to the rails. The input leaves on
# a metal1 spur at x = 0.4, the output on the drain joiner at x = 1.76.
set inv_width 2.88
set inv_in_x  0.4
set inv_out_x 1.76
set inv_pin_y 2.6
set inv_out_y 2.9

load dac_inv
box values 0 0 0 0

# frame: rails, taps and well
rect m1 0 -0.22 $inv_width 0.22
rect m1 0 3.56 $inv_width 4.0
ptap 0.3 -0.08 [expr {$inv_width - 0.3}] 0.08
rect nwell -0.24 1.75 [expr {$inv_width + 0.24}] 4.17
ntap 0.3 3.7 [expr {$inv_width - 0.3}] 3.86

# devices
place dac_inv_n 1.2 1.15
place dac_inv_p 1.2 2.6

# sources to the rails
rect m1 0.63 0.0 0.89 1.135
rect m1 0.815 2.265 1.075 3.8

# gates joined, input spur
rect m1 1.07 1.345 1.33 2.055
rect m1 0.27 1.345 1.33 1.85
rect m1 0.27 1.6 0.53 2.85
cut 1 $inv_in_x $inv_pin_y

# drains joined, output
rect m1 1.63 0.975 1.89 3.125
rect m1 1.325 2.265 1.89 3.125
cut 1 $inv_out_x $inv_out_y

save dac_inv

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

read_stdcells

load dac
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

proc left {offset} {
    return [expr {$::centre_x - $offset}]
}

proc right {offset} {
    return [expr {$::centre_x + $offset}]
}

# ------------------------------------------------------------------------------
# Source array
# ------------------------------------------------------------------------------

# Unit terminals from the generator's output, relative to the origin:
# contact strips at x = -2.19 (source) and 2.19 (drain), y -1.025 to 0.835;
# gate metal1 at y 1.045 to 1.205, x -1.98 to 1.98.
array set row_track {chz -0.75 vdd -0.1 crz 0.55 pref 1.4}

set counts [dict create R 0 H 0 P 0]
set rows [llength $site_map]
for {set row 0} {$row < $rows} {incr row} {
    set letters [lindex $site_map [expr {$rows - 1 - $row}]]
    set y [expr {$array_y0 + $row * $unit_pitch_y}]

    for {set column 0} {$column < 13} {incr column} {
        set x [expr {$centre_x + ($column - 6) * $unit_pitch_x}]
        place dac_unit $x $y

        # dummies: every terminal on vdd
        if {$column == 0 || $column == 12} {
            rect m1 [expr {$x - 2.32}] [expr {$y + 0.835}] [expr {$x - 2.06}] [expr {$y + 1.205}]
            rect m1 [expr {$x + 2.06}] [expr {$y + 0.835}] [expr {$x + 2.32}] [expr {$y + 1.205}]
            rect m1 [expr {$x - 2.32}] [expr {$y + 1.045}] [expr {$x + 2.32}] [expr {$y + 1.205}]
            cut 1 [expr {$x - 2.19}] [expr {$y + $row_track(vdd)}]
            continue
        }

        set letter [lindex $letters [expr {$column - 1}]]
        dict incr counts $letter

        # source and gate
        cut 1 [expr {$x - 2.19}] [expr {$y + $row_track(vdd)}]
        rect m1 [expr {$x - 0.25}] [expr {$y + 1.045}] [expr {$x + 0.25}] [expr {$y + 1.6}]
        cut 1 $x [expr {$y + $row_track(pref)}]

        # drain
        switch $letter {
            R { cut 1 [expr {$x + 2.19}] [expr {$y + $row_track(crz)}] }
            H { cut 1 [expr {$x + 2.19}] [expr {$y + $row_track(chz)}] }
            P {
                rect m1 [expr {$x + 2.06}] [expr {$y + 0.835}] [expr {$x + 2.32}] [expr {$y + 1.205}]
                rect m1 [expr {$x + 1.98}] [expr {$y + 1.045}] [expr {$x + 2.32}] [expr {$y + 1.205}]
            }
        }
    }

    # row tracks out to the spines, vdd onto the ring
    foreach net {pref crz chz} {
        set ty [expr {$y + $row_track($net)}]
        hwire m2 [left $spine_offset($net)] [right $spine_offset($net)] $ty
        foreach x [list [left $spine_offset($net)] [right $spine_offset($net)]] {
            cut 2 $x $ty
        }
    }
    set ty [expr {$y + $row_track(vdd)}]
    hwire m2 [left $ring_half_x] [right $ring_half_x] $ty
    cut 1 [left $ring_half_x] $ty
    cut 1 [right $ring_half_x] $ty
}

if {[dict get $counts R] != 58 || [dict get $counts H] != 24 || [dict get $counts P] != 17} {
    error "site map holds $counts, not R 58 H 24 P 17"
}
for {set row 0} {$row < $rows} {incr row} {
    set mirror [lreverse [lindex $site_map [expr {$rows - 1 - $row}]]]
    if {$mirror ne [lindex $site_map $row]} {
        error "site map row $row is not the mirror of row [expr {$rows - 1 - $row}]"
    }
}

# ------------------------------------------------------------------------------
# Well, ring and vdd
# ------------------------------------------------------------------------------

rect nwell [left [expr {$ring_half_x + 0.6}]] [expr {$ring_bottom - 0.6}] \
    [right [expr {$ring_half_x + 0.6}]] [expr {$ring_top + 0.6}]

ntap [left [expr {$ring_half_x + 0.08}]] [expr {$ring_bottom - 0.08}] \
    [left [expr {$ring_half_x - 0.08}]] [expr {$ring_top + 0.08}]
ntap [right [expr {$ring_half_x - 0.08}]] [expr {$ring_bottom - 0.08}] \
    [right [expr {$ring_half_x + 0.08}]] [expr {$ring_top + 0.08}]
ntap [left [expr {$ring_half_x - 0.08}]] [expr {$ring_bottom - 0.08}] \
    [right [expr {$ring_half_x - 0.08}]] [expr {$ring_bottom + 0.08}]
ntap [left [expr {$ring_half_x - 0.08}]] [expr {$ring_top - 0.08}] \
    [right [expr {$ring_half_x - 0.08}]] [expr {$ring_top + 0.08}]
foreach side {left right} {
    set x [$side $ring_half_x]
    rect m1 [expr {$x - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$x + 0.18}] [expr {$ring_top + 0.18}]
}

# vdd strap on the left edge, from the driver row's rail up to the ring
rect m1 0 [expr {$logic_y + 3.56}] 1.0 [expr {$ring_bottom + 0.18}]
rect m1 0 [expr {$ring_bottom - 0.18}] [left $ring_half_x] [expr {$ring_bottom + 0.18}]

# ------------------------------------------------------------------------------
# Cascodes
# ------------------------------------------------------------------------------

# Diffusion bottoms are aligned. Tracks: the drains at 0.5 um, chz at 1.25 um
# and crz at 2.0 um above the bottom. chz and crz run on to both spines.
set drain_track [expr {$cascode_bottom + 0.5}]
set chz_track   [expr {$cascode_bottom + 1.25}]
set crz_track   [expr {$cascode_bottom + 2.0}]

place dac_cascode_rz $cascode_rz_x [expr {$cascode_bottom + 2.095}]
place dac_cascode_hz $cascode_hz_x [expr {$cascode_bottom + 1.745}]

# sources on crz or chz, drains on the drain track
foreach x0 [list $cascode_rz_x $cascode_hz_x] nf {8 4} source_track [list $crz_track $chz_track] {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + ($k - $nf / 2) * 0.88}]
        if {$k % 2 == 0} {
            cut 1 $x $source_track
        } else {
            cut 1 $x $drain_track
        }
    }
}

hwire m2 [left $spine_offset(crz)] [right $spine_offset(crz)] $crz_track
hwire m2 [left $spine_offset(chz)] [right $spine_offset(chz)] $chz_track
foreach net {crz chz} track [list $crz_track $chz_track] {
    cut 2 [left $spine_offset($net)] $track
    cut 2 [right $spine_offset($net)] $track
}
hwire m2 [expr {$cascode_rz_x - 3.52}] $arz_drop_x $drain_track
hwire m2 $ahz_drop_x [expr {$cascode_hz_x + 0.88}] $drain_track

# gates to the vss line
set gate_rz_x [expr {$cascode_rz_x - 3.3}]
set gate_hz_x [expr {$cascode_hz_x + 1.3}]
foreach x [list $gate_rz_x $gate_hz_x] w {4.0 3.3} {
    set bar [expr {$cascode_bottom + $w + 0.14}]
    rect m1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$bar + 0.555}]
    set via_y [expr {$bar + 0.405}]
    stack 1 3 $x $via_y v between
    vwire m3 $x $via_y $vss_line_y
    cut 2 $x $vss_line_y
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

set top_row_y [expr {$array_y0 + ($rows - 1) * $unit_pitch_y}]
foreach side {left right} {
    vwire m3 [$side $spine_offset(crz)] [expr {$top_row_y + $row_track(crz)}] $crz_track
    vwire m3 [$side $spine_offset(chz)] [expr {$top_row_y + $row_track(chz)}] $chz_track
}
vwire m3 [right $spine_offset(pref)] [expr {$top_row_y + $row_track(pref)}] \
    [expr {$array_y0 + $row_track(pref)}]
# the left pref spine runs on down to the bias pair
vwire m3 [left $spine_offset(pref)] [expr {$top_row_y + $row_track(pref)}] $bias_y

# ------------------------------------------------------------------------------
# Bias pair
# ------------------------------------------------------------------------------

# xmb0 (the diode) is on the left and xmb1 on the right. Their sources meet
# in the middle and go down to the tap strip. Strips sit at 4.19 um from the
# centres.
place dac_bias $bias_left_x $bias_y
place dac_bias $bias_right_x $bias_y
set gate_y0 [expr {$bias_y + 0.545}]
set gate_y1 [expr {$bias_y + 0.705}]

# gates joined, the diode's drain onto them
rect m1 [expr {$bias_left_x + 3.9}] $gate_y0 [expr {$bias_right_x - 3.9}] $gate_y1
rect m1 [expr {$bias_left_x - 4.32}] [expr {$bias_y + 0.335}] [expr {$bias_left_x - 4.06}] $gate_y1
rect m1 [expr {$bias_left_x - 4.32}] $gate_y0 [expr {$bias_left_x - 3.9}] $gate_y1

# sources to the tap strip
ptap [expr {$bias_left_x - 4.0}] [expr {$bias_tap_y - 0.08}] \
    [expr {$bias_right_x + 4.0}] [expr {$bias_tap_y + 0.08}]
foreach x [list [expr {$bias_left_x + 4.19}] [expr {$bias_right_x - 4.19}]] {
    rect m1 [expr {$x - 0.13}] $bias_tap_y [expr {$x + 0.13}] [expr {$bias_y - 0.4}]
}
set tap_drop_x [expr {($bias_left_x + $bias_right_x) / 2.0}]
pad m1 $tap_drop_x [expr {$bias_tap_y + 0.1}]
cut 1 $tap_drop_x $bias_tap_y
vwire m2 $tap_drop_x $bias_tap_y $vss_line_y

# ibias from the left edge onto the gate bar
set ibias_x [expr {$bias_left_x - 2.0}]
rect m1 [expr {$ibias_x - 0.15}] $gate_y0 [expr {$ibias_x + 0.15}] [expr {$ibias_y + 0.25}]
cut 1 $ibias_x $ibias_y
hwire m2 0.15 $ibias_x $ibias_y

# pref from xmb1's drain to the left spine
set pref_x [expr {$bias_right_x + 4.19}]
stack 1 3 $pref_x $bias_y v between
hwire m3 [left $spine_offset(pref)] $pref_x $bias_y

# ------------------------------------------------------------------------------
# vss line
# ------------------------------------------------------------------------------

hwire m2 $tap_drop_x [expr {$width - 0.5}] $vss_line_y
rect m1 [expr {$width - 1.0}] [expr {$logic_y - 0.22}] $width [expr {$vss_line_y + 0.25}]
cut 1 [expr {$width - 0.5}] $vss_line_y

# ------------------------------------------------------------------------------
# Dump resistors
# ------------------------------------------------------------------------------

# Each is two segments joined at the outer heads, so that both ends sit at
# the inner heads beside the dump switches: the upper one on the dump node,
# the lower one on vss.
proc dump {cell x0 l upper_y outer_sign} {
    set head [expr {$l / 2.0 + 0.28}]
    set inner_x [expr {$x0 - $outer_sign * $head}]
    set outer_x [expr {$x0 + $outer_sign * $head}]
    foreach y [list $::dump_lower_y $upper_y] {
        place $cell $x0 $y 90
        foreach x [list $inner_x $outer_x] {
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    vwire m1 $outer_x $::dump_lower_y $upper_y
    cut 1 $inner_x $::dump_lower_y
    vwire m2 $inner_x $::dump_lower_y $::vss_line_y
    stack 1 3 $inner_x $upper_y v between
    return $inner_x
}

set drz_head [dump dac_dump_rz $dump_rz_x 22.0 $dump_rz_upper -1]
set dhz_head [dump dac_dump_hz $dump_hz_x 26.5 $dump_hz_upper 1]

# ------------------------------------------------------------------------------
# Driver row
# ------------------------------------------------------------------------------

# Kit NAND2 cells and own inverters share one row, whose right half is the
# mirror image of the left. Each entry: cell, role, mirrored
set row_cells {
    nand nrzp 0   inv irzp 0   nand nhzp 0   inv ihzp 0   inv irzd 0
    inv ihzd 1   inv ihzn 1   nand nhzn 1   inv irzn 1   nand nrzn 1
}

# NAND2 pins in the cell's own metal1: B at x 0.475, A at 1.435 (both at
# y 1.685) and Y at 0.96
set nand_width       1.92
set nand_b_x         0.475
set nand_a_x         1.435
set nand_y_x         0.96

set x $logic_x0
foreach {kind role mirrored} $row_cells {
    if {$kind eq "nand"} {
        set cell sg13g2_nand2_1
        set cell_width $nand_width
    } else {
        set cell dac_inv
        set cell_width $inv_width
    }
    if {$mirrored} {
        place $cell [expr {$x + $cell_width}] $logic_y h
    } else {
        place $cell $x $logic_y
    }
    set cell_x($role) $x
    set cell_mirrored($role) $mirrored
    set x [expr {$x + $cell_width}]
}
set logic_x1 $x

# x of a point given from a cell's own left edge
proc in_cell {role offset width} {
    if {$::cell_mirrored($role)} {
        return [expr {$::cell_x($role) + $width - $offset}]
    }
    return [expr {$::cell_x($role) + $offset}]
}

# rails and well across the row
rect m1 $logic_x0 [expr {$logic_y - 0.22}] $width [expr {$logic_y + 0.22}]
rect m1 0 [expr {$logic_y + 3.56}] $logic_x1 [expr {$logic_y + 4.0}]
rect nwell [expr {$logic_x0 - 0.24}] [expr {$logic_y + 1.75}] \
    [expr {$logic_x1 + 0.24}] [expr {$logic_y + 4.17}]

set pin_y            [expr {$logic_y + 1.685}]
set link_y           [expr {$logic_y + $inv_pin_y}]
set en_hrz_y         [expr {$logic_y + 0.9}]

# NAND outputs to their inverters
foreach {nand inv} {nrzp irzp nhzp ihzp nhzn ihzn nrzn irzn} {
    set from [in_cell $nand $nand_y_x $nand_width]
    set to [in_cell $inv $inv_in_x $inv_width]
    cut 1 $from $link_y
    hwire m2 $from $to $link_y
}

# enables: en_rz on metal3 at the A pins, en_hrz on metal3 below them
set en_rz_points {}
foreach nand {nrzp nrzn} {
    set x [in_cell $nand $nand_a_x $nand_width]
    cut 1 $x $pin_y
    pad m2 $x $pin_y
    cut 2 $x $pin_y
    lappend en_rz_points $x
}
foreach nand {nhzp nhzn} {
    set x [in_cell $nand $nand_a_x $nand_width]
    cut 1 $x $pin_y
    vwire m2 $x $pin_y $en_hrz_y
    cut 2 $x $en_hrz_y
}
hwire m3 {*}$en_rz_points $pin_y
hwire m3 [in_cell nhzp $nand_a_x $nand_width] [in_cell nhzn $nand_a_x $nand_width] $en_hrz_y

# dump drivers take the enables straight, and their drops run on to the
# bottom edge as the enable pins
set en_rz_x [in_cell irzd $inv_in_x $inv_width]
vwire m2 $en_rz_x 0.15 $link_y
cut 2 $en_rz_x $pin_y
set en_hrz_x [in_cell ihzd $inv_in_x $inv_width]
vwire m2 $en_hrz_x 0.15 $link_y
cut 2 $en_hrz_x $en_hrz_y

# data inputs from the B pins down to the bottom edge
foreach {nand net} {nrzp d_rzb nhzp d_hrz nhzn d_hrzb nrzn d_rz} {
    set x [in_cell $nand $nand_b_x $nand_width]
    cut 1 $x $pin_y
    vwire m2 $x 0.15 $pin_y
    set data_x($net) $x
}

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------

# One switch straight above each driver inverter's output, so the i1p
# switches lie left of the centre, the i1n ones mirror them and the dump
# switches are in the middle. Each entry: driver, cell, drain side, source
# track, drain net
set switches {
    irzp dac_switch_rz -1 arz i1p
    ihzp dac_switch_hz -1 ahz i1p
    irzd dac_switch_rz -1 arz drz
    ihzd dac_switch_hz  1 ahz dhz
    ihzn dac_switch_hz  1 ahz i1n
    irzn dac_switch_rz  1 arz i1n
}
array set track_y [list arz $arz_track_y ahz $ahz_track_y]
array set track_ends [list arz [list $arz_drop_x] ahz [list $ahz_drop_x]]
set drains [dict create]

foreach {driver cell side track net} $switches {
    set x [in_cell $driver $inv_out_x $inv_width]
    vwire m2 $x [expr {$logic_y + $inv_out_y}] $switch_gate_y

    if {$cell eq "dac_switch_rz"} {
        place $cell $x [expr {$switch_bottom + 0.905}]
        set strip_top [expr {$switch_bottom + 1.93}]
    } else {
        place $cell $x [expr {$switch_bottom + 0.405}]
        set strip_top [expr {$switch_bottom + 0.93}]
    }

    # gate pad, fed from below
    rect m1 [expr {$x - 0.15}] [expr {$switch_gate_y - 0.15}] [expr {$x + 0.15}] [expr {$switch_bottom - 0.14}]
    cut 1 $x $switch_gate_y

    # source onto its track
    set source_x [expr {$x - $side * 0.255}]
    cut 1 $source_x $track_y($track)
    lappend track_ends($track) $source_x

    # drain strip up to its exit
    set drain_x [expr {$x + $side * 0.255}]
    rect m1 [expr {$drain_x - 0.13}] $strip_top [expr {$drain_x + 0.13}] [expr {$drain_exit_y + 0.2}]
    stack 1 3 $drain_x $drain_exit_y v between
    dict lappend drains $net $drain_x
}

foreach track {arz ahz} {
    set xs [lsort -real $track_ends($track)]
    hwire m2 [lindex $xs 0] [lindex $xs end] $track_y($track)
}

# sources from the cascodes
vwire m3 $arz_drop_x $drain_track $arz_track_y
cut 2 $arz_drop_x $drain_track
cut 2 $arz_drop_x $arz_track_y
vwire m3 $ahz_drop_x $drain_track $ahz_track_y
cut 2 $ahz_drop_x $drain_track
cut 2 $ahz_drop_x $ahz_track_y

# dump nodes up to the resistors
set drz_x [lindex [dict get $drains drz] 0]
vwire m3 $drz_x $drain_exit_y $dump_rz_upper
hwire m3 $drz_head $drz_x $dump_rz_upper
set dhz_x [lindex [dict get $drains dhz] 0]
vwire m3 $dhz_x $drain_exit_y $dump_hz_upper
hwire m3 $dhz_head $dhz_x $dump_hz_upper

# ------------------------------------------------------------------------------
# Summing-node risers
# ------------------------------------------------------------------------------

# i1p and i1n leave on metal4 outside the spines, up to the top edge.
set i1p_x [left $riser_offset]
set i1n_x [right $riser_offset]
foreach net {i1p i1n} riser [list $i1p_x $i1n_x] {
    set xs [dict get $drains $net]
    foreach x $xs {
        cut 3 $x $drain_exit_y
        pad m3 $x $drain_exit_y
    }
    set xs [lsort -real [concat $xs $riser]]
    hwire m4 [lindex $xs 0] [lindex $xs end] $drain_exit_y 0.4
}
vwire m4 $i1p_x $drain_exit_y [expr {$height - 0.2}] 0.4
vwire m4 $i1n_x $drain_exit_y [expr {$height - 0.2}] 0.4

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net {d_rz d_rzb d_hrz d_hrzb} {
    set x $data_x($net)
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
pin en_rz  m2 [expr {$en_rz_x - 0.15}] 0 [expr {$en_rz_x + 0.15}] 0.3
pin en_hrz m2 [expr {$en_hrz_x - 0.15}] 0 [expr {$en_hrz_x + 0.15}] 0.3
pin i1p    m4 [expr {$i1p_x - 0.2}] [expr {$height - 0.4}] [expr {$i1p_x + 0.2}] $height
pin i1n    m4 [expr {$i1n_x - 0.2}] [expr {$height - 0.4}] [expr {$i1n_x + 0.2}] $height
pin ibias  m2 0 [expr {$ibias_y - 0.15}] 0.3 [expr {$ibias_y + 0.15}]
pin vdd    m1 0 [expr {$ring_bottom - 1.0}] 1.0 $ring_bottom
pin vss    m1 [expr {$width - 1.0}] [expr {$vss_line_y - 1.0}] $width $vss_line_y

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save dac
save_kit_views dac sg13g2_nand2_1
gds write dac.gds
quit -noprompt

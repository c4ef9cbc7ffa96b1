# ==============================================================================
# cap_array.tcl  Layout of the binary-weighted feedback capacitor array
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views cap_array

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Unit grid: 18 by 10 sites, the core of 16 by 8 inside a ring of dummies.
# An unselected group floats, so any coupling between the plates of two bits
# moves the steps of both. The column gaps are 1.2 um wide to hold grounded
# shields between the columns.
set pitch_x    5.7
set pitch_y    5.6
set site_x0    26.05
set site_y0    23.1
set ring_cols  18
set ring_rows  10

# cell outline
set width      150.6
set height     76.6

# switch row, buffer row and the buses between them
set switch_y   9.0
set buffer_y   1.0
set vss_rail   {0.78 1.22}
set vdd_rail   {4.56 5.0}
set vss_line   {7.0 7.3}
set common_bus {6.0 6.5}

# plate buses below the array, each between grounded shields
set bus_y      {11.9 13.1 14.3 15.5 16.7 17.9 19.1}
set shield_y   {11.3 12.5 13.7 14.9 16.1 17.3 18.5 19.7}

# C0 columns, two 19.6 um caps each, left and right of the unit array
set fix_x      {11.4 11.4 137.6 137.6}
set fix_y      {37.1 59.1 37.1 59.1}
set fix_tab_x  {7.4 15.4 133.6 141.6}

# lead resistor
set lead_x     147.2

# Bit of each core site, columns 0 to 15 from the left. Bits 6 and 5 take
# whole columns in pairs mirrored about the centre, bit 4 the two columns
# beside the middle, and bits 3 to 0 share the middle two columns.
set column_bits {6 5 6 6 5 6 4 L L 4 6 5 6 6 5 6}

# middle columns, rows 0 to 7 from the bottom (S is the spare site)
set middle_bits(7) {3 3 2 1 0 2 3 3}
set middle_bits(8) {3 3 2 S 1 2 3 3}

# track offset of each bit in the middle columns, shields between them
array set track_offset {3 -1.8 2 -0.6 1 0.6 0 1.8}

# ------------------------------------------------------------------------------
# Sites and pin vias
# ------------------------------------------------------------------------------

proc site_x {i} {
    return [expr {$::site_x0 + $i * $::pitch_x}]
}

proc site_y {j} {
    return [expr {$::site_y0 + $j * $::pitch_y}]
}

# gap between columns i and i+1, where the plate drops run
proc gap_x {i} {
    return [expr {[site_x $i] + $::pitch_x / 2.0}]
}

# via1 onto a kit cell's pin, which already encloses it in Metal1
proc pin_via {x y} {
    pad m2 $x $y v
    cut 1 $x $y
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# The unit is drawn 3.30 by 3.31 um: the generator centres a device on the
# origin, so 3.305 um would fall off the 5 nm grid. The rectangle keeps the
# area and perimeter of the 3.305 um square within 1e-6.
set tab_via_y -2.57

proc bottom_tab {plate_bottom} {
    rect m5 -0.15 -2.72 0.15 $plate_bottom
    rect m4 -0.25 -2.72 0.25 -2.42
    cut 4 0 $::tab_via_y
}

proc unit_cell {name w l} {
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
    bottom_tab [expr {-$l / 2.0 - 0.6}]
    save $name
}

# The spare core site holds the unit's bottom plate alone, on vss, so that
# its neighbours see the same Metal5 around them.
proc spare_cell {name} {
    load $name
    rect m5 -2.25 -2.255 2.25 2.255
    bottom_tab -2.255
    save $name
}

proc fix_cell {name} {
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 19.6 l 19.6 doports 0}]
    save $name
}

proc switch_cell {name w nf {extra {}}} {
    load $name
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
        [list w $w l 0.45 nf $nf topc 0 botc 1 conn_gates 1 \
             viasrc 0 viadrn 0 viagate 0 doports 0] $extra]
    save $name
}

# EXTBlock hint, the resistor's poly grown by 0.18 um
proc lead_cell {name} {
    load $name
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 4 l 0.755 bar 0 vias 0 doports 0}]
    extblock_hint -2.18 -0.99 2.18 0.99
    save $name
}

unit_cell   cap_array_unit 3.30 3.31
spare_cell  cap_array_spare
fix_cell    cap_array_fix
switch_cell cap_array_sw6  1.2   8
switch_cell cap_array_sw5  1.2   4
switch_cell cap_array_sw4  1.2   2
switch_cell cap_array_sw3  1.2   1
switch_cell cap_array_sw2  0.6   1
switch_cell cap_array_sw1  0.3   1
# The generator's gate contact sits 0.145 um from the contacts of a 0.15 um
# finger, under the Metal1 space, so it is moved 0.08 um further out.
switch_cell cap_array_sw0  0.15  1 {gate_to_polycont 0.3}
switch_cell cap_array_swf  1.285 4
lead_cell   cap_array_lead

# Contact strips and gate bar of each switch cell, read from the generator's
# output: fingers, x of the first strip, strip y range, gate bar y range
array set switch_shape {
    cap_array_sw6 {8 -3.32  -0.435 0.625 -0.805 -0.645}
    cap_array_sw5 {4 -1.66  -0.435 0.625 -0.805 -0.645}
    cap_array_sw4 {2 -0.83  -0.435 0.625 -0.805 -0.645}
    cap_array_sw3 {1 -0.415 -0.435 0.625 -0.805 -0.645}
    cap_array_sw2 {1 -0.415 -0.135 0.325 -0.505 -0.345}
    cap_array_sw1 {1 -0.415  0.015 0.175 -0.355 -0.195}
    cap_array_sw0 {1 -0.445  0.055 0.215 -0.32  -0.16 }
    cap_array_swf {4 -1.66  -0.48  0.67  -0.85  -0.69 }
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

read_stdcells

load cap_array
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Unit array and dummy ring
# ------------------------------------------------------------------------------

for {set i 0} {$i < $ring_cols} {incr i} {
    for {set j 0} {$j < $ring_rows} {incr j} {
        set ring [expr {$i == 0 || $j == 0 || $i == $ring_cols - 1 || $j == $ring_rows - 1}]
        if {$ring} {
            place cap_array_unit [site_x $i] [site_y $j]
            continue
        }
        set bit [lindex $column_bits [expr {$i - 1}]]
        if {$bit eq "L"} {
            set bit [lindex $middle_bits([expr {$i - 1}]) [expr {$j - 1}]]
        }
        set site_bit($i,$j) $bit
        if {$bit eq "S"} {
            place cap_array_spare [site_x $i] [site_y $j]
        } elseif {$bit ne "0"} {
            place cap_array_unit [site_x $i] [site_y $j]
        }
    }
}

# bit 0, its one unit beside the centre
place cap_array_unit [site_x 8] [site_y 5]

# ring dummies bridged on both plates, all on vss
for {set i 0} {$i < $ring_cols - 1} {incr i} {
    foreach j [list 0 [expr {$ring_rows - 1}]] {
        set x1 [expr {[site_x $i] + 2.25}]
        set x2 [expr {[site_x [expr {$i + 1}]] - 2.25}]
        set y [site_y $j]
        rect m5 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        rect m6 [expr {$x1 - 0.8}] [expr {$y - 0.85}] [expr {$x2 + 0.8}] [expr {$y + 0.85}]
    }
}
for {set j 0} {$j < $ring_rows - 1} {incr j} {
    foreach i [list 0 [expr {$ring_cols - 1}]] {
        set y1 [expr {[site_y $j] + 2.255}]
        set y2 [expr {[site_y [expr {$j + 1}]] - 2.255}]
        set x [site_x $i]
        rect m5 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
        rect m6 [expr {$x - 0.85}] [expr {$y1 - 0.8}] [expr {$x + 0.85}] [expr {$y2 + 0.8}]
    }
}

# Grounded shields in every column gap, in Metal5 between the plates and in
# Metal3 between the tracks, so that no column's plates or track face the
# next column's
for {set i 0} {$i < $ring_cols - 1} {incr i} {
    set x [expr {[site_x $i] + $pitch_x / 2.0}]
    rect m5 [expr {$x - 0.15}] [site_y 0] [expr {$x + 0.15}] [site_y [expr {$ring_rows - 1}]]
    rect m3 [expr {$x - 0.15}] 20.0 [expr {$x + 0.15}] [site_y [expr {$ring_rows - 1}]]
    for {set j 0} {$j < $ring_rows} {incr j} {
        stack 3 5 $x [site_y $j]
    }
}

# the spare site's plate joins the shield on its right
set x [site_x 9]
set y [site_y 4]
rect m5 [expr {$x + 2.25}] [expr {$y - 1.0}] [expr {$x + $pitch_x / 2.0}] [expr {$y + 1.0}]

# ring tie: TopMetal1 down to Metal5 left of the corner dummy, clear of
# every MIM contact
set x [site_x 0]
set y [site_y 0]
rect m5 20.5 [expr {$y - 2.0}] [expr {$x - 2.25}] [expr {$y + 2.0}]
rect m6 20.5 [expr {$y - 1.455}] [expr {$x - 1.45}] [expr {$y + 1.455}]
rect via5 21.0 [expr {$y - 0.31}] 21.62 [expr {$y + 0.31}]

# ring to the vss line, from the corner dummy's tab
set tab_y [expr {$y + $tab_via_y}]
vwire m4 $x $tab_y [lindex $vss_line 0]
stack 1 4 $x [expr {[lindex $vss_line 0] + 0.15}]

# ------------------------------------------------------------------------------
# Top plate bus
# ------------------------------------------------------------------------------

# The top plates are taken up to TopMetal2 strips along the core rows,
# which see far less of the bottom plates' edges than TopMetal1 would.
for {set j 1} {$j < $ring_rows - 1} {incr j} {
    set y [site_y $j]
    rect m7 21.4 [expr {$y - 1.0}] 127.6 [expr {$y + 1.0}]
    for {set i 1} {$i < $ring_cols - 1} {incr i} {
        if {$site_bit($i,$j) eq "S"} continue
        set x [site_x $i]
        rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    }
}

# TopMetal2 over the C0 columns, joining the strips
set strip_bottom [expr {[site_y 1] - 1.0}]
rect m7 1.4 $strip_bottom 21.4 $height
rect m7 127.6 $strip_bottom 147.6 $height

# ------------------------------------------------------------------------------
# C0 capacitors
# ------------------------------------------------------------------------------

foreach x $fix_x y $fix_y tab $fix_tab_x {
    place cap_array_fix $x $y
    for {set dx -6} {$dx <= 6} {incr dx 6} {
        for {set dy -6} {$dy <= 6} {incr dy 6} {
            rect via6 [expr {$x + $dx - 0.95}] [expr {$y + $dy - 0.95}] \
                [expr {$x + $dx + 0.95}] [expr {$y + $dy + 0.95}]
        }
    }
    set plate_bottom [expr {$y - 10.4}]
    set via_y [expr {$y - 10.72}]
    rect m5 [expr {$tab - 0.15}] [expr {$via_y - 0.15}] [expr {$tab + 0.15}] $plate_bottom
    via 4 $tab $via_y
}

# ------------------------------------------------------------------------------
# Bottom plate tracks
# ------------------------------------------------------------------------------

proc bit_bus_y {bit} {
    return [lindex $::bus_y $bit]
}

# one Metal3 track for each bit under each column, down to its bus
for {set i 1} {$i < $ring_cols - 1} {incr i} {
    set x [site_x $i]
    set highest_y [dict create]
    set track_xs [dict create]
    for {set j 1} {$j < $ring_rows - 1} {incr j} {
        set bit $site_bit($i,$j)
        if {$bit eq "S"} continue
        set offset 0.0
        if {[info exists track_offset($bit)] && [lindex $column_bits [expr {$i - 1}]] eq "L"} {
            set offset $track_offset($bit)
        }
        set track_x [expr {$x + $offset}]
        set tab_y [expr {[site_y $j] + $tab_via_y}]
        if {$offset != 0.0} {
            hwire m4 $x $track_x $tab_y
        }
        via 3 $track_x $tab_y v h
        dict set highest_y $bit $tab_y
        dict set track_xs $bit $track_x
    }
    dict for {bit top} $highest_y {
        set track_x [dict get $track_xs $bit]
        set bottom [bit_bus_y $bit]
        vwire m3 $track_x $top $bottom
        via 2 $track_x $bottom h v
        lappend bus_x($bit) $track_x
    }

    # grounded Metal3 between the tracks of a middle column
    if {[lindex $column_bits [expr {$i - 1}]] eq "L"} {
        set top [expr {[site_y [expr {$ring_rows - 2}]] + 2.255}]
        foreach offset {-1.2 0.0 1.2} {
            set shield_x [expr {$x + $offset}]
            vwire m3 $shield_x $top [lindex $shield_y 0]
            via 2 $shield_x [lindex $shield_y 0] h v
            via 2 $shield_x [lindex $shield_y end] h v
        }
    }
}

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------

# Drains go up to a Metal1 bar, sources down to the common bus on Metal2,
# and the gate leaves at the bottom.
proc draw_switch {cell x} {
    set y $::switch_y
    lassign $::switch_shape($cell) nf first strip_bottom strip_top gate_bottom gate_top
    place $cell $x $y

    set bar_y [expr {$y + $strip_top + 0.45}]
    set mid_y [expr {$y + ($strip_bottom + $strip_top) / 2.0}]

    # drains
    if {$nf == 1} {
        set drain_x [expr {$x + $first}]
        rect m1 [expr {$drain_x - 0.13}] [expr {$y + $strip_top - 0.1}] \
            [expr {$drain_x + 0.13}] [expr {$bar_y + 0.15}]
    } else {
        set drain_x $x
        for {set k 0} {$k <= $nf} {incr k 2} {
            set strip_x [expr {$x + $first + 0.83 * $k}]
            rect m1 [expr {$strip_x - 0.13}] [expr {$y + $strip_top - 0.1}] \
                [expr {$strip_x + 0.13}] [expr {$bar_y + 0.15}]
        }
        rect m1 [expr {$x + $first - 0.13}] [expr {$bar_y - 0.15}] \
            [expr {$x - $first + 0.13}] [expr {$bar_y + 0.15}]
    }

    # sources
    if {$nf == 1} {
        set leg_x [expr {$x + 0.9}]
        rect m1 [expr {$x - $first - 0.13}] [expr {$y + $gate_top + 0.2}] \
            [expr {$leg_x + 0.15}] [expr {$y + $gate_top + 0.7}]
        set leg_top [expr {$y + $gate_top + 0.45}]
        via 1 $leg_x $leg_top
    } else {
        set leg_x [expr {$x - $first + 0.58}]
        for {set k 1} {$k < $nf} {incr k 2} {
            via 1 [expr {$x + $first + 0.83 * $k}] $mid_y
        }
        hwire m2 [expr {$x + $first + 0.83}] $leg_x $mid_y
        set leg_top $mid_y
    }
    vwire m2 $leg_x $leg_top [expr {([lindex $::common_bus 0] + [lindex $::common_bus 1]) / 2.0}]
    via 2 $leg_x [expr {([lindex $::common_bus 0] + [lindex $::common_bus 1]) / 2.0}]

    # gate pad
    rect m1 [expr {$x - 0.15}] [expr {$y + $gate_bottom - 0.25}] \
        [expr {$x + 0.15}] [expr {$y + $gate_top}]
    set gate_y [expr {$y + $gate_bottom - 0.05}]
    rect via1 [expr {$x - 0.1}] [expr {$gate_y - 0.1}] [expr {$x + 0.1}] [expr {$gate_y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$gate_y - 0.15}] [expr {$x + 0.15}] [expr {$gate_y + 0.15}]

    return [list $drain_x $bar_y $gate_y $leg_x]
}

# binary switches under column gaps, fed from the plate buses
set switch_gap {5 7 8 9 10 11 12}
set common_y [expr {([lindex $common_bus 0] + [lindex $common_bus 1]) / 2.0}]
set leg_xs {}
for {set bit 6} {$bit >= 0} {incr bit -1} {
    set cell cap_array_sw$bit
    set drop_x [gap_x [lindex $switch_gap [expr {6 - $bit}]]]
    set first [lindex $switch_shape($cell) 1]
    if {[lindex $switch_shape($cell) 0] == 1} {
        set x [expr {$drop_x - $first}]
    } else {
        set x $drop_x
    }
    lassign [draw_switch $cell $x] drain_x bar_y gate_y leg_x
    lappend leg_xs $leg_x
    set switch_x($bit) $x
    set gate_ys($bit) $gate_y

    stack 1 3 $drain_x $bar_y
    set bus [bit_bus_y $bit]
    vwire m3 $drain_x $bar_y $bus
    via 2 $drain_x $bus h v
    lappend bus_x($bit) $drain_x
}

# plate buses
foreach bit {0 1 2 3 4 5 6} {
    set xs [lsort -real $bus_x($bit)]
    hwire m2 [lindex $xs 0] [lindex $xs end] [bit_bus_y $bit]
}

# bus shields, joined at both ends and taken down to the vss line
set shield_left  [expr {[site_x 1] - 1.2}]
set shield_right [expr {[site_x [expr {$ring_cols - 2}]] + 1.2}]
foreach y $shield_y {
    hwire m2 $shield_left $shield_right $y
}
set line_y [expr {([lindex $vss_line 0] + [lindex $vss_line 1]) / 2.0}]
foreach x [list $shield_left $shield_right] {
    vwire m2 $x $line_y [lindex $shield_y end]
    via 1 $x $line_y
}

# C0 switches, gates on vdd
foreach tab $fix_tab_x y $fix_y {
    lassign [draw_switch cap_array_swf $tab] drain_x bar_y gate_y leg_x
    lappend leg_xs $leg_x
    stack 1 4 $drain_x $bar_y
    vwire m4 $drain_x $bar_y [expr {$y - 10.72}]
    set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    vwire m2 $tab $gate_y $vdd_y
    via 1 $tab $vdd_y
}

# ------------------------------------------------------------------------------
# Summing-node bus and lead resistor
# ------------------------------------------------------------------------------

place cap_array_lead $lead_x $switch_y

# common bus to the lower terminal, vg to the right edge
set lower_y [expr {$switch_y - 0.62}]
set upper_y [expr {$switch_y + 0.62}]
via 1 $lead_x $lower_y h v
vwire m2 $lead_x $lower_y $common_y
via 2 $lead_x $common_y
lappend leg_xs $lead_x
set xs [lsort -real $leg_xs]
rect m3 [expr {[lindex $xs 0] - 0.15}] [lindex $common_bus 0] \
    [expr {[lindex $xs end] + 0.15}] [lindex $common_bus 1]

via 1 [expr {$lead_x + 1.0}] $upper_y h v
rect m2 [expr {$lead_x + 1.0}] [expr {$upper_y - 0.15}] $width [expr {$upper_y + 0.15}]

# guard ring of the resistor to the vss line
rect m1 [expr {$lead_x - 2.64}] [lindex $vss_line 0] [expr {$lead_x - 2.48}] [expr {$switch_y - 1.29}]

# ------------------------------------------------------------------------------
# Supplies and substrate taps
# ------------------------------------------------------------------------------

rect m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
rect m1 0 [lindex $vss_line 0] $width [lindex $vss_line 1]

# vss line to the rail
foreach x {2.0 104.0} {
    set rail_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    set line_y [expr {([lindex $vss_line 0] + [lindex $vss_line 1]) / 2.0}]
    via 1 $x $rail_y
    via 1 $x $line_y
    vwire m2 $x $rail_y $line_y
}

# substrate taps on the vss line
foreach x {4.0 11.4 19.0 28.0 40.0 50.0 64.0 77.0 88.0 100.0 112.0 124.0 130.0 137.6} {
    ptap $x 7.07 [expr {$x + 1.0}] 7.23
}

# ------------------------------------------------------------------------------
# Gate buffers
# ------------------------------------------------------------------------------

# one buf_1 under each binary switch, code pin straight below
for {set bit 6} {$bit >= 0} {incr bit -1} {
    set x [expr {$switch_x($bit) - 1.45}]
    place sg13g2_buf_1 $x $buffer_y
    set out_x [expr {$x + 1.45}]
    set out_y [expr {$buffer_y + 2.5}]
    pin_via $out_x $out_y
    vwire m2 $out_x $out_y $gate_ys($bit)
    set in_x [expr {$x + 0.48}]
    set in_y [expr {$buffer_y + 2.095}]
    pin_via $in_x $in_y
    rect m2 [expr {$in_x - 0.15}] 0 [expr {$in_x + 0.15}] [expr {$in_y + 0.15}]
    set code_x($bit) $in_x
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vg  m2 [expr {$width - 0.3}] [expr {$upper_y - 0.15}] $width [expr {$upper_y + 0.15}]
pin out m7 1.4 [expr {$height - 0.5}] 21.4 $height
for {set bit 6} {$bit >= 0} {incr bit -1} {
    set x $code_x($bit)
    pin code$bit m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
pin vdd m1 0 [lindex $vdd_rail 0] 0.5 [lindex $vdd_rail 1]
pin vss m1 0 [lindex $vss_rail 0] 0.5 [lindex $vss_rail 1]

property FIXED_BBOX "0 0 $width $height"

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save cap_array
save_kit_views cap_array sg13g2_buf_1
gds write cap_array.gds
quit -noprompt

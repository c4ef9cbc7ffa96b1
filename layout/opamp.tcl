# ==============================================================================
# opamp.tcl  Layout of the two-stage Miller opamp with CMFB
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views opamp

drc off
snap internal
load opamp
cellname delete (UNNAMED)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# label without a port, 0.2 um square
proc net_label {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

# ------------------------------------------------------------------------------
# Spines and supplies
# ------------------------------------------------------------------------------

# Every signal net runs on one vertical metal4 spine beside the rows, p side
# on the left and n side on the right. vdd and vss are metal1 rails at both
# edges, which the tap rows meet on metal1.
set spine_pitch 0.6
set spine_first 30.2
set supply_x    38.0
set supply_half 0.75

set spine_order_left  {stage1p inp tail pbias vcasn cascp cmctl cmsrc casd ibias outp cmsense}
set spine_order_right {stage1n inn cmtail cmref cascn cmdump dumpsrc outn}

set spine_x [dict create]
set index 0
foreach net $spine_order_left {
    dict set spine_x $net [expr {-($spine_first + $index * $spine_pitch)}]
    incr index
}
set index 0
foreach net $spine_order_right {
    dict set spine_x $net [expr {$spine_first + $index * $spine_pitch}]
    incr index
}

# vdd reaches the resistor bank on a metal4 spine over the right supply rail.
dict set spine_x vddbank $supply_x

set spine_points [dict create]

proc supply {net} {
    return [expr {$net eq "vdd" || $net eq "vss"}]
}

proc default_exits {net} {
    global spine_x supply_x
    if {[supply $net]} {
        return [list [expr {-$supply_x}] $supply_x]
    }
    return [list [dict get $spine_x $net]]
}

# Connect a horizontal wire on $layer to the spine of $net at ($x, $y).
proc tie {layer net x y} {
    global spine_points
    set level [string index $layer 1]
    if {[supply $net]} {
        if {$level > 1} {
            stack 1 $level $x $y square between kit_via
        }
        return
    }
    stack $level 4 $x $y square between kit_via
    dict lappend spine_points $net [list $x $y]
}

proc draw_spines {} {
    global spine_points
    dict for {net points} $spine_points {
        set x [lindex $points 0 0]
        set ys {}
        foreach point $points {
            lappend ys [lindex $point 1]
        }
        set ys [lsort -real $ys]
        rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.3}] \
            [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

# One generated MOS with its fingers wired one by one. cnets names the net
# of each diffusion contact from left to right, gnets that of each gate.
# Contacts reach metal3 tracks over the diffusion (tracks gives each net's
# height above the device origin). Gates reach a metal2 bar (first level) or
# a metal3 bar (second level) above the device, as the dict gates says. Each
# wire runs on to the spines in exits (default: the net's own spine).
proc strip {inst type l w x0 y0 cnets gnets tracks gates {exits {}} {options {}}} {
    set nf [llength $gnets]
    if {[llength $cnets] != $nf + 1} {
        error "$inst: $nf gates need [expr {$nf + 1}] contact nets"
    }
    device $inst sg13_lv_$type $x0 $y0 [concat [list w $w l $l nf $nf botc 0 doports 0] $options]

    set pitch [expr {$l + 0.38}]
    set top [expr {$y0 + $w / 2.0 - 0.095}]
    if {$l >= 0.42} {
        set pad_width [expr {$l - 0.22}]
    } else {
        set pad_width 0.2
    }

    # source and drain contacts
    set contacts [dict create]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $cnets $k]
        set x [expr {$x0 + ($k - $nf / 2.0) * $pitch}]
        kit_via 2 $x [expr {$y0 + [dict get $tracks $net]}]
        dict lappend contacts $net $x
    }
    dict for {net xs} $contacts {
        set y [expr {$y0 + [dict get $tracks $net]}]
        if {[dict exists $exits $net]} {
            set out [dict get $exits $net]
        } else {
            set out [default_exits $net]
        }
        set all [lsort -real [concat $xs $out]]
        rect m3 [expr {[lindex $all 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $all end] + 0.15}] [expr {$y + 0.15}]
        foreach x $out {
            tie m3 $net $x $y
        }
    }

    # gates
    set bars [dict create]
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gnets $k]
        set x [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $pitch}]
        if {[dict get $gates $net] eq "m2"} {
            rect m2 [expr {$x - 0.1}] [expr {$top + 0.3}] [expr {$x + 0.1}] [expr {$top + 1.1}]
        } else {
            # The pad alone is below the metal2 minimum area, so it grows up.
            set height [expr {max(0.29, 0.15 / $pad_width)}]
            rect m2 [expr {$x - $pad_width / 2.0}] [expr {$top + 0.075}] \
                [expr {$x + $pad_width / 2.0}] [expr {$top + 0.075 + $height}]
            kit_via 2 $x [expr {$top + 0.22}]
            rect m3 [expr {$x - 0.1}] [expr {$top + 0.12}] [expr {$x + 0.1}] [expr {$top + 1.85}]
        }
        dict lappend bars $net $x
    }
    dict for {net xs} $bars {
        set layer [dict get $gates $net]
        if {$layer eq "m2"} {
            set y [expr {$top + 1.2}]
        } else {
            set y [expr {$top + 1.8}]
        }
        if {[dict exists $exits $net]} {
            set out [dict get $exits $net]
        } else {
            set out [default_exits $net]
        }
        set all [lsort -real [concat $xs $out]]
        rect $layer [expr {[lindex $all 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $all end] + 0.15}] [expr {$y + 0.15}]
        foreach x $out {
            tie $layer $net $x $y
        }
    }
}

# Tap row: p taps on the substrate (vss) or n taps in a well, with a metal1
# rail from $xa to $xb.
proc tap_row {kind x1 x2 y xa xb} {
    if {$kind eq "p"} {
        ptap $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    } else {
        rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
        rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    }
    rect m1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
}

proc repeat {n value} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out $value
    }
    return $out
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from the top: tail and bias, input pair, PMOS loads, drivers,
# cascodes, NMOS loads, CMFB cascodes, bias mirror, CMFB pair. Each row sits
# 2 um under the one above, and its tap row 0.6 um under its diffusion.
proc row_below {bottom w} {
    return [expr {$bottom - 2.0 - $w / 2.0 + 0.095}]
}
proc row_bottom {y0 w} {
    return [expr {$y0 - $w / 2.0 - 0.095}]
}

set supply_left  [expr {-$supply_x}]
set supply_right $supply_x

# ------------------------------------------------------------------------------
# Tail, bias diode and cascode bias source
# ------------------------------------------------------------------------------

set y_tail 0.0
set cnets {vdd}
for {set unit 0} {$unit < 16} {incr unit} {
    if {$unit == 7} {
        lappend cnets pbias vdd
    } else {
        lappend cnets tail vdd
    }
}
lappend cnets vcasn
strip xptail pmos 0.3 5.0 0.0 $y_tail $cnets [repeat 33 pbias] \
    {vdd -1.6 tail -0.6 pbias 0.4 vcasn 1.4} {pbias m2}

# The CMFB tail is 4.6 um a finger, so it sits 0.2 um higher, with its top
# edge and gate bar on those of the row.
strip xpcmtail pmos 0.3 4.6 14.57 [expr {$y_tail + 0.2}] \
    {vdd cmtail vdd cmtail vdd cmtail vdd cmtail vdd} [repeat 8 pbias] \
    {vdd -1.8 cmtail 0.2} {pbias m2}

set bottom [row_bottom $y_tail 5.0]
set tap_tail [expr {$bottom - 0.6}]
tap_row n -16.0 18.0 $tap_tail $supply_left $supply_right

# ------------------------------------------------------------------------------
# Input pair, common centroid, with dummies
# ------------------------------------------------------------------------------

set y_pair [row_below $bottom 5.0]
set cnets {}
for {set k 0} {$k <= 60} {incr k} {
    switch [expr {$k % 4}] {
        0 {lappend cnets stage1p}
        2 {lappend cnets stage1n}
        default {lappend cnets tail}
    }
}
set gnets {}
for {set k 0} {$k < 60} {incr k} {
    if {$k % 4 == 0 || $k % 4 == 3} {
        lappend gnets inp
    } else {
        lappend gnets inn
    }
}
strip xpin pmos 0.5 5.0 0.0 $y_pair $cnets $gnets \
    {stage1p -1.8 tail -0.6 stage1n 0.6} {inp m2 inn m3}

# Dummies have every terminal on vdd. The left one takes the second gate
# level and the right one the first, where the pair's own bars leave room.
strip xpdummyl pmos 0.5 5.0 -27.88 $y_pair {vdd vdd vdd} {vdd vdd} \
    {vdd 1.7} {vdd m3} [list vdd [list $supply_left]]
strip xpdummyr pmos 0.5 5.0 27.88 $y_pair {vdd vdd vdd} {vdd vdd} \
    {vdd 1.7} {vdd m2} [list vdd [list $supply_right]]

set bottom [row_bottom $y_pair 5.0]
set tap_pair [expr {$bottom - 0.6}]
tap_row n -28.8 28.8 $tap_pair $supply_left $supply_right

# ------------------------------------------------------------------------------
# PMOS loads, interdigitated
# ------------------------------------------------------------------------------

set y_pload [row_below $bottom 5.0]
set cnets {vdd}
for {set unit 0} {$unit < 36} {incr unit} {
    if {$unit % 2 == 0} {
        lappend cnets outp vdd
    } else {
        lappend cnets outn vdd
    }
}
strip xpload pmos 0.3 5.0 0.0 $y_pload $cnets [repeat 72 pbias] \
    {vdd -1.6 outp -0.2 outn 1.2} {pbias m2}

set bottom [row_bottom $y_pload 5.0]
set tap_pload [expr {$bottom - 0.6}]
tap_row n -24.8 24.8 $tap_pload $supply_left $supply_right

set well_top    [expr {$y_tail + 2.405 + 1.0}]
set well_bottom [expr {$tap_pload - 0.45}]
rect nwell -29.6 $well_bottom 29.6 $well_top

# ------------------------------------------------------------------------------
# Output drivers, interdigitated
# ------------------------------------------------------------------------------

set y_drv [row_below [expr {$well_bottom - 1.0}] 5.0]
set cnets {vss}
set gnets {}
for {set unit 0} {$unit < 12} {incr unit} {
    if {$unit % 2 == 0} {
        lappend cnets outp vss
        lappend gnets stage1p stage1p
    } else {
        lappend cnets outn vss
        lappend gnets stage1n stage1n
    }
}
strip xndrv nmos 0.4 5.0 0.0 $y_drv $cnets $gnets \
    {vss -1.6 outp -0.2 outn 1.2} {stage1p m2 stage1n m3}

set bottom [row_bottom $y_drv 5.0]
set tap_drv [expr {$bottom - 0.6}]
tap_row p -10.0 10.0 $tap_drv $supply_left $supply_right

# ------------------------------------------------------------------------------
# Cascodes, interdigitated units
# ------------------------------------------------------------------------------

# At 0.2 um the generator's gate pads of neighbouring fingers sit 0.15 um
# apart on metal1, so units of one gate net have their gates joined instead.
set joined {conn_gates 1}

set y_cas [row_below $bottom 4.0]
for {set unit 0} {$unit < 6} {incr unit} {
    set x [expr {($unit - 2.5) * 1.9}]
    if {$unit % 2 == 0} {
        strip xncasp$unit nmos 0.2 4.0 $x $y_cas {cascp stage1p cascp} {vcasn vcasn} \
            {cascp -1.6 stage1p -0.6 cascn 0.4 stage1n 1.4} {vcasn m2} {} $joined
    } else {
        strip xncasn$unit nmos 0.2 4.0 $x $y_cas {cascn stage1n cascn} {vcasn vcasn} \
            {cascp -1.6 stage1p -0.6 cascn 0.4 stage1n 1.4} {vcasn m2} {} $joined
    }
}

set bottom [row_bottom $y_cas 4.0]
set tap_cas [expr {$bottom - 0.6}]
tap_row p -6.0 6.0 $tap_cas $supply_left $supply_right

# ------------------------------------------------------------------------------
# NMOS loads with the CMFB mirror, interdigitated
# ------------------------------------------------------------------------------

set y_nload [row_below $bottom 3.0]
set cnets {vss}
set gnets {}
foreach unit {p n p n c d p n p n} {
    switch $unit {
        p {lappend cnets cascp vss; lappend gnets cmctl cmctl}
        n {lappend cnets cascn vss; lappend gnets cmctl cmctl}
        c {lappend cnets cmsrc vss; lappend gnets cmctl cmctl}
        d {lappend cnets dumpsrc vss; lappend gnets cmdump cmdump}
    }
}
strip xnload nmos 0.5 3.0 0.0 $y_nload $cnets $gnets \
    {vss -1.1 cascp -0.4 cascn 0.3 cmsrc 0.95 dumpsrc 0.95} {cmctl m2 cmdump m3}

set bottom [row_bottom $y_nload 3.0]
set tap_nload [expr {$bottom - 0.6}]
tap_row p -9.2 9.2 $tap_nload $supply_left $supply_right

# ------------------------------------------------------------------------------
# CMFB cascodes
# ------------------------------------------------------------------------------

set y_cmcas [row_below $bottom 3.0]
strip xncmcas nmos 0.2 3.0 -3.0 $y_cmcas {cmsrc cmctl cmsrc} {vcasn vcasn} \
    {cmsrc -0.9 cmctl 0.4} {vcasn m2} {} $joined
strip xncmdcas nmos 0.2 3.0 3.0 $y_cmcas {dumpsrc cmdump dumpsrc} {vcasn vcasn} \
    {dumpsrc -0.9 cmdump 0.4} {vcasn m2} {} $joined

set bottom [row_bottom $y_cmcas 3.0]
set tap_cmcas [expr {$bottom - 0.6}]
tap_row p -4.0 4.0 $tap_cmcas $supply_left $supply_right

# ------------------------------------------------------------------------------
# Bias mirror and cascode bias diode
# ------------------------------------------------------------------------------

set y_bias [row_below $bottom 2.0]
strip xnbias nmos 2.0 2.0 0.0 $y_bias \
    {pbias vss ibias vss pbias vss pbias vss ibias vss pbias vss} \
    [repeat 11 ibias] {vss -0.75 ibias -0.1 pbias 0.55} {ibias m2}

# The cascode bias diode is 1.6 um wide, so it sits 0.2 um lower with its
# bottom edge on the row. Its drain climbs to its own gate bar.
set x_casd 14.3
set y_casd [expr {$y_bias - 0.2}]
strip xncasd nmos 0.2 1.6 $x_casd $y_casd {casd vss} {casd} \
    {vss -0.55 casd 0.3} {casd m3} [list casd {}]
set top_casd [expr {$y_casd + 0.8 - 0.095}]
rect m3 [expr {$x_casd - 0.29 - 0.15}] [expr {$y_casd + 0.15}] \
    [expr {$x_casd + 0.1}] [expr {$top_casd + 1.95}]
rect m3 [dict get $spine_x casd] [expr {$top_casd + 1.65}] \
    [expr {$x_casd + 0.1}] [expr {$top_casd + 1.95}]
tie m3 casd [dict get $spine_x casd] [expr {$top_casd + 1.8}]

set bottom [row_bottom $y_bias 2.0]
set tap_bias [expr {$bottom - 0.6}]
tap_row p -14.0 15.0 $tap_bias $supply_left $supply_right

# ------------------------------------------------------------------------------
# CMFB pair, common centroid, in its own well on cmtail
# ------------------------------------------------------------------------------

set y_cmpair [row_below $bottom 5.0]
set cnets {cmtail}
set gnets {}
foreach unit {s r r s} {
    if {$unit eq "s"} {
        lappend cnets cmctl cmtail
        lappend gnets cmsense cmsense
    } else {
        lappend cnets cmdump cmtail
        lappend gnets cmref cmref
    }
}
strip xpcmpair pmos 0.3 5.0 0.0 $y_cmpair $cnets $gnets \
    {cmtail -1.6 cmctl -0.2 cmdump 1.2} {cmsense m2 cmref m3}

set bottom [row_bottom $y_cmpair 5.0]
set tap_cmpair [expr {$bottom - 0.6}]
tap_row n -5.6 5.6 $tap_cmpair -5.6 [dict get $spine_x cmtail]
tie m1 cmtail [dict get $spine_x cmtail] $tap_cmpair
rect nwell -6.2 [expr {$tap_cmpair - 0.45}] 6.2 [expr {$y_cmpair + 2.405 + 0.4}]

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# Magic leaves EXTBlock out of the GDS of rppd, so each resistor cell gets it
# as a mask hint over its bodies and heads.
proc resistor {inst x y w l nx {orient 0}} {
    set cell [device $inst rppd $x $y \
        [list w $w l $l nx $nx guard 0 bar 0 vias 0 doports 0] $orient]
    # Across the segments the hint reaches half the pitch, so that stacked
    # resistor cells share one EXTBlock.
    set half_x [expr {(($nx - 1) * 0.98 + $w) / 2.0 + 0.24}]
    set half_y [expr {$l / 2.0 + 0.61}]
    load $cell
    extblock_hint -$half_x -$half_y $half_x $half_y
    load opamp
}

proc cap {inst x y size} {
    device $inst cap_cmim $x $y [list w $size l $size doports 0]
}

# TopVia1 from a metal5 island up to TopMetal1
proc topvia {x y} {
    kit_via 5 $x $y 0.62
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Miller capacitors, zero resistors and sense networks, one column a side.
# The n side is the mirror image of the p side.
set y_out   -18.5
set y_zero  -11.5
set y_sense -48.0
set y_small -58.0
set sense_centre 49.51
set sense_inner  [expr {$sense_centre - 4.5 * 0.98}]
foreach side {-1 1} {
    if {$side < 0} {
        set suffix p
    } else {
        set suffix n
    }
    set x_cap   [expr {$side * 55.6}]
    set x_zero  [expr {$side * 41.1}]
    set x_sense [expr {$side * $sense_centre}]
    set x_small [expr {$side * 60.1}]

    # Miller cap: top plate on the zero resistor, bottom plate on the output
    cap xcc$suffix $x_cap $y_out 23.1
    set x_spine [dict get $spine_x out$suffix]
    kit_via 4 $x_spine $y_out
    dict lappend spine_points out$suffix [list $x_spine $y_out]
    rect m5 [expr {min($x_spine, $x_cap) - 0.2}] [expr {$y_out - 0.2}] \
        [expr {max($x_spine, $x_cap) + 0.2}] [expr {$y_out + 0.2}]

    # zero resistor from the first stage to the top plate
    resistor xrz$suffix $x_zero $y_zero 2.0 5.25 1
    set y_low  [expr {$y_zero - 2.905}]
    set y_high [expr {$y_zero + 2.905}]
    foreach y [list $y_low $y_high] {
        rect m1 [expr {$x_zero - 0.98}] [expr {$y - 0.15}] [expr {$x_zero + 0.98}] [expr {$y + 0.15}]
    }
    set x_spine [dict get $spine_x stage1$suffix]
    kit_via 4 $x_spine $y_low
    dict lappend spine_points stage1$suffix [list $x_spine $y_low]
    rect m5 [expr {min($x_spine, $x_zero) - 0.2}] [expr {$y_low - 0.2}] \
        [expr {max($x_spine, $x_zero) + 0.2}] [expr {$y_low + 0.2}]
    stack 1 5 $x_zero $y_low square between kit_via
    set x_stack [expr {$x_zero + $side * 0.6}]
    set x_top   [expr {$x_zero - $side * 0.75}]
    stack 1 5 $x_stack $y_high square between kit_via
    rect m5 [expr {min($x_stack, $x_top) - 0.6}] [expr {$y_high - 0.78}] \
        [expr {max($x_stack, $x_top) + 0.6}] [expr {$y_high + 0.78}]
    topvia $x_top $y_high
    set x_plate [expr {$x_cap - $side * 11.0}]
    rect m6 [expr {min($x_top, $x_plate) - 0.82}] [expr {$y_high - 0.82}] \
        [expr {max($x_top, $x_plate) + 0.82}] [expr {$y_high + 0.82}]

    # sense resistor: ten segments, the output at the outer end and cmsense
    # at the inner end, both on top
    resistor xrsense$suffix $x_sense $y_sense 0.5 29.5 10
    set y_head_top    [expr {$y_sense + 14.75 + 0.28}]
    set y_head_bottom [expr {$y_sense - 14.75 - 0.28}]
    set xs {}
    for {set i 0} {$i < 10} {incr i} {
        lappend xs [expr {$x_sense + $side * (4.5 - $i) * 0.98}]
    }
    for {set i 0} {$i < 9} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set y $y_head_bottom
        } else {
            set y $y_head_top
        }
        rect m1 [expr {min($xa, $xb) - 0.25}] [expr {$y - 0.15}] \
            [expr {max($xa, $xb) + 0.25}] [expr {$y + 0.15}]
    }
    set x_outer [lindex $xs 0]
    set x_inner [lindex $xs 9]
    pad m1 $x_outer $y_head_top h
    pad m1 $x_inner $y_head_top h
    stack 1 5 $x_outer $y_head_top square between kit_via
    rect m5 [expr {$x_outer - 0.3}] [expr {$y_head_top - 0.2}] \
        [expr {$x_outer + 0.3}] [expr {$y_out - 11.65}]
    stack 1 5 $x_inner $y_head_top square between kit_via

    # sense cap: top plate on the output through a tab under the Miller cap
    cap xcsense$suffix $x_small $y_small 7.0
    set y_tab -32.9
    rect m5 [expr {$x_small - 0.8}] [expr {$y_tab - 0.7}] \
        [expr {$x_small + 0.8}] [expr {$y_out - 11.65}]
    topvia $x_small $y_tab
    rect m6 [expr {$x_small - 0.82}] [expr {$y_small + 2.0}] [expr {$x_small + 0.82}] $y_tab
    rect m5 [expr {min($x_small, $x_inner) - 0.2}] [expr {$y_small - 0.2}] \
        [expr {max($x_small, $x_inner) + 0.2}] [expr {$y_small + 0.2}]
    rect m5 [expr {$x_inner - 0.2}] [expr {$y_small - 0.2}] [expr {$x_inner + 0.2}] $y_head_top
}

# cmsense joins both sense networks across the core on metal5
rect m5 [expr {-$sense_inner - 0.2}] [expr {$y_head_top - 0.2}] \
    [expr {$sense_inner + 0.2}] [expr {$y_head_top + 0.2}]
set x_spine [dict get $spine_x cmsense]
kit_via 4 $x_spine $y_head_top
dict lappend spine_points cmsense [list $x_spine $y_head_top]

# ------------------------------------------------------------------------------
# Resistor bank: cmsense to vss, the reference divider and the cascode bias
# ------------------------------------------------------------------------------

# Horizontal segments at 0.98 um from the top: rsenseg (3 of 21 um), rrefb
# (2 of 17.6 um), rreft (10 of 20.06 um), rcas (2 of 19.5 um).
set y_bank [expr {$tap_cmpair - 2.8}]
set bank {
    xrsenseg 21.0  3
    xrrefb   17.6  2
    xrreft   20.06 10
    xrcas    19.5  2
}
set first 0
set segment_y {}
set segment_end {}
foreach {inst length count} $bank {
    set y_mid [expr {$y_bank - ($first + ($count - 1) / 2.0) * 0.98}]
    resistor $inst 0.0 $y_mid 0.5 $length $count 90
    for {set i 0} {$i < $count} {incr i} {
        lappend segment_y [expr {$y_bank - ($first + $i) * 0.98}]
        lappend segment_end [expr {$length / 2.0 + 0.28}]
    }
    incr first $count
}

proc bank_y {k} {
    global segment_y
    return [lindex $segment_y $k]
}
proc bank_x {k side} {
    global segment_end
    return [expr {$side * [lindex $segment_end $k]}]
}

# series jumpers between the ends of neighbouring segments
foreach {a b side} {
    0 1 1   1 2 -1   3 4 -1   4 5 1
    5 6 -1  6 7 1   7 8 -1   8 9 1   9 10 -1   10 11 1
    11 12 -1  12 13 1  13 14 -1  15 16 1
} {
    set xa [bank_x $a $side]
    set xb [bank_x $b $side]
    rect m1 [expr {min($xa, $xb) - 0.15}] [expr {[bank_y $b] - 0.25}] \
        [expr {max($xa, $xb) + 0.15}] [expr {[bank_y $a] + 0.25}]
}

# ends: cmsense, vcasn and casd on the left; vss, cmref and vdd on the right
foreach {k side net} {
    0 -1 cmsense  15 -1 vcasn  16 -1 casd
    4 1 cmref  14 1 vddbank
} {
    set x [bank_x $k $side]
    set y [bank_y $k]
    pad m1 $x $y v
    kit_via 1 $x $y
    set x_spine [dict get $spine_x $net]
    rect m2 [expr {min($x, $x_spine) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x, $x_spine) + 0.15}] [expr {$y + 0.15}]
    stack 2 4 $x_spine $y square between kit_via
    dict lappend spine_points $net [list $x_spine $y]
}
foreach k {2 3} {
    set x [bank_x $k 1]
    set y [bank_y $k]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] $supply_right [expr {$y + 0.15}]
}
rect m1 [expr {[bank_x 2 1] - 0.15}] [expr {[bank_y 3] - 0.25}] \
    [expr {[bank_x 2 1] + 0.15}] [expr {[bank_y 2] + 0.25}]

# vdd for the divider taken from the supply rail in the PMOS rows
stack 1 4 $supply_right $tap_pload square between kit_via
dict lappend spine_points vddbank [list $supply_right $tap_pload]

# cmsense to vss cap beside the bank: top plate over the bank to cmsense
set x_csg 19.5
set y_csg [expr {$y_bank - 6.5}]
cap xcsenseg $x_csg $y_csg 11.9
set x_end [bank_x 0 -1]
set y_end [bank_y 0]
stack 2 5 $x_end $y_end square between kit_via
rect m5 [expr {$x_end - 1.8}] [expr {$y_end - 0.78}] [expr {$x_end + 0.4}] [expr {$y_end + 0.78}]
topvia [expr {$x_end - 1.0}] $y_end
rect m6 [expr {$x_end - 1.82}] [expr {$y_end - 0.82}] [expr {$x_csg - 4.0}] [expr {$y_end + 0.82}]
rect m6 [expr {$x_csg - 5.64}] [expr {$y_csg + 4.0}] [expr {$x_csg - 4.0}] [expr {$y_end + 0.82}]
set x_tie 35.6
rect m5 [expr {$x_csg + 6.0}] [expr {$y_csg - 0.2}] [expr {$x_tie + 0.2}] [expr {$y_csg + 0.2}]
stack 1 5 $x_tie $y_csg square between kit_via
rect m1 [expr {$x_tie - 0.2}] [expr {$y_csg - 0.15}] $supply_right [expr {$y_csg + 0.15}]

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

set y_split [expr {$tap_pload - 2.0}]
foreach x [list $supply_left $supply_right] {
    rect m1 [expr {$x - $supply_half}] [expr {$y_split + 0.3}] \
        [expr {$x + $supply_half}] [expr {$well_top + 1.0}]
    rect m1 [expr {$x - $supply_half}] [expr {[bank_y 16] - 1.5}] \
        [expr {$x + $supply_half}] [expr {$y_split - 0.3}]
}

draw_spines

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------

# cmsense is labelled too, because opamp_loop injects into it by name.
foreach net {inp inn outp outn ibias cmsense} {
    set points [dict get $spine_points $net]
    net_label $net m4 [dict get $spine_x $net] [lindex $points 0 1]
}
foreach x [list $supply_left $supply_right] {
    net_label vdd m1 $x $y_pair
    net_label vss m1 $x $y_cas
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

save opamp
writeall force
gds write opamp.gds
quit -noprompt

# ==============================================================================
# resonator.tcl  Layout of the resonator core
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views resonator

drc off
snap internal

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The four arrays stand in a row on top with their code pins facing down,
# the opamps, resistors, sinks, bias and servos in a row below, and every
# net between the two rows runs on its own metal3 track in the band between
# them. Pins above drop to their track on metal2 (array outputs on
# TopMetal2), pins below rise on metal4, so no two drops share a layer.
set array_y     110.0
set array_w     150.6
set array_pitch 158.6
set opamp_y     73.225
set bottom_top  77.63
set left_edge   -8.0
set right_edge  634.0

# array pins, relative to the array's origin
set code_x {code6 56.43 code5 67.83 code4 73.53 code3 79.645 code2 85.345 code1 91.045 code0 96.775}
set vg_y    9.62
set vg_x    151.6
set out_x   143.0
set out_top 34.0

# opamp pins, relative to the opamp's origin: net, x, top of its metal4
set opamp_pins {outp -36.2 -13.9 ibias -35.6 -42.145 inp -30.8 -3.095 inn 30.8 -2.495 outn 34.4 -12.5}

# metal3 tracks of the band. Grounded shields part the outputs of each
# integrator from the other's, and both from the summing nodes: 35 fF from
# v2p to i1p across neighbouring tracks had moved 1/Q by 0.007.
set track_y [dict create \
    code6 105.0 code5 104.0 code4 103.0 code3 102.0 code2 101.0 code1 100.0 code0 99.0 \
    v1n 97.0 v1p 96.0 v2n 94.0 v2p 93.0 \
    i1p 91.0 i1n 90.0 i2p 88.0 i2n 87.0 \
    ctrl1 85.0 ctrl2 84.0 ref 83.0 pbias 82.0 ibamp1 81.0 ibamp2 80.0 ibias 79.0]
set shield_y {98.0 95.0 92.0 89.0 86.0}

# ------------------------------------------------------------------------------
# Top metal stack
# ------------------------------------------------------------------------------

# TopMetal2 down to metal3: TopVia2, TopVia1, then the small vias
proc top_stack {x y} {
    square m7   $x $y 1.0
    square m6   $x $y 1.2
    square via6 $x $y 0.95
    square m5   $x $y 0.82
    square via5 $x $y 0.31
    stack 3 5 $x $y
}

# ------------------------------------------------------------------------------
# Tracks of the band
# ------------------------------------------------------------------------------

# Each connection to a track is kept, and the track is drawn at the end
# from its leftmost to its rightmost point.
set track_points [dict create]

# stub and via onto the net's track
proc to_track {net x y layer level} {
    global track_y track_points
    set yt [dict get $track_y $net]
    vwire $layer $x $y $yt
    via $level $x $yt
    dict lappend track_points $net $x
}

# from a pin above, on metal2
proc drop {net x y} {
    to_track $net $x $y m2 2
}

# from a pin below, on metal4
proc rise {net x y} {
    to_track $net $x $y m4 3
}

proc draw_tracks {} {
    global track_y track_points left_edge
    dict for {net xs} $track_points {
        set xs [lsort -real $xs]
        set yt [dict get $track_y $net]
        set first [lindex $xs 0]
        if {[lsearch {code6 code5 code4 code3 code2 code1 code0 i1p i1n v1p v1n v2p v2n} $net] >= 0} {
            set first [expr {$left_edge + 0.5}]
            pin $net m3 $first [expr {$yt - 0.2}] [expr {$first + 0.4}] [expr {$yt + 0.2}]
        }
        hwire m3 $first [lindex $xs end] $yt 0.4
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# rppd segment. Across a bank its EXTBlock hint reaches half the pitch, so
# that the segments share one EXTBlock.
proc segment {inst x y w l pitch} {
    set cell [device $inst rppd $x $y [list w $w l $l nx 1 guard 0 bar 0 vias 0 doports 0]]
    set half_x [expr {$pitch / 2.0}]
    set half_y [expr {$l / 2.0 + 0.61}]
    load $cell
    extblock_hint -$half_x -$half_y $half_x $half_y
    load resonator
}

# head contact of a segment: its metal1 reaches 0.2825 um past the body
proc head_y {y l end} {
    return [expr {$y + $end * ($l / 2.0 + 0.2825)}]
}

# Bank of 2n interleaved segments, p on the even sites and n on the odd
# ones, each side wound in series. Heads joined on the p side run on
# metal2 one micron outside the heads, on the n side on metal3 at the heads.
# Returns the head of each end: p first, p last, n first, n last.
proc bank {name x0 y w l n pitch} {
    for {set k 0} {$k < 2 * $n} {incr k} {
        set side [expr {$k % 2 ? "n" : "p"}]
        segment ${name}_${side}[expr {$k / 2 + 1}] [expr {$x0 + $k * $pitch}] $y $w $l $pitch
    }
    set half [expr {$w / 2.0 - 0.02}]
    for {set k 0} {$k < 2 * $n} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        foreach end {-1 1} {
            set yh [head_y $y $l $end]
            rect m1 [expr {$x - $half}] [expr {$yh - 0.15}] [expr {$x + $half}] [expr {$yh + 0.15}]
        }
    }
    set ends {}
    foreach side {0 1} {
        # the first segment starts at its top head, the chain alternates ends
        set first [expr {$x0 + $side * $pitch}]
        set last  [expr {$x0 + (2 * ($n - 1) + $side) * $pitch}]
        for {set j 0} {$j < $n - 1} {incr j} {
            set xa [expr {$x0 + (2 * $j + $side) * $pitch}]
            set xb [expr {$xa + 2 * $pitch}]
            set end [expr {$j % 2 ? 1 : -1}]
            set yh [head_y $y $l $end]
            if {$side == 0} {
                set yj [expr {$yh + $end * 1.0}]
                foreach x [list $xa $xb] {
                    vwire m1 $x $yh $yj
                    via 1 $x $yj
                }
                hwire m2 $xa $xb $yj
            } else {
                foreach x [list $xa $xb] {
                    stack 1 3 $x $yh
                }
                hwire m3 $xa $xb $yh
            }
        }
        # an even count of segments ends on the top head too
        lappend ends [list $first [head_y $y $l 1]] [list $last [head_y $y $l [expr {$n % 2 ? -1 : 1}]]]
    }
    return $ends
}

# MOS with its gates joined on the generator's metal1 bar at the top and a
# tap row 0.7 um under its diffusion. The contact strips 0, 2, 4 (net a)
# carry metal2 and are joined on a metal2 bar under the device. Strips 1, 3
# (the source) reach the tap row on metal1. Net a rises on metal4 at
# x - 1.5 um, the gate from a tab over the middle of the finger right of
# the centre. Returns the tap row's height and the device's half width.
proc mos {inst type w l nf x y a gate} {
    device $inst sg13_lv_$type $x $y [list w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc 0 \
        conn_gates 1 guard 0 viasrc 0 viadrn 100 viagate 0 doports 0]
    set finger [expr {double($w) / $nf}]
    set pitch  [expr {$l + 0.38}]
    set half   [expr {$nf / 2.0 * $pitch}]
    set strip_bottom [expr {$y - $finger / 2.0 - 0.025}]
    set stub_bottom  [expr {$y - $finger / 2.0 - 0.065}]
    set bar_y        [expr {$y - $finger / 2.0 - 0.3}]
    set tap_y        [expr {$y - $finger / 2.0 - 0.795}]
    set gate_top     [expr {$y + $finger / 2.0 + 0.23}]

    # tap row
    if {$type eq "nmos"} {
        ptap [expr {$x - $half}] [expr {$tap_y - 0.08}] [expr {$x + $half}] [expr {$tap_y + 0.08}]
    } else {
        rect nsc [expr {$x - $half}] [expr {$tap_y - 0.08}] [expr {$x + $half}] [expr {$tap_y + 0.08}]
        rect nsd [expr {$x - $half - 0.07}] [expr {$tap_y - 0.15}] \
            [expr {$x + $half + 0.07}] [expr {$tap_y + 0.15}]
        rect nwell [expr {$x - $half - 0.6}] [expr {$tap_y - 0.5}] \
            [expr {$x + $half + 0.6}] [expr {$gate_top + 0.4}]
    }
    hwire m1 [expr {$x - $half - 0.3}] [expr {$x + $half + 0.3}] $tap_y 0.26

    # drain strips on metal2, sources down to the tap row
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            rect m2 [expr {$xs - 0.1}] [expr {$bar_y - 0.1}] [expr {$xs + 0.1}] $stub_bottom
        } else {
            rect m1 [expr {$xs - 0.13}] $tap_y [expr {$xs + 0.13}] $strip_bottom
        }
    }
    hwire m2 [expr {$x - $half}] [expr {$x + $half}] $bar_y 0.2
    stack 2 4 [expr {$x - 1.5}] $bar_y
    rise $a [expr {$x - 1.5}] $bar_y

    # gate tab above the bar
    set x_gate [expr {$x + (int($nf / 2) + 0.5 - $nf / 2.0) * $pitch}]
    set y_gate [expr {$gate_top + 0.25}]
    rect m1 [expr {$x_gate - 0.15}] [expr {$gate_top - 0.1}] [expr {$x_gate + 0.15}] [expr {$y_gate + 0.25}]
    stack 1 4 $x_gate $y_gate
    rise $gate $x_gate $y_gate
    return [list $tap_y $half]
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

# Children are read from their GDS, not their .mag views: read-only cells
# keep every layer, EXTBlock among them, which Magic would leave out.
read_stdcells
foreach child {opamp cap_array servo} {
    gds read $child.gds
}

load resonator
catch {cellname delete (UNNAMED)}

# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

set arrays {
    xarr1p i1p v1n
    xarr1n i1n v1p
    xarr2p i2p v2n
    xarr2n i2n v2p
}
set index 0
foreach {inst vg out} $arrays {
    set x0 [expr {$index * $array_pitch}]
    place cap_array $x0 $array_y
    identify $inst

    dict for {net x} $code_x {
        drop $net [expr {$x0 + $x}] $array_y
    }

    # summing node out of the right edge into the gap
    set y [expr {$array_y + $vg_y}]
    hwire m2 [expr {$x0 + $array_w - 0.3}] [expr {$x0 + $vg_x}] $y
    drop $vg [expr {$x0 + $vg_x}] $y

    # output from the TopMetal2 of the C0 column down to its track
    set xo [expr {$x0 + $out_x}]
    set yt [dict get $track_y $out]
    rect m7 [expr {$xo - 1.0}] $yt [expr {$xo + 1.0}] [expr {$array_y + $out_top}]
    top_stack $xo $yt
    dict lappend track_points $out $xo

    # supply rails across the gap to the next array
    if {$index < 3} {
        rect m1 [expr {$x0 + $array_w - 0.5}] [expr {$array_y + 0.78}] \
            [expr {$x0 + $array_pitch + 0.5}] [expr {$array_y + 1.22}]
        rect m1 [expr {$x0 + $array_w - 0.5}] [expr {$array_y + 4.56}] \
            [expr {$x0 + $array_pitch + 0.5}] [expr {$array_y + 5.0}]
    }
    incr index
}

# ------------------------------------------------------------------------------
# Opamps
# ------------------------------------------------------------------------------

# The pins are short metal4 stubs on the opamp's spines, which run on
# straight up out of its top edge.
foreach {inst x0 nets} {
    xamp1 95.75  {outp v1p ibias ibamp1 inp i1p inn i1n outn v1n}
    xamp2 427.75 {outp v2p ibias ibamp2 inp i2p inn i2n outn v2n}
} {
    place opamp $x0 $opamp_y
    identify $inst
    foreach {pin x top} $opamp_pins {
        rise [dict get $nets $pin] [expr {$x0 + $x}] [expr {$opamp_y + $top - 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Input and loop resistors
# ------------------------------------------------------------------------------

# Rin: four 38.175 um segments a side
set ends [bank xrin 4.0 50.0 1.0 38.175 4 2.0]
lassign $ends inp_end i1p_end inn_end i1n_end
pin inp m1 {*}[list [expr {[lindex $inp_end 0] - 0.3}] [expr {[lindex $inp_end 1] - 0.15}] \
    [expr {[lindex $inp_end 0] + 0.3}] [expr {[lindex $inp_end 1] + 0.15}]]
pin inn m1 {*}[list [expr {[lindex $inn_end 0] - 0.3}] [expr {[lindex $inn_end 1] - 0.15}] \
    [expr {[lindex $inn_end 0] + 0.3}] [expr {[lindex $inn_end 1] + 0.15}]]
foreach {net end} [list i1p $i1p_end i1n $i1n_end] {
    lassign $end x y
    stack 1 4 $x $y
    rise $net $x $y
}

# R12 (v1 to i2) and R21 (v2 to i1, crossed): two 23.225 um segments a side
foreach {name x0 nets} {
    xr12 172.0 {v1p i2p v1n i2n}
    xr21 184.0 {v2p i1n v2n i1p}
} {
    set ends [bank $name $x0 60.0 1.0 23.225 2 2.0]
    foreach end $ends net $nets {
        lassign $end x y
        stack 1 4 $x $y
        rise $net $x $y
    }
}

# ------------------------------------------------------------------------------
# Summing-node sinks and bias
# ------------------------------------------------------------------------------

# Sinks, NMOS on vss: drain, gate
set nmos_rings {}
foreach {inst w nf x a gate} {
    xsk1p 10 4 200.0 i1p ctrl1
    xsk1n 10 4 212.0 i1n ctrl1
    xsk2p 6  2 224.0 i2p ctrl2
    xsk2n 6  2 236.0 i2n ctrl2
} {
    lappend nmos_rings $x [mos $inst nmos $w 1 $nf $x 15.0 $a $gate]
}

# Bias: 10 uA diode and its mirror into the p diode, then the p mirrors
foreach {inst x a gate} {
    xbin  248.0 ibias ibias
    xbmir 260.0 pbias ibias
} {
    lappend nmos_rings $x [mos $inst nmos 4 2 2 $x 15.0 $a $gate]
}
set pmos_rings {}
foreach {inst x a gate} {
    xbdio 276.0 pbias  pbias
    xbam1 292.0 ibamp1 pbias
    xbam2 308.0 ibamp2 pbias
} {
    lappend pmos_rings $x [mos $inst pmos 8 2 4 $x 15.0 $a $gate]
}

# tap rows down to vss, or past the device's right end up to vdd
foreach {x tap} $nmos_rings {
    lassign $tap y half
    rect m1 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] $y
}
foreach {x tap} $pmos_rings {
    lassign $tap y half
    set xs [expr {$x + $half + 0.9}]
    hwire m1 [expr {$x + $half}] $xs $y 0.26
    rect m1 [expr {$xs - 0.3}] [expr {$y - 0.13}] [expr {$xs + 0.3}] $bottom_top
}

# ibias pin on its diode's rise
set x [expr {248.0 - 1.5}]
pin ibias m4 [expr {$x - 0.15}] 30.0 [expr {$x + 0.15}] 30.3

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

# Six 20 kOhm units from vdd to vss, tapped one unit above vss. Neighbours
# are joined head to head on metal1, so the chain winds up and down.
set ref_x0    320.0
set ref_pitch 1.5
set ref_l     39.1
set ref_yc    40.0
for {set k 0} {$k < 6} {incr k} {
    segment xref[expr {$k + 1}] [expr {$ref_x0 + $k * $ref_pitch}] $ref_yc 0.5 $ref_l $ref_pitch
    foreach end {-1 1} {
        set yh [head_y $ref_yc $ref_l $end]
        set x [expr {$ref_x0 + $k * $ref_pitch}]
        rect m1 [expr {$x - 0.23}] [expr {$yh - 0.15}] [expr {$x + 0.23}] [expr {$yh + 0.15}]
    }
}
set top_head    [head_y $ref_yc $ref_l 1]
set bottom_head [head_y $ref_yc $ref_l -1]
for {set k 0} {$k < 5} {incr k} {
    set end [expr {$k % 2 ? $top_head : $bottom_head}]
    hwire m1 [expr {$ref_x0 + $k * $ref_pitch}] [expr {$ref_x0 + ($k + 1) * $ref_pitch}] $end
}

# vdd at the first head, vss at the last, ref between the last two
vwire m1 $ref_x0 $top_head $bottom_top
set x_last [expr {$ref_x0 + 5 * $ref_pitch}]
hwire m1 $x_last 330.0 $top_head
vwire m1 330.0 0 $top_head 0.6
set x_ref [expr {$ref_x0 + 4.5 * $ref_pitch}]
vwire m1 $x_ref $bottom_head [expr {$bottom_head - 1.5}]
stack 1 4 $x_ref [expr {$bottom_head - 1.5}]
rise ref $x_ref [expr {$bottom_head - 1.5}]

# 1 pF filter: bottom plate to vss, top plate through a metal5 island to ref
set cref_x 345.0
device xcref cap_cmim $cref_x $ref_yc {w 25.8 l 25.8 doports 0}
set x_plate [expr {$cref_x - 13.25}]
stack 1 5 $x_plate 30.0
hwire m1 330.0 $x_plate 30.0
rect m6 329.2 [expr {$ref_yc - 0.82}] [expr {$cref_x - 12.0}] [expr {$ref_yc + 0.82}]
rect m5 329.18 [expr {$ref_yc - 0.82}] 330.82 [expr {$ref_yc + 0.82}]
rect via5 329.69 [expr {$ref_yc - 0.31}] 330.31 [expr {$ref_yc + 0.31}]
via 4 330.0 $ref_yc
hwire m4 $x_ref 330.0 $ref_yc

# ------------------------------------------------------------------------------
# Servos
# ------------------------------------------------------------------------------

# Both servos sit at the right end of the row, on the vss rail. Their pins
# reach the top edge on metal4, and their vdd rail along the top edge
# reaches the row's vdd rail on metal1 at both ends.
set servo_w    69.2
set servo_h    42.6
set servo_pins {sensep 5.58 sensen 8.0 ref 10.6 pbias 12.8 out 15.2}
foreach {inst x0 sensep sensen out} {
    xsrv1 500.0 i1p i1n ctrl1
    xsrv2 572.0 i2p i2n ctrl2
} {
    place servo $x0 0
    identify $inst
    foreach {pin net} [list sensep $sensep sensen $sensen ref ref pbias pbias out $out] {
        rise $net [expr {$x0 + [dict get $servo_pins $pin]}] [expr {$servo_h - 0.3}]
    }
    foreach x [list [expr {$x0 + 0.5}] [expr {$x0 + $servo_w - 2.0}]] {
        rect m1 $x [expr {$servo_h - 1.0}] [expr {$x + 1.5}] $bottom_top
    }
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vss along the bottom edge, vdd along the top of the lower row, both on
# metal1 and touching only the rails of the cells they meet. The left edge
# joins them to the arrays' rails, vss on metal1 and vdd on metal2.
rect m1 $left_edge -1.5 $right_edge 0
rect m1 -4.0 $bottom_top $right_edge [expr {$bottom_top + 1.5}]
rect m1 $left_edge -1.5 [expr {$left_edge + 1.5}] [expr {$array_y + 1.22}]
rect m1 $left_edge [expr {$array_y + 0.78}] 0.5 [expr {$array_y + 1.22}]
rect m1 -4.0 [expr {$array_y + 4.56}] 0.5 [expr {$array_y + 5.0}]
rect m2 -4.0 $bottom_top -2.5 [expr {$array_y + 5.0}]
foreach y [list [expr {$bottom_top + 0.75}] [expr {$array_y + 4.78}]] {
    via 1 -3.25 $y
}
pin vss m1 $left_edge 20.0 [expr {$left_edge + 1.5}] 20.5
pin vdd m2 -4.0 90.0 -2.5 90.5

draw_tracks

# shields, tied to the vss strap at the left edge
foreach y $shield_y {
    hwire m3 [expr {$left_edge + 0.5}] [expr {$right_edge - 0.5}] $y 0.4
    stack 1 3 [expr {$left_edge + 0.75}] $y
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save resonator
gds write resonator.gds
quit -noprompt

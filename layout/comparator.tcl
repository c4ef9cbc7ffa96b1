# ==============================================================================
# comparator.tcl  Layout of the current-mode latched comparator
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views comparator

drc off
snap internal
read_stdcells
load comparator
catch {cellname delete (UNNAMED)}

# ------------------------------------------------------------------------------
# Instance names
# ------------------------------------------------------------------------------

# Repeated units of one device get numbered instance names.
set instances [dict create]
proc unique {inst} {
    global instances
    if {[dict exists $instances $inst]} {
        dict incr instances $inst
        return ${inst}_[dict get $instances $inst]
    }
    dict set instances $inst 0
    return $inst
}

# ------------------------------------------------------------------------------
# Terminals, tracks and spines
# ------------------------------------------------------------------------------

# Every terminal reaches a horizontal metal3 track of its net in a band above
# or below its row, over a vertical metal2 stub. A net seen in more than one
# band, and every port, also gets a vertical metal4 spine near its terminals,
# which its tracks run to.
set track_pitch 0.6
set spine_pitch 0.6
set ports {inp inn clk dither dither_en outp outn ibias vdd vss}

# band name -> ordered list of its nets; band name -> list of {net x}
set band_nets [dict create]
set band_taps [dict create]
set band_y    [dict create]

proc band_add {band net x} {
    global band_nets band_taps
    if {![dict exists $band_nets $band]} {
        dict set band_nets $band {}
    }
    if {[lsearch -exact [dict get $band_nets $band] $net] < 0} {
        dict lappend band_nets $band $net
    }
    dict lappend band_taps $band [list $net $x]
}

# height of a band of n tracks
proc band_height {band} {
    global band_nets track_pitch
    if {![dict exists $band_nets $band]} {
        return 0.0
    }
    return [expr {[llength [dict get $band_nets $band]] * $track_pitch}]
}

# y of the track of $net in $band; track 0 lies nearest the row
proc track_y {band net} {
    global band_nets band_y track_pitch
    set index [lsearch -exact [dict get $band_nets $band] $net]
    lassign [dict get $band_y $band] origin direction
    return [expr {$origin + $direction * ($index + 0.5) * $track_pitch}]
}

# A stub of a pair's net runs on past its own track to the partner's, so
# that both nets of the pair carry stubs of the same length.
set partner {oa ob ob oa dp dn dn dp sp sn sn sp outp outn outn outp setb resetb
             resetb setb dsp dsn dsn dsp inp inn inn inp}
proc stub_y {band net} {
    global partner band_nets
    set y [track_y $band $net]
    if {[dict exists $partner $net]} {
        set other [dict get $partner $net]
        if {[lsearch -exact [dict get $band_nets $band] $other] >= 0} {
            set y_other [track_y $band $other]
            lassign [dict get $::band_y $band] origin direction
            if {($y_other - $y) * $direction > 0} {
                set y $y_other
            }
        }
    }
    return $y
}

# ------------------------------------------------------------------------------
# MOS rows
# ------------------------------------------------------------------------------

# A device is {inst type w l cnets gnets}: w is one finger's width, cnets the
# nets of the diffusion contacts from left to right, gnets those of the gates.
# Contacts reach the band below the row and gates the band above it.
proc mos_width {spec} {
    lassign $spec inst type w l cnets gnets
    return [expr {[llength $gnets] * ($l + 0.38) + 0.3}]
}

# centres of a group of devices from $x, with $gap between diffusions
proc group_centres {specs x gap} {
    set centres {}
    foreach spec $specs {
        set width [mos_width $spec]
        lappend centres [expr {round(($x + $width / 2.0) * 100.0) / 100.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

proc group_width {specs gap} {
    set total [expr {-$gap}]
    foreach spec $specs {
        set total [expr {$total + [mos_width $spec] + $gap}]
    }
    return $total
}

# register the terminals of a row before its height is known
proc row_collect {row placed} {
    foreach item $placed {
        lassign $item spec x
        lassign $spec inst type w l cnets gnets
        set nf [llength $gnets]
        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            band_add $row.below [lindex $cnets $k] [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            band_add $row.above [lindex $gnets $k] [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        }
    }
}

proc row_tallest {placed} {
    set tallest 0.0
    foreach item $placed {
        set w [lindex $item 0 2]
        if {$w > $tallest} {
            set tallest $w
        }
    }
    return $tallest
}

# Draw a row whose below band starts at $y. Diffusions share their bottom
# edge, the tap strip lies 0.9 um under it. Returns the top of the row's
# above band.
proc row_draw {row placed y tap_kind tap_x1 tap_x2} {
    global band_y track_pitch
    set below [band_height $row.below]
    dict set band_y $row.below [list [expr {$y + $below}] -1]
    set y_tap [expr {$y + $below + 0.8}]
    set y_bottom [expr {$y_tap + 0.9}]
    set y_top [expr {$y_bottom + [row_tallest $placed]}]
    dict set band_y $row.above [list [expr {$y_top + 0.75}] 1]

    foreach item $placed {
        lassign $item spec x
        lassign $spec inst type w l cnets gnets
        set nf [llength $gnets]
        set pitch [expr {$l + 0.38}]
        set y_centre [expr {$y_bottom + $w / 2.0}]

        # Under 1 um the generator's via pads on the contacts come too close
        # to the gate pads, so these contacts leave on metal1 under the
        # diffusion instead, and the gate contact moves up.
        set params [list w $w l $l nf $nf botc 0 doports 0]
        # short fingers of one gate net get the generator's joined gate bar,
        # because their separate gate pads would sit too close on metal1
        if {$nf > 1 && $l < 0.3} {
            lappend params conn_gates 1
        }
        set narrow [expr {$w < 1.0}]
        if {$narrow} {
            lappend params viasrc 0 viadrn 0 gate_to_polycont 0.30
            set y_pad [expr {$y_centre + $w / 2.0 + 0.1}]
        } else {
            set y_pad [expr {$y_centre + $w / 2.0 + 0.22}]
        }
        device [unique $inst] sg13_lv_$type $x $y_centre $params 0 comparator_
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $cnets $k]
            set xc [expr {$x + ($k - $nf / 2.0) * $pitch}]
            set yt [track_y $row.below $net]
            set ys [stub_y $row.below $net]
            if {$narrow} {
                set y_via [expr {$y_bottom - 0.3}]
                rect m1 [expr {$xc - 0.15}] [expr {$y_bottom - 0.45}] [expr {$xc + 0.15}] $y_centre
                kit_via 1 $xc $y_via
                vbar m2 $xc $ys $y_via 0.2
            } else {
                vbar m2 $xc $ys $y_centre 0.2
            }
            kit_via 2 $xc $yt
        }
        for {set k 0} {$k < $nf} {incr k} {
            set net [lindex $gnets $k]
            set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            set yt [track_y $row.above $net]
            vbar m2 $xg $y_pad [stub_y $row.above $net] 0.2
            kit_via 2 $xg $yt
        }
    }

    # tap strip, tied down to the supply track at its left end
    if {$tap_kind eq "p"} {
        set supply vss
        ptap $tap_x1 [expr {$y_tap - 0.08}] $tap_x2 [expr {$y_tap + 0.08}]
    } else {
        set supply vdd
        rect nsc $tap_x1 [expr {$y_tap - 0.08}] $tap_x2 [expr {$y_tap + 0.08}]
        rect nsd [expr {$tap_x1 - 0.07}] [expr {$y_tap - 0.15}] [expr {$tap_x2 + 0.07}] [expr {$y_tap + 0.15}]
    }
    rect m1 [expr {$tap_x1 - 0.05}] [expr {$y_tap - 0.13}] [expr {$tap_x2 + 0.05}] [expr {$y_tap + 0.13}]
    set x_tie [expr {$tap_x1 + 0.3}]
    kit_via 1 $x_tie $y_tap
    set yt [track_y $row.below $supply]
    vbar m2 $x_tie $yt $y_tap 0.2
    kit_via 2 $x_tie $yt

    return [list $y_tap $y_bottom $y_top [expr {$y_top + 0.75 + [band_height $row.above]}]]
}

# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

set x_dev 3.0
set gap   0.8

# Input sinks, 2 by 2 common centroid of 2-finger units, dummies at the ends
set sink_p  {xmsp nmos 4.0 4.0 {dsp sp dsp} {q q}}
set sink_n  {xmsn nmos 4.0 4.0 {dsn sn dsn} {q q}}
set sink_d  {xmsd nmos 4.0 4.0 {vss vss} {vss}}
set row_a_specs [list $sink_d $sink_p $sink_n $sink_n $sink_p $sink_d]
set row_b_specs [list $sink_d $sink_n $sink_p $sink_p $sink_n $sink_d]

set bias_specs [list \
    {xmcr nmos 3.75 2.0 {srep vcg} {vcg}} \
    {xmcq nmos 1.5 2.0 {s2 q} {vcg}} \
    {xmsq nmos 4.0 4.0 {dsq s2 dsq} {q q}} \
    {xmb1 nmos 4.0 4.0 {db1 pm} {ibias}} \
    {xmb0 nmos 4.0 4.0 {db0 ibias db0} {ibias ibias}} \
    {xswr nmos 0.5 0.13 {s2 dr} {dither_en}}]

# Dither switches and drivers, and the latch pull-downs mirrored about the
# latch axis
set switch_specs [list \
    {xndd nmos 0.3 0.5 {vss gdd} {dither_en}} \
    {xndp nmos 0.3 0.5 {vss gdp} {ndp}} \
    {xndn nmos 0.3 0.5 {vss gdn} {ndn}} \
    {xswd nmos 1.0 0.13 {ddump dd} {gdd}} \
    {xswp nmos 1.0 0.13 {sp dd} {gdp}} \
    {xswn nmos 1.0 0.13 {dd sn} {gdn}}]
# PMOS: mirror from pm, drivers, then the precharge and latch devices
set mirror_specs [list \
    {xmpq pmos 1.6 4.0 {vdd q} {pm}} \
    {xmp0 pmos 4.0 4.0 {vdd pm} {pm}} \
    {xmpd pmos 4.225 4.0 {dd vdd dd} {pm pm}} \
    {xmp1 pmos 4.0 4.0 {vcg vdd} {pm}} \
    {xmpr pmos 1.06 4.0 {vdd dr} {pm}} \
    {xpdd pmos 1.0 0.13 {vdd gdd} {dither_en}} \
    {xpdp pmos 1.0 0.13 {vdd gdp} {ndp}} \
    {xpdn pmos 1.0 0.13 {gdn vdd} {ndn}}]
proc place_specs {specs centres} {
    set out {}
    foreach spec $specs x $centres {
        lappend out [list $spec $x]
    }
    return $out
}

# Every matched group is centred on one axis, that of the sink rows: sinks,
# latch core and input resistors. The other
# devices fill the rows on either side.
set row_a [place_specs $row_a_specs [group_centres $row_a_specs $x_dev $gap]]
set row_b [place_specs $row_b_specs [group_centres $row_b_specs $x_dev $gap]]
set x_axis [expr {$x_dev + [group_width $row_a_specs $gap] / 2.0}]

proc centred {specs gap axis} {
    return [place_specs $specs [group_centres $specs [expr {$axis - [group_width $specs $gap] / 2.0}] $gap]]
}

# right-aligned group ending at $x
proc before {specs gap x} {
    return [place_specs $specs [group_centres $specs [expr {$x - [group_width $specs $gap]}] $gap]]
}

# Bias, switch and mirror rows are filled from the left.
set row_c [place_specs $bias_specs [group_centres $bias_specs $x_dev $gap]]
set row_d [place_specs $switch_specs [group_centres $switch_specs $x_dev $gap]]
set row_p [place_specs $mirror_specs [group_centres $mirror_specs $x_dev $gap]]

set std_x0   $x_dev
set std_list [list \
    xdinv sg13g2_inv_1   0 {A dither   Y ditherb}         $std_x0 \
    xdnp  sg13g2_nand2_1 0 {A dither   B dither_en Y ndp} [expr {$std_x0 + 1.44}] \
    xdnn  sg13g2_nand2_1 0 {A ditherb  B dither_en Y ndn} [expr {$std_x0 + 3.36}] \
    xckb  sg13g2_inv_1   0 {A clk      Y clkb}            [expr {$std_x0 + 5.28}]]
set std_width {sg13g2_inv_1 1.44 sg13g2_nand2_1 1.92}
set std_pins {
    sg13g2_inv_1   {A {0.4675 1.685} Y {0.97 2.0}}
    sg13g2_nand2_1 {A {1.435 1.685} B {0.475 1.685} Y {0.96 2.2}}
}

# ------------------------------------------------------------------------------
# Resistor bank
# ------------------------------------------------------------------------------

# Each cell is {inst w l nx top bottom}: the segments run vertically with their
# top heads on one line. A cell of several segments is wired in series by
# metal1 jumpers, alternately at the bottom and the top. top names the net at
# the top head of the first segment, bottom that at the free end of the last
# (a top head for an even count). The input resistors are split into single
# segments, interleaved ABBA between dummies, and jA and jB are their series
# jumpers.
set bank_left {
    xrb0  1.0 38.0   1 db0   vss
    xrb1  0.5 38.0   1 db1   vss
    xrrep 0.5 38.0   3 srep  vss
    xrsq  0.5 28.5   1 dsq   vss
}
set bank_inputs {
    xrsp  3.0 42.5   1 dsp   vss
    xrdl  1.0 38.5   1 vss   vss
    xrinp 1.0 38.5   1 inp   jA
    xrinn 1.0 38.5   1 inn   jB
    xrinn 1.0 38.5   1 sn    jB
    xrinp 1.0 38.5   1 sp    jA
    xrdr  1.0 38.5   1 vss   vss
    xrsn  3.0 42.5   1 dsn   vss
}
set bank_right {
    xrdd  0.5 26.5   2 ddump vss
    xrdv1 0.5 38.875 8 vdd   s2
    xrdv2 0.5 38.875 8 s2    vss
}
set bank_gap 1.0

proc bank_width {cells} {
    global bank_gap
    set total [expr {-$bank_gap}]
    foreach {inst w l nx top bottom} $cells {
        set total [expr {$total + ($nx - 1) * ($w + 0.48) + $w + $bank_gap}]
    }
    return $total
}

# segment x positions and head terminals of every cell
set bank_cells {}
set inputs_half [expr {[bank_width $bank_inputs] / 2.0}]
foreach {cells x} [list $bank_left $x_dev \
        $bank_inputs [expr {$x_axis - $inputs_half}] \
        $bank_right [expr {$x_axis + $inputs_half + $bank_gap}]] {
    foreach {inst w l nx top bottom} $cells {
        set pitch [expr {$w + 0.48}]
        set width [expr {($nx - 1) * $pitch + $w}]
        set xc [expr {round(($x + $width / 2.0) * 100.0) / 100.0}]
        set xs {}
        for {set i 0} {$i < $nx} {incr i} {
            lappend xs [expr {$xc + ($i - ($nx - 1) / 2.0) * $pitch}]
        }
        lappend bank_cells [list $inst $w $l $nx $xc $xs $top $bottom]
        set x [expr {$x + $width + $bank_gap}]
    }
}
set bank_right_edge [expr {$x - $bank_gap}]

# terminals: top heads to the band above the bank, bottom heads below
foreach cell $bank_cells {
    lassign $cell inst w l nx xc xs top bottom
    if {[string match j* $top]} {
        continue
    }
    band_add bank.above $top [lindex $xs 0]
    set last [lindex $xs end]
    if {[string match j* $bottom]} {
        continue
    }
    if {$nx % 2 == 0} {
        band_add bank.above $bottom $last
    } else {
        band_add bank.below $bottom $last
    }
}

# ------------------------------------------------------------------------------
# Terminals of the standard cells
# ------------------------------------------------------------------------------

set std_cells {}
foreach {inst cell flip pins x} $std_list {
    set width [dict get $std_width $cell]
    set pin_xy {}
    dict for {pin net} $pins {
        lassign [dict get $std_pins $cell $pin] px py
        if {$flip} {
            set px [expr {$width - $px}]
        }
        lappend pin_xy [list $net [expr {$x + $px}] $py]
        band_add std.below $net [expr {$x + $px}]
    }
    lappend std_cells [list $inst $cell $flip $x $width $pin_xy]
    set std_right [expr {$x + $width}]
}
set std_tie_vss [expr {$std_x0 - 0.8}]
set std_tie_vdd [expr {$std_x0 - 0.8}]
band_add std.below vss $std_tie_vss
band_add std.above vdd $std_tie_vdd

# via1 onto a kit cell's metal1 pin
proc std_pin_via {x y} {
    cut 1 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# ------------------------------------------------------------------------------
# Latch core
# ------------------------------------------------------------------------------

# The latch core is one block mirrored about the axis, the dp half on the left
# and the dn half on the right. Each half is given once, in um from the axis
# and from the NMOS and PMOS origins, with the right half's nets; the left
# half takes the mirrored x and the partner nets. dp, dn, oa and ob never
# reach a shared band: they run on metal2 in the middle band (h1 to h3) and
# on metal3 verticals in the gaps between devices.
set core_swap {dn dp oa ob ob oa sn sp setb resetb xm3 xm4 xmia xmib xmcn xmcp
               xm5 xm6 xmpn xmpp xisa xisb xsrp xsrn outp outn outn outp}
set core_half_width 9.4

# {inst type w l nf x cnets params}, x of the device centre
set core_nmos {
    {xm3  nmos 1.0 0.2 1 0.6  {vss oa}     {}}
    {xmia nmos 1.5 0.4 1 2.6  {oa vss}     {}}
    {xmcn nmos 3.0 2.0 2 6.47 {sn dn sn}   {}}
}
set core_pmos {
    {xm5  pmos 1.0 0.2  1 1.9 {t2 oa}     {}}
    {xmpn pmos 0.5 0.13 1 3.6 {dn vdd}    {viasrc 0 viadrn 0 gate_to_polycont 0.30}}
}

proc core_net {side net} {
    global core_swap
    if {$side < 0 && [dict exists $core_swap $net]} {
        return [dict get $core_swap $net]
    }
    return $net
}

proc core_x {side x} {
    global x_axis
    return [expr {$x_axis + $side * $x}]
}

# terminals on the shared bands, right half: {band net x}
set core_taps {
    core.below sn   4.09
    core.below sn   8.85
    core.below vcg  5.28
    core.below vcg  7.66
    core.below vss  9.3
    core.above clk  3.6
    core.above vdd  4.2
    core.above setb 2.89
    core.above outn 0.475
    core.above outp 0.96
    core.above setb 1.435
}

proc core_collect {} {
    global core_taps
    foreach side {-1 1} {
        foreach {band net x} $core_taps {
            band_add $band [core_net $side $net] [core_x $side $x]
        }
    }
    global x_axis
    band_add core.above clkb $x_axis
    band_add core.above vss [core_x -1 7.0]
    band_add core.above vss [core_x 1 7.0]
    band_add std.below vdd $x_axis
}

# A stub may come from either side of its band, so it covers both its own
# track and the partner's.
proc core_stub {band net x y} {
    set yt [track_y $band $net]
    set ys [stub_y $band $net]
    vbar m2 $x $y $yt 0.2
    vbar m2 $x $y $ys 0.2
    kit_via 2 $x $yt
}

# Draws the block from $y, the bottom of its lower band, and returns the top
# of its upper band.
proc core_draw {y} {
    global band_y core_nmos core_pmos x_axis core_half_width
    set below [band_height core.below]
    dict set band_y core.below [list [expr {$y + $below}] -1]
    set y_ntap [expr {$y + $below + 0.8}]
    set yn [expr {$y_ntap + 0.9 + 1.595}]
    set h1 [expr {$yn + 2.3}]
    set h2 [expr {$yn + 2.9}]
    set h3 [expr {$yn + 3.5}]
    set y_ptap [expr {$yn + 3.0}]
    set yp [expr {$y_ptap + 1.495}]
    set y_above [expr {$yp + 1.5}]
    dict set band_y core.above [list $y_above 1]

    foreach side {-1 1} {
        # NMOS
        foreach spec $core_nmos {
            lassign $spec inst type w l nf x cnets extra
            set params [list w $w l $l nf $nf botc 0 doports 0 {*}$extra]
            device [unique [core_net $side $inst]] sg13_lv_$type [core_x $side $x] $yn $params 0 comparator_
        }
        # PMOS
        foreach spec $core_pmos {
            lassign $spec inst type w l nf x cnets extra
            set params [list w $w l $l nf $nf botc 0 doports 0 {*}$extra]
            device [unique [core_net $side $inst]] sg13_lv_$type [core_x $side $x] $yp $params 0 comparator_
        }

        # vss drops of the pull-downs
        foreach x {0.31 2.99} {
            set xs [core_x $side $x]
            rect m1 [expr {$xs - 0.08}] $y_ntap [expr {$xs + 0.08}] [expr {$yn - 0.3}]
        }

        # sources and gates of the common-gate device
        foreach x {4.09 8.85} {
            core_stub core.below [core_net $side sn] [core_x $side $x] [expr {$yn - 0.1}]
        }
        foreach x {5.28 7.66} {
            core_stub core.below vcg [core_x $side $x] [expr {$yn + 1.625}]
        }
        set xt [core_x $side 9.3]
        kit_via 1 $xt $y_ntap
        core_stub core.below vss $xt $y_ntap

        # The latch node of a half (oa on the right) runs on h3 there and
        # the other on h2. Drains of xm3 and xmia join in their gap.
        hbar m2 [core_x $side 0.89] [core_x $side 2.21] [expr {$yn - 0.1}] 0.2
        foreach {x y_from yt} [list \
                1.55 [expr {$yn - 0.1}] $h3 \
                2.19 [expr {$yp - 0.1}] $h3 \
                2.75 [expr {$yp + 0.625}] $h2] {
            set xs [core_x $side $x]
            kit_via 2 $xs $y_from
            vbar m3 $xs $y_from $yt 0.2
            kit_via 2 $xs $yt
        }
        rect m3 [expr {[core_x $side 2.19] - 0.15}] [expr {$yp - 0.25}] \
            [expr {[core_x $side 2.19] + 0.15}] [expr {$yp + 0.45}]

        # gates of xm3 and xm5 out to their verticals
        set xj [core_x $side 0.9]
        set xa [core_x $side 0.5]
        set xb [core_x $side 1.045]
        rect m2 [expr {min($xa, $xb)}] [expr {$yn + 0.48}] [expr {max($xa, $xb)}] [expr {$yn + 0.77}]
        kit_via 2 $xj [expr {$yn + 0.625}]
        vbar m3 $xj [expr {$yn + 0.625}] $h2 0.2
        kit_via 2 $xj $h2
        hbar m2 [core_x $side 1.9] [core_x $side 2.75] [expr {$yp + 0.625}] 0.2

        # metal2 area at the narrow pads
        rect m2 [expr {[core_x $side 2.6] - 0.13}] [expr {$yn + 0.73}] \
            [expr {[core_x $side 2.6] + 0.13}] [expr {$yn + 1.29}]
        rect m2 [expr {[core_x $side 3.345] - 0.13}] [expr {$yp - 1.1}] \
            [expr {[core_x $side 3.345] + 0.13}] [expr {$yp - 0.54}]

        # dn: drain of xmcn, gate of xmia, precharge drain
        foreach {x y_from} [list 2.6 [expr {$yn + 0.875}] 6.47 [expr {$yn - 0.1}]] {
            set xs [core_x $side $x]
            kit_via 2 $xs $y_from
            vbar m3 $xs $y_from $h1 0.2
            kit_via 2 $xs $h1
        }
        set xs [core_x $side 3.345]
        set y_via [expr {$yp - 0.685}]
        rect m1 [expr {$xs - 0.15}] [expr {$yp - 0.835}] [expr {$xs + 0.15}] [expr {$yp - 0.135}]
        kit_via 1 $xs $y_via
        kit_via 2 $xs $y_via
        vbar m3 $xs $y_via $h1 0.2
        kit_via 2 $xs $h1
        hbar m2 [core_x $side 2.6] [core_x $side 6.47] $h1 0.2

        # t2 from xm5 to xmt2
        hbar m2 [core_x $side 0.51] [core_x $side 1.61] [expr {$yp - 0.1}] 0.2

        # vdd drops and tie of the precharge and xmt2
        set xs [core_x $side 3.855]
        rect m1 [expr {$xs - 0.15}] $y_ptap [expr {$xs + 0.15}] [expr {$yp - 0.135}]
        set xt [core_x $side 4.2]
        kit_via 1 $xt $y_ptap
        core_stub core.above vdd $xt $y_ptap

        # precharge gate
        core_stub core.above clk [core_x $side 3.6] [expr {$yp + 0.3}]
    }

    # Crossing of oa and ob at the axis: oa climbs from h2 to h3 at +0.3,
    # ob drops from h3 to h1 at -0.3 and passes under it to +0.9. Both nets
    # carry 5.7 um of metal2 and 2.55 um of it on h3, next to the PMOS row.
    hbar m2 [core_x -1 2.85] [core_x 1 0.3] $h2 0.2
    hbar m2 [core_x 1 0.3] [core_x 1 2.85] $h3 0.2
    # oa runs on 0.55 um past h3 here, against the longer crossing of ob, so
    # that the extracted oa and ob agree within 0.02 fF
    vbar m3 [core_x 1 0.3] $h2 [expr {$h3 + 0.55}] 0.2
    kit_via 2 [core_x 1 0.3] $h2
    kit_via 2 [core_x 1 0.3] $h3
    hbar m2 [core_x -1 2.85] [core_x -1 0.3] $h3 0.2
    vbar m3 [core_x -1 0.3] $h1 $h3 0.2
    kit_via 2 [core_x -1 0.3] $h3
    kit_via 2 [core_x -1 0.3] $h1
    hbar m2 [core_x -1 0.3] [core_x 1 0.9] $h1 0.2
    kit_via 2 [core_x 1 0.9] $h1
    hbar m2 [core_x 1 0.9] [core_x 1 2.85] $h2 0.2

    # xmt2, its t2 contacts bridged on metal3 over the vdd contact
    device [unique xmt2] sg13_lv_pmos $x_axis $yp [list w 1.0 l 0.13 nf 2 botc 0 doports 0 conn_gates 1] 0 comparator_
    foreach x {-0.51 0.51} {
        kit_via 2 [core_x 1 $x] [expr {$yp - 0.1}]
    }
    hbar m3 [core_x -1 0.51] [core_x 1 0.51] [expr {$yp - 0.1}] 0.2
    rect m1 [expr {$x_axis - 0.08}] $y_ptap [expr {$x_axis + 0.08}] [expr {$yp - 0.5}]
    rect m2 [expr {$x_axis - 0.355}] [expr {$yp + 0.48}] [expr {$x_axis + 0.355}] [expr {$yp + 0.77}]
    core_stub core.above clkb $x_axis [expr {$yp + 0.625}]

    # taps and well
    ptap [core_x -1 $core_half_width] [expr {$y_ntap - 0.08}] \
        [core_x 1 $core_half_width] [expr {$y_ntap + 0.08}]
    rect m1 [expr {[core_x -1 $core_half_width] - 0.05}] [expr {$y_ntap - 0.13}] \
        [expr {[core_x 1 $core_half_width] + 0.05}] [expr {$y_ntap + 0.13}]
    set p_half 4.5
    rect nsc [core_x -1 $p_half] [expr {$y_ptap - 0.08}] [core_x 1 $p_half] [expr {$y_ptap + 0.08}]
    rect nsd [expr {[core_x -1 $p_half] - 0.07}] [expr {$y_ptap - 0.15}] \
        [expr {[core_x 1 $p_half] + 0.07}] [expr {$y_ptap + 0.15}]
    rect m1 [expr {[core_x -1 $p_half] - 0.05}] [expr {$y_ptap - 0.13}] \
        [expr {[core_x 1 $p_half] + 0.05}] [expr {$y_ptap + 0.13}]
    rect nwell [expr {[core_x -1 $p_half] - 0.6}] [expr {$y_ptap - 0.6}] \
        [expr {[core_x 1 $p_half] + 0.6}] [expr {$yp + 1.0}]

    # upper band, then the isolating inverters mirrored above it
    set y_std [expr {$y_above + [band_height core.above] + 1.0}]
    foreach side {-1 1} {
        # SR latch gates back to back on the axis
        set flip [expr {$side < 0 ? "h" : 0}]
        place sg13g2_nand2_1 $x_axis $y_std $flip
        identify [core_net $side xsrp]
        foreach {x dy net} {0.475 1.685 outn 0.96 2.2 outp 1.435 1.685 setb} {
            set xs [core_x $side $x]
            set ys [expr {$y_std + $dy}]
            std_pin_via $xs $ys
            core_stub core.above [core_net $side $net] $xs $ys
        }

        # isolating inverter outside it
        place sg13g2_inv_1 [core_x $side 1.92] $y_std $flip
        identify [core_net $side xisa]

        # input from the xm5 drain on metal4
        set xd [core_x $side 2.19]
        set xa [on_grid [core_x $side 2.3875]]
        set ya [expr {$y_std + 1.685}]
        set yv [expr {$yp + 0.3}]
        vbar m3 $xd [expr {$yp - 0.1}] $yv 0.2
        kit_via 3 $xd $yv
        vbar m4 $xd $yv $ya 0.2
        rect m4 [expr {min($xd, $xa) - 0.2}] [expr {$ya - 0.2}] [expr {max($xd, $xa) + 0.2}] [expr {$ya + 0.2}]
        kit_via 3 $xa $ya
        kit_via 2 $xa $ya
        kit_via 1 $xa $ya
        rect m2 [expr {$xa - 0.13}] [expr {$ya - 0.28}] [expr {$xa + 0.13}] [expr {$ya + 0.28}]
        rect m3 [expr {$xa - 0.13}] [expr {$ya - 0.28}] [expr {$xa + 0.13}] [expr {$ya + 0.28}]

        # output down to the upper band
        set xy [core_x $side 2.89]
        set yy [expr {$y_std + 2.0}]
        std_pin_via $xy $yy
        core_stub core.above [core_net $side setb] $xy $yy
    }

    # The vss track is tied at both ends, so that it crosses both inputs.
    rect m1 [core_x -1 7.3] [expr {$y_std - 0.22}] [core_x 1 7.3] [expr {$y_std + 0.22}]
    rect m1 [core_x -1 6.72] [expr {$y_std + 3.56}] [core_x 1 6.72] [expr {$y_std + 4.0}]
    foreach side {-1 1} {
        kit_via 1 [core_x $side 7.0] $y_std
        core_stub core.above vss [core_x $side 7.0] $y_std
    }
    return [list $y_std [expr {$y_std + 3.78}]]
}

# ------------------------------------------------------------------------------
# MOS terminals, in row order
# ------------------------------------------------------------------------------

row_collect rowa $row_a
row_collect rowb $row_b
row_collect rowc $row_c
row_collect rowd $row_d
row_collect rowp $row_p
set tap_left [expr {$x_dev - 1.2}]
foreach row {rowa rowb rowc rowd} {
    band_add $row.below vss [expr {$tap_left + 0.3}]
}
band_add rowp.below vdd [expr {$tap_left + 0.3}]
core_collect

# ------------------------------------------------------------------------------
# Track order and shields
# ------------------------------------------------------------------------------

# In a band that carries matched pairs, the pairs' tracks lie between two
# grounded shield tracks (vss/0 and vss/1) in mirrored order, a1 a2 b2 b1,
# so that every coupling between them has its mirror image. The side that
# comes first alternates from band to band, since the far side's stubs are
# longer. The other tracks follow.
set pairs {oa ob dp dn sp sn outp outn dsp dsn inp inn}
set band_shields [dict create]
set flip 0
dict for {band nets} $band_nets {
    set first {}
    set second {}
    foreach {a b} $pairs {
        if {[lsearch -exact $nets $a] >= 0 && [lsearch -exact $nets $b] >= 0} {
            lappend first $a
            set second [linsert $second 0 $b]
        }
    }
    if {$first eq {}} {
        continue
    }
    set found [concat $first $second]
    if {$flip} {
        set found [lreverse $found]
    }
    set flip [expr {!$flip}]
    set order [concat vss/0 $found vss/1]
    foreach net $nets {
        if {[lsearch -exact $found $net] < 0} {
            lappend order $net
        }
    }
    dict set band_nets $band $order
    dict set band_shields $band [list {vss/0 vss/1} $found]
}

# ------------------------------------------------------------------------------
# Floorplan, from the bottom: resistor bank, four NMOS rows, the PMOS row,
# the latch core, standard cells, then both capacitors
# ------------------------------------------------------------------------------

set y 2.0
dict set band_y bank.below [list [expr {$y + [band_height bank.below]}] -1]
set y_bank_low [expr {$y + [band_height bank.below] + 0.8}]
set longest 0.0
foreach cell $bank_cells {
    set l [lindex $cell 2]
    if {$l > $longest} {
        set longest $l
    }
}
set y_head_top [expr {$y_bank_low + $longest + 0.56}]
dict set band_y bank.above [list [expr {$y_head_top + 1.0}] 1]
set y [expr {$y_head_top + 1.0 + [band_height bank.above] + 2.0}]

set row_right 0.0
foreach row [list $row_a $row_b $row_c $row_d $row_p] {
    set last [lindex $row end]
    set right [expr {[lindex $last 1] + [mos_width [lindex $last 0]] / 2.0}]
    if {$right > $row_right} {
        set row_right $right
    }
}
set tap_right [expr {$row_right + 0.5}]
lassign [row_draw rowa $row_a $y p $tap_left $tap_right] tap_a bottom_a top_a y
lassign [row_draw rowb $row_b [expr {$y + 0.5}] p $tap_left $tap_right] tap_b bottom_b top_b y
lassign [row_draw rowc $row_c [expr {$y + 0.5}] p $tap_left $tap_right] tap_c bottom_c top_c y
lassign [row_draw rowd $row_d [expr {$y + 0.5}] p $tap_left $tap_right] tap_d bottom_d top_d y
lassign [row_draw rowp $row_p [expr {$y + 1.0}] n $tap_left $tap_right] tap_p bottom_p top_p y
rect nwell [expr {$tap_left - 0.6}] [expr {$tap_p - 0.6}] [expr {$tap_right + 0.6}] [expr {$top_p + 0.6}]

lassign [core_draw [expr {$y + 1.0}]] y_latch y_latch_top
set y [expr {$y_latch_top + 0.5}]

set y [expr {$y + 0.5}]
dict set band_y std.below [list [expr {$y + [band_height std.below]}] -1]
set y_std [expr {$y + [band_height std.below] + 1.0}]
dict set band_y std.above [list [expr {$y_std + 3.78 + 1.0}] 1]
set y [expr {$y_std + 3.78 + 1.0 + [band_height std.above]}]

# supply rail of the isolating inverters
kit_via 1 $x_axis $y_latch_top
core_stub std.below vdd $x_axis $y_latch_top

# ------------------------------------------------------------------------------
# Resistor bank, drawn
# ------------------------------------------------------------------------------

proc head_pad {x y w} {
    set half [expr {max($w / 2.0, 0.25)}]
    rect m1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
}

set jumper_a {}
set jumper_b {}
foreach cell $bank_cells {
    lassign $cell inst w l nx xc xs top bottom
    set y_centre [expr {$y_head_top - 0.28 - $l / 2.0}]
    device [unique $inst] rppd $xc $y_centre [list w $w l $l nx $nx guard 0 bar 0 vias 0 doports 0] 0 comparator_
    set y_top [expr {$y_centre + $l / 2.0 + 0.28}]
    set y_low [expr {$y_centre - $l / 2.0 - 0.28}]
    foreach xh $xs {
        head_pad $xh $y_top $w
        head_pad $xh $y_low $w
    }

    # series jumpers
    for {set i 0} {$i < $nx - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set yj $y_low
        } else {
            set yj $y_top
        }
        rect m1 $xa [expr {$yj - 0.13}] $xb [expr {$yj + 0.13}]
    }

    # top terminal of the first segment
    set x_first [lindex $xs 0]
    set x_last [lindex $xs end]
    if {![string match j* $top]} {
        kit_via 1 $x_first $y_top
        set yt [track_y bank.above $top]
        vbar m2 $x_first $y_top [stub_y bank.above $top] 0.2
        kit_via 2 $x_first $yt
    }
    if {$bottom eq "jA"} {
        lappend jumper_a [list $x_last $y_low]
        continue
    }
    if {$bottom eq "jB"} {
        lappend jumper_b [list $x_last $y_low]
        continue
    }
    if {$nx % 2 == 0} {
        kit_via 1 $x_last $y_top
        set yt [track_y bank.above $bottom]
        vbar m2 $x_last $y_top [stub_y bank.above $bottom] 0.2
        kit_via 2 $x_last $yt
    } else {
        kit_via 1 $x_last $y_low
        set yt [track_y bank.below $bottom]
        vbar m2 $x_last [stub_y bank.below $bottom] $y_low 0.2
        kit_via 2 $x_last $yt
    }
}

# The inner pair (B) joins on metal1 and the outer pair (A) on metal2 over it.
lassign $jumper_b first second
rect m1 [lindex $first 0] [expr {[lindex $first 1] - 0.13}] [lindex $second 0] [expr {[lindex $first 1] + 0.13}]
lassign $jumper_a first second
kit_via 1 [lindex $first 0] [lindex $first 1]
kit_via 1 [lindex $second 0] [lindex $second 1]
hbar m2 [lindex $first 0] [lindex $second 0] [lindex $first 1] 0.2

# Magic leaves EXTBlock out of the GDS of rppd, so the bank is covered by one
# mask hint over every body and head.
set y_bank_bottom [expr {$y_head_top - 0.56 - $longest - 0.5}]
set extblock [list [expr {$x_dev - 0.5}] $y_bank_bottom [expr {$bank_right_edge + 0.5}] [expr {$y_head_top + 0.5}]]

# ------------------------------------------------------------------------------
# Standard cells, drawn
# ------------------------------------------------------------------------------

foreach item $std_cells {
    lassign $item inst cell flip x width pin_xy
    if {$flip} {
        place $cell [expr {$x + $width}] $y_std h
    } else {
        place $cell $x $y_std
    }
    identify $inst
    foreach pin $pin_xy {
        lassign $pin net px py
        set px [on_grid $px]
        set py [expr {$y_std + $py}]
        std_pin_via $px $py
        set yt [track_y std.below $net]
        vbar m2 $px [stub_y std.below $net] $py 0.2
        kit_via 2 $px $yt
    }
}

# rails join both groups and run on to the ties at the left end
rect m1 [expr {$std_tie_vss - 0.3}] [expr {$y_std - 0.22}] $std_right [expr {$y_std + 0.22}]
rect m1 [expr {$std_tie_vdd - 0.3}] [expr {$y_std + 3.56}] $std_right [expr {$y_std + 4.0}]
kit_via 1 $std_tie_vss $y_std
set yt [track_y std.below vss]
vbar m2 $std_tie_vss $yt $y_std 0.2
kit_via 2 $std_tie_vss $yt
kit_via 1 $std_tie_vdd [expr {$y_std + 3.78}]
set yt [track_y std.above vdd]
vbar m2 $std_tie_vdd [expr {$y_std + 3.78}] $yt 0.2
kit_via 2 $std_tie_vdd $yt

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Both bottom plates sit on vss, joined by one metal5 strap. Each top plate
# drops on TopMetal1 below its cap to a metal5 strap, which runs left to the
# net's spine under the caps.
set y_cap [expr {$y + 14.0}]
set cap_points {}
set x_cap [expr {$x_dev + 12.0}]
foreach {inst net drop} {xcvcg vcg 11.0 xcq q 12.5} {
    device [unique $inst] cap_cmim $x_cap $y_cap [list w 18 l 18 doports 0] 0 comparator_
    rect m6 [expr {$x_cap - 9.0}] [expr {$y_cap - 9.0}] [expr {$x_cap + 9.0}] [expr {$y_cap + 9.0}]
    set x_via [expr {$x_cap - 7.0}]
    set y_via [expr {$y_cap - $drop}]
    rect m6 [expr {$x_via - 0.82}] [expr {$y_via - 0.82}] [expr {$x_via + 0.82}] [expr {$y_cap - 8.0}]
    kit_via 5 $x_via $y_via 0.62
    rect m5 [expr {$x_via - 0.6}] [expr {$y_via - 0.6}] [expr {$x_via + 0.6}] [expr {$y_via + 0.6}]
    lappend cap_points [list $net $x_via $y_via]
    set x_cap [expr {$x_cap + 23.0}]
}
lappend cap_points [list vss [expr {$x_dev + 12.0}] [expr {$y_cap - 8.0}]]
lappend cap_points [list vss [expr {$x_dev + 35.0}] [expr {$y_cap - 8.0}]]

# ------------------------------------------------------------------------------
# Spines and tracks
# ------------------------------------------------------------------------------

# which bands each net appears in
set net_bands [dict create]
dict for {band nets} $band_nets {
    foreach net $nets {
        dict lappend net_bands $net $band
    }
}
foreach point $cap_points {
    dict lappend net_bands [lindex $point 0] cap
}
set spine_nets {}
dict for {net bands} $net_bands {
    if {[llength [lsort -unique $bands]] > 1 || [lsearch -exact $ports $net] >= 0} {
        if {![string match j* $net] && ![string match vss/* $net]} {
            lappend spine_nets $net
        }
    }
}

# Each spine sits near the terminals of its net, on a 0.6 um grid, and two
# spines share an x only where their heights do not overlap. The latch pairs
# are placed first, mirrored about the latch axis.
set net_xs [dict create]
set net_ys [dict create]
dict for {band taps} $band_taps {
    foreach tap $taps {
        lassign $tap net x
        dict lappend net_xs $net $x
        dict lappend net_ys $net [track_y $band $net]
    }
}
foreach point $cap_points {
    lassign $point net x y
    dict lappend net_xs $net $x
    dict lappend net_ys $net $y
}

proc median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

set placed {}
proc spine_free {x ylo yhi} {
    global placed spine_pitch
    foreach spine $placed {
        lassign $spine px plo phi
        if {abs($px - $x) < $spine_pitch - 0.01 && $ylo < $phi + 0.6 && $yhi > $plo - 0.6} {
            return 0
        }
    }
    return 1
}
proc spine_span {net} {
    global net_ys
    set ys [lsort -real [dict get $net_ys $net]]
    return [list [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]]
}
proc grid_x {x} {
    global spine_pitch
    return [expr {round($x / $spine_pitch) * $spine_pitch}]
}

# Spine slots about the axis: clkb on it and the pairs mirrored at fixed
# offsets, between two vss guard spines outside the latch core. Other spines
# keep 10.2 um off, clear of the core.
set spine_x [dict create]
set slots {sp 3.6 outp 1.2 dsp 4.8 inp 6.0}
set mirror {oa ob dp dn sp sn outp outn dsp dsn inp inn}
set guard_offsets {9.9}
set keep_out 10.2
dict set spine_x clkb $x_axis
lassign [spine_span clkb] lo hi
lappend placed [list $x_axis $lo $hi]
set guard_lo 1e9
set guard_hi -1e9
foreach {a offset} $slots {
    set b [dict get $mirror $a]
    foreach net [list $a $b] side {1 -1} {
        set x [expr {$x_axis + $side * $offset}]
        lassign [spine_span $net] lo hi
        if {![spine_free $x $lo $hi]} {
            error "spine slot of $net is taken"
        }
        dict set spine_x $net $x
        lappend placed [list $x $lo $hi]
        set guard_lo [expr {min($guard_lo, $lo)}]
        set guard_hi [expr {max($guard_hi, $hi)}]
    }
}
dict for {band item} $band_shields {
    foreach shield [lindex $item 0] {
        set yt [track_y $band $shield]
        set guard_lo [expr {min($guard_lo, $yt - 0.3)}]
        set guard_hi [expr {max($guard_hi, $yt + 0.3)}]
    }
}
set guard_xs {}
foreach offset $guard_offsets {
    lappend guard_xs [expr {$x_axis - $offset}] [expr {$x_axis + $offset}]
}
foreach x $guard_xs {
    lappend placed [list $x $guard_lo $guard_hi]
}

# the rest, longest first
set rest {}
foreach net $spine_nets {
    if {![dict exists $spine_x $net]} {
        lassign [spine_span $net] lo hi
        lappend rest [list $net [expr {$hi - $lo}]]
    }
}
foreach item [lsort -real -decreasing -index 1 $rest] {
    set net [lindex $item 0]
    lassign [spine_span $net] lo hi
    set x0 [grid_x [median [dict get $net_xs $net]]]
    for {set k 0} {$k < 80} {incr k} {
        foreach step [list $k [expr {-$k}]] {
            set x [expr {$x0 + $step * $spine_pitch}]
            if {abs($x - $x_axis) > $keep_out && [spine_free $x $lo $hi]} {
                dict set spine_x $net $x
                lappend placed [list $x $lo $hi]
                break
            }
        }
        if {[dict exists $spine_x $net]} {
            break
        }
    }
    if {![dict exists $spine_x $net]} {
        error "no room for the spine of $net"
    }
}

# The tracks of a pair in one band get the same extent, so that both nets
# carry the same wiring.
set spine_ys [dict create]
set spine_ends [dict create]
set guard_ys [dict create]
dict for {band taps} $band_taps {
    set reach [dict create]
    foreach tap $taps {
        lassign $tap net x
        dict lappend reach $net $x
    }
    dict for {net xs} $reach {
        if {[dict exists $spine_x $net]} {
            set xsp [dict get $spine_x $net]
            dict lappend reach $net $xsp
            kit_via 3 $xsp [track_y $band $net]
            dict lappend spine_ys $net [track_y $band $net]
        }
    }
    # the vss track reaches the guard spines that cross it
    if {[dict exists $reach vss]} {
        set yt [track_y $band vss]
        if {$yt > $guard_lo && $yt < $guard_hi} {
            foreach x $guard_xs {
                dict lappend reach vss $x
                kit_via 3 $x $yt
                dict lappend guard_ys $x $yt
            }
        }
    }
    set extent [dict create]
    dict for {net xs} $reach {
        set xs [lsort -real $xs]
        dict set extent $net [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach {a b} $pairs {
        if {[dict exists $extent $a] && [dict exists $extent $b]} {
            lassign [dict get $extent $a] a1 a2
            lassign [dict get $extent $b] b1 b2
            dict set extent $a [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            dict set extent $b [dict get $extent $a]
        }
    }
    dict for {net range} $extent {
        set yt [track_y $band $net]
        set x1 [expr {[lindex $range 0] - 0.15}]
        set x2 [expr {[lindex $range 1] + 0.15}]
        # a track of one point still needs the metal3 minimum area
        if {$x2 - $x1 < 0.6} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.3}]
            set x2 [expr {$middle + 0.3}]
        }
        hbar m3 $x1 $x2 $yt
    }

    # shields span every pair of the band and tie to the guards they cross
    if {[dict exists $band_shields $band]} {
        lassign [dict get $band_shields $band] shields found
        set x1 1e9
        set x2 -1e9
        foreach net [concat $found $guard_xs] {
            if {[string is double $net]} {
                set a $net
                set b $net
            } else {
                lassign [dict get $extent $net] a b
            }
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $b)}]
        }
        foreach shield $shields {
            set yt [track_y $band $shield]
            hbar m3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $yt
            set tied 0
            foreach x $guard_xs {
                if {$x >= $x1 && $x <= $x2 && $yt > $guard_lo && $yt < $guard_hi} {
                    kit_via 3 $x $yt
                    dict lappend guard_ys $x $yt
                    set tied 1
                }
            }
            if {!$tied} {
                error "shield $shield of $band reaches no guard"
            }
        }
    }
}

foreach x $guard_xs {
    set ys [lsort -real [dict get $guard_ys $x]]
    vbar m4 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.3
}

foreach point $cap_points {
    lassign $point net x y
    set xsp [dict get $spine_x $net]
    hbar m5 $xsp $x $y 0.4
    kit_via 4 $xsp $y
    dict lappend spine_ys $net $y
}

# the spines of a pair get the same height as well
dict for {a b} $mirror {
    if {[dict exists $spine_ys $a] && [dict exists $spine_ys $b]} {
        set both [concat [dict get $spine_ys $a] [dict get $spine_ys $b]]
        set ys [lsort -real $both]
        dict set spine_ends $a [list [lindex $ys 0] [lindex $ys end]]
        dict set spine_ends $b [list [lindex $ys 0] [lindex $ys end]]
    }
}
dict for {net ys} $spine_ys {
    set ys [lsort -real $ys]
    if {[dict exists $spine_ends $net]} {
        set ys [dict get $spine_ends $net]
    }
    set xsp [dict get $spine_x $net]
    vbar m4 $xsp [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.3
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net $ports {
    set ys [lsort -real [dict get $spine_ys $net]]
    set x [dict get $spine_x $net]
    set y [lindex $ys 0]
    pin $net m4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

extblock_hint {*}$extblock

save comparator
foreach cell [cellname list children comparator] {
    load $cell
    save $cell
}
load comparator
gds write comparator.gds
quit -noprompt

# ==============================================================================
# draw.tcl  Drawing procedures shared by the layout scripts
# ==============================================================================

set stdcell_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# ------------------------------------------------------------------------------
# Views and kit cells
# ------------------------------------------------------------------------------

# Views left by an earlier run would be read back and drawn over, so a
# script deletes its own views first. Other cells share the folder.
proc clear_views {cell} {
    foreach view [glob -nocomplain $cell.mag ${cell}_*.mag $cell.gds] {
        file delete $view
    }
}

# kit standard cells, read-only
proc read_stdcells {} {
    gds readonly true
    gds read $::stdcell_gds
}

# A kit cell's view is written only where no other script has written it,
# because every script reads it from the same kit GDS.
proc save_kit_views {top cells} {
    foreach cell $cells {
        if {![file exists $cell.mag]} {
            load $cell
            save $cell
        }
    }
    load $top
}

# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------

# microns on the 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# the same, with its unit
proc um {value} {
    return [on_grid $value]um
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wire with ends extended
proc hwire {layer x1 x2 y {w 0.3}} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# the same, vertical
proc vwire {layer x y1 y2 {w 0.3}} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# wire cut flush, centre snapped
proc hbar {layer x1 x2 y {w 0.3}} {
    set y [on_grid $y]
    set half [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# the same, vertical
proc vbar {layer x y1 y2 {w 0.3}} {
    set x [on_grid $x]
    set half [expr {$w / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# square about a point
proc square {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# pad of a named shape
proc pad {layer x y {shape v}} {
    switch -- $shape {
        v       { rect $layer [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}] }
        h       { rect $layer [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] }
        square  { square $layer $x $y 0.2 }
        default { error "pad shape $shape is not v, h or square" }
    }
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# 0.2 um cut alone
proc cut {level x y} {
    square via$level $x $y 0.1
}

# cut with both pads
proc via {level x y {lower v} {upper v}} {
    pad m$level $x $y $lower
    pad m[expr {$level + 1}] $x $y $upper
    cut $level $x $y
}

# The kit's via procedures read the box in internal units.
proc kit_via {level x y {size 0.2}} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    set saved [units]
    units internal
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sg13g2::via${level}_draw
    units {*}$saved
}

# Vias from metal $from up to metal $to, each cut drawn by $cut_proc. Pads
# go on every metal (all) or only on the inner ones (between), where the
# wires at the ends make the landings.
proc stack {from to x y {shape v} {pads all} {cut_proc cut}} {
    if {$pads ni {all between}} {
        error "stack pads $pads is not all or between"
    }
    for {set level $from} {$level < $to} {incr level} {
        $cut_proc $level $x $y
    }
    for {set level $from} {$level <= $to} {incr level} {
        if {$pads eq "all" || ($level > $from && $level < $to)} {
            pad m$level $x $y $shape
        }
    }
}

# ------------------------------------------------------------------------------
# Cells and ports
# ------------------------------------------------------------------------------

# child origin at (x, y)
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# A prefix renames the generated cell after its instance, so that one
# script's views can be told apart from another's in the build folder.
proc device {inst gen x y params {orient 0} {prefix {}}} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$params]
    if {$prefix ne {} && ![string match $prefix* $cell]} {
        cellname rename $cell $prefix$inst
        set cell $prefix$inst
    }
    place $cell $x $y $orient
    identify $inst
    return $cell
}

# port label over a box
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------------------
# Taps and mask hints
# ------------------------------------------------------------------------------

# The kit's tap procedure reads the box in microns.
proc ptap {x1 y1 x2 y2} {
    set saved [units]
    units microns
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
    units {*}$saved
}

# Magic writes rppd without EXTBlock, which the GDS needs, so a resistor
# cell carries it as a mask hint on the edit cell, given in microns.
proc extblock_hint {x1 y1 x2 y2} {
    set saved [units]
    units microns
    property MASKHINTS_EXTBLOCK "$x1 $y1 $x2 $y2"
    units {*}$saved
}

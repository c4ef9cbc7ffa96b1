# ==============================================================================
# clocking.tcl  Layout of the DAC pulse timing row
# ==============================================================================

source [file join [file dirname [info script]] draw.tcl]

clear_views clocking
drc off

# ------------------------------------------------------------------------------
# Row and tracks
# ------------------------------------------------------------------------------

set row_height       3.78
set rail_half        0.22

# metal3 tracks over the row, bottom first
set track_ys         {0.55 1.05 1.55 2.05 2.55 3.05}
set track_width      0.26
set track_gap        0.3

# metal2 stubs from the pins to the tracks
set stub_width       0.26
set stub_end         0.15
set stub_min         0.6

# Cells left to right. Each entry: instance, then pin and net pairs. RESET_B
# goes to vdd on the rail above it.
set row_cells {
    xdout  {A hq X dout}
    xdhzb  {A hqn X d_hrzb}
    xdhz   {A hq X d_hrz}
    xdrzb  {A outn X d_rzb}
    xdrz   {A outp X d_rz}
    xhreg  {D outp CLK ckn Q hq Q_N hqn RESET_B vdd}
    xereg  {D dither_en CLK ckn Q dither_en_q RESET_B vdd}
    xdreg  {D dither CLK ckn Q dither_q RESET_B vdd}
    xckn   {A clk Y ckn}
    xdl1   {A clk X ck1}
    xdl2   {A ck1 X ck2}
    xdl3   {A ck2 X ck3}
    xdl4   {A ck3 X ck4}
    xdl5   {A ck4 X ck5}
    xdl6   {A ck5 X ck6}
    xdl7   {A ck6 X ck7}
    xdl8   {A ck7 X ck8}
    xdl9   {A ck8 X ck9}
    xenrz  {A ck9 X en_rz}
    xenhz  {A ck9 Y en_hrz}
}

# Each instance's kit cell is taken from the schematic, so that a delay cell
# exchanged there for another of the same pins needs no edit here.
set schematic [file join [file dirname [file dirname [file normalize [info script]]]] \
    spice clocking.spice]
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    if {[regexp {^(x\w+)\s.*\s(sg13g2_\w+)\s*$} $line -> instance cell]} {
        set kit_cell($instance) $cell
    }
}
close $handle

# Cell widths and via points on the kit's metal1 pins, from the cell's
# origin. Each via sits inside a pin rectangle of the kit's LEF.
array set cell_width {
    sg13g2_buf_2          2.40
    sg13g2_inv_1          1.44
    sg13g2_inv_2          1.92
    sg13g2_dlygate4sd3_1  4.32
    sg13g2_dlygate4sd1_1  3.84
    sg13g2_dlygate4sd2_1  3.84
    sg13g2_dfrbp_1        13.92
}
array set pin_point {
    sg13g2_buf_2,A                {1.95 1.68}
    sg13g2_buf_2,X                {1.105 2.05}
    sg13g2_inv_1,A                {0.47 1.685}
    sg13g2_inv_1,Y                {0.97 2.3}
    sg13g2_inv_2,A                {0.445 1.685}
    sg13g2_inv_2,Y                {1.23 1.685}
    sg13g2_dlygate4sd3_1,A        {0.6 1.745}
    sg13g2_dlygate4sd3_1,X        {3.84 2.6}
    sg13g2_dlygate4sd1_1,A        {0.54 1.685}
    sg13g2_dlygate4sd1_1,X        {3.56 2.69}
    sg13g2_dlygate4sd2_1,A        {0.54 1.685}
    sg13g2_dlygate4sd2_1,X        {3.56 2.69}
    sg13g2_dfrbp_1,D              {0.43 1.48}
    sg13g2_dfrbp_1,RESET_B        {2.45 1.74}
    sg13g2_dfrbp_1,CLK            {6.72 1.68}
    sg13g2_dfrbp_1,Q_N            {11.53 2.2}
    sg13g2_dfrbp_1,Q              {13.35 2.6}
}

set ports {clk outp outn d_rz d_rzb d_hrz d_hrzb en_rz en_hrz dout dither dither_en
    dither_q dither_en_q}

# ------------------------------------------------------------------------------
# Metal2 stubs
# ------------------------------------------------------------------------------

# vertical metal2 from y1 to y2, long enough for the metal2 minimum area
proc stub {x y1 y2} {
    set low [expr {min($y1, $y2) - $::stub_end}]
    set high [expr {max($y1, $y2) + $::stub_end}]
    if {$high - $low < $::stub_min} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - $::stub_min / 2.0}]
        set high [expr {$middle + $::stub_min / 2.0}]
    }
    set half [expr {$::stub_width / 2.0}]
    rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

read_stdcells

load clocking
catch {cellname delete (UNNAMED)}
box values 0 0 0 0

set x 0.0
set net_points [dict create]
set kit_cells {}
foreach {instance pins} $row_cells {
    if {![info exists kit_cell($instance)]} {
        error "$instance is not in $schematic"
    }
    set cell $kit_cell($instance)
    place $cell $x 0
    if {$cell ni $kit_cells} {
        lappend kit_cells $cell
    }
    foreach {pin_name net} $pins {
        lassign $pin_point($cell,$pin_name) px py
        dict lappend net_points $net [list [expr {$x + $px}] $py]
    }
    set x [expr {$x + $cell_width($cell)}]
}
set row_width $x

# ------------------------------------------------------------------------------
# Reset pins
# ------------------------------------------------------------------------------

foreach point [dict get $net_points vdd] {
    lassign $point px py
    cut 1 $px $py
    cut 1 $px $row_height
    stub $px $py $row_height
}
dict unset net_points vdd

# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------

# Left-edge assignment: nets in order of their left end, each on the lowest
# track whose last segment ends far enough to the left.
set spans {}
dict for {net points} $net_points {
    set xs [lsort -real [lmap point $points {lindex $point 0}]]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    if {$right - $left < 0.6} {
        set right [expr {$left + 0.6}]
    }
    lappend spans [list $net $left $right]
}
set spans [lsort -real -index 1 $spans]

set track_ends [lrepeat [llength $track_ys] -1e9]
foreach span $spans {
    lassign $span net left right
    set chosen -1
    for {set track 0} {$track < [llength $track_ys]} {incr track} {
        if {[lindex $track_ends $track] + $track_gap <= $left} {
            set chosen $track
            break
        }
    }
    if {$chosen < 0} {
        error "no free track for $net"
    }
    lset track_ends $chosen $right
    set net_track($net) [list [lindex $track_ys $chosen] $left $right]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

set half_track [expr {$track_width / 2.0}]
dict for {net points} $net_points {
    lassign $net_track($net) ty left right
    rect m3 $left [expr {$ty - $half_track}] $right [expr {$ty + $half_track}]
    foreach point $points {
        lassign $point px py
        cut 1 $px $py
        cut 2 $px $ty
        stub $px $py $ty
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach net $ports {
    lassign $net_track($net) ty left right
    pin $net m3 $left [expr {$ty - $half_track}] [expr {$left + 0.4}] [expr {$ty + $half_track}]
}
rect m1 0 [expr {$row_height - $rail_half}] $row_width [expr {$row_height + $rail_half}]
rect m1 0 [expr {-$rail_half}] $row_width $rail_half
pin vdd m1 0 [expr {$row_height - $rail_half}] 1.0 [expr {$row_height + $rail_half}]
pin vss m1 0 [expr {-$rail_half}] 1.0 $rail_half

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

save clocking

save_kit_views clocking $kit_cells
gds write clocking.gds
quit -noprompt

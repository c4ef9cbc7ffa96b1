# ==============================================================================
# flow.tcl  OpenROAD flow of notch_tuner and its figures
# ==============================================================================

# tclsh runs the flow and prints the figures. ORFS sources this file again as
# its MAKE_TRACKS script, and openroad runs it with FLOW_WORK set to measure
# the routed block. Sourced from tclsh, it only defines its procedures.

set flow_dir [file dirname [file normalize [info script]]]

# Clocks of the activity run: eight blocks of 1024 samples and their squaring
set activity_clocks 8900

# ------------------------------------------------------------------------------
# Routing tracks
# ------------------------------------------------------------------------------

# The platform's own tracks miss the cells' 0.48 um by 0.42 um grid, which
# triples the time of pin access and detailed routing.
proc lay_tracks {} {
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    }
    make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
    make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
}

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {path} {
    if {![file readable $path]} { return "" }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-30 end] \n]
}

# A step's output goes to its log, which is shown only when the step fails
proc run_step {name log args} {
    if {[catch {exec {*}$args >& $log}]} {
        puts stderr [log_tail $log]
        fail "$name stopped, see $log"
    }
}

proc write_activity_bench {path vcd clocks} {
    set channel [open $path w]
    puts $channel [string map [list @VCD@ $vcd @CLOCKS@ $clocks] {
`timescale 1ns / 1ps
module activity_bench;
  logic        clk = 1'b0, rst_n = 1'b0, enable = 1'b0, bit_in = 1'b0;
  logic [15:0] noise = 16'h1D2C;
  logic [6:0]  code;
  logic        settled, dither, dither_en;

  always #31.25 clk = ~clk;

  notch_tuner tuner (
    .clk(clk), .rst_n(rst_n), .enable(enable), .bit_in(bit_in), .code_start(7'd64),
    .code(code), .settled(settled), .dither(dither), .dither_en(dither_en)
  );

  always @(posedge clk) begin
    noise  <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    bit_in <= noise[0];
  end

  initial begin
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    enable = 1'b1;
    $dumpfile("@VCD@");
    $dumpvars(1, tuner);
    repeat (@CLOCKS@) @(posedge clk);
    $finish;
  end
endmodule}]
    close $channel
}

proc run_flow {} {
    global flow_dir activity_clocks
    package require json
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        fail "FLOW_HOME does not name the flow folder of OpenROAD-flow-scripts"
    }
    set root [file dirname $flow_dir]
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set started [clock seconds]

    # Register activity of the RTL
    set bench [file join $work activity_bench.sv]
    set vcd   [file join $work notch_tuner.vcd]
    write_activity_bench $bench $vcd $activity_clocks
    run_step "the activity run" [file join $work activity.log] \
        iverilog -g2012 -I [file join $root rtl] -o [file join $work activity.vvp] \
        [file join $root rtl notch_tuner.sv] $bench
    run_step "the activity run" [file join $work activity.log] \
        vvp -n [file join $work activity.vvp]

    # Synthesis to detailed routing and fill
    run_step ORFS [file join $work orfs.log] \
        make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work NUM_CORES=2 route

    # Figures of the routed block
    set report_log [file join $work report.log]
    set ::env(FLOW_WORK) $work
    run_step "the report session" $report_log \
        openroad -no_init -no_splash -exit -threads 2 [file join $flow_dir flow.tcl]

    set figures [dict create]
    set metrics_path [file join $work logs ihp-sg13g2 notch_tuner base 5_2_route.json]
    if {[catch {
        set channel [open $metrics_path]
        set metrics [json::json2dict [read $channel]]
        close $channel
        dict set figures drc_violations [dict get $metrics detailedroute__route__drc_errors]
    } message]} {
        fail "no violation count of the detailed router in $metrics_path: $message"
    }
    set channel [open $report_log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^FIGURE (\S+) (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $channel

    set counts {drc_violations cell_count}
    set names  {setup_slack_ns hold_slack_ns drc_violations logic_power_mw cell_count cell_area_um2}
    foreach name $names {
        if {![dict exists $figures $name]} { fail "no $name in $report_log" }
        set value [dict get $figures $name]
        if {$name in $counts ? ![string is entier -strict $value] || $value < 0
                             : ![string is double -strict $value]} {
            fail "$name reads '$value'"
        }
    }
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
    puts stderr "flow: [expr {[clock seconds] - $started}] s"
}

# ------------------------------------------------------------------------------
# Figures of the routed block
# ------------------------------------------------------------------------------

# Toggles of every bit of the named words in a VCD, by bit name, and the
# clocks that it holds
proc read_toggles {path words} {
    set channel [open $path]
    set width   [dict create]
    set bits    [dict create]
    set last    [dict create]
    set toggles [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)\s*(?:\[(\d+)(?::(\d+))?\])?} \
                 $line -> size id name left right]} {
            if {$name ne "clk" && $name ni $words} continue
            if {$right eq ""} { set right $left }
            set step  [expr {$right < $left ? -1 : 1}]
            set names {}
            for {set index 0} {$index < $size} {incr index} {
                set bit [expr {$left eq "" ? $name : "$name\[[expr {$left + $step * $index}]\]"}]
                lappend names $bit
                dict set toggles $bit 0
            }
            dict set width $id $size
            dict set bits  $id $names
            continue
        }
        if {![regexp {^b([01xz]+)\s+(\S+)$} $line -> value id]
            && ![regexp {^([01xz])(\S+)$} $line -> value id]} continue
        if {![dict exists $width $id]} continue
        set size  [dict get $width $id]
        set pad   [expr {[string index $value 0] eq "1" ? "0" : [string index $value 0]}]
        set value [string repeat $pad [expr {$size - [string length $value]}]]$value
        if {[dict exists $last $id]} {
            set before [dict get $last $id]
            set index  0
            foreach bit [dict get $bits $id] {
                if {[string index $value $index] ne [string index $before $index]} {
                    dict incr toggles $bit
                }
                incr index
            }
        }
        dict set last $id $value
    }
    close $channel
    if {![dict exists $toggles clk]} { error "no clock in $path" }
    return [list $toggles [expr {[dict get $toggles clk] / 2}]]
}

proc report_figures {} {
    global flow_dir
    set work     $::env(FLOW_WORK)
    set results  [file join $work results ihp-sg13g2 notch_tuner base]
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]

    # Corners
    define_corners slow fast typical
    foreach {corner lib} {slow    sg13g2_stdcell_slow_1p08V_125C.lib
                          fast    sg13g2_stdcell_fast_1p32V_m40C.lib
                          typical sg13g2_stdcell_typ_1p20V_25C.lib} {
        read_liberty -corner $corner [file join $platform lib $lib]
    }
    read_db [file join $results 5_route.odb]
    read_sdc [file join $flow_dir notch_tuner.sdc]
    set_propagated_clock [all_clocks]

    # Parasitics of the routed wires
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
    write_spef [file join $work notch_tuner.spef]
    read_spef [file join $work notch_tuner.spef]

    # Slack
    set setup {}
    set hold  {}
    foreach corner {slow fast} {
        lappend setup [worst_slack -max -corner $corner]
        lappend hold  [worst_slack -min -corner $corner]
        report_checks -path_delay max -corner $corner -format full_clock_expanded
        report_checks -path_delay min -corner $corner -format full_clock_expanded
    }
    foreach slack [concat $setup $hold] {
        if {abs($slack) > 1e3} { error "no constrained path: slack $slack ns" }
    }
    puts "FIGURE setup_slack_ns [format %.3f [tcl::mathfunc::min {*}$setup]]"
    puts "FIGURE hold_slack_ns [format %.3f [tcl::mathfunc::min {*}$hold]]"

    # Power at typical. Each register toggles as in the activity run, bit_in
    # on half the clocks, the control inputs hold, and OpenSTA carries the
    # activity through the gates between registers.
    set registers [dict create]
    foreach register [all_registers -cells] {
        set bit [lindex [split [string map {\\ ""} [get_full_name $register]] \$] 0]
        dict set registers $bit $register
    }
    set words [lsort -unique [lmap bit [dict keys $registers] {regsub {\[\d+\]$} $bit ""}]]
    lassign [read_toggles [file join $work notch_tuner.vcd] $words] toggles clocks
    if {$clocks < 1000} { error "the activity run holds $clocks clocks" }
    set rates {}
    dict for {bit register} $registers {
        if {![dict exists $toggles $bit]} { error "register $bit is not in the activity run" }
        set rate [expr {double([dict get $toggles $bit]) / $clocks}]
        lappend rates $rate
        set_power_activity -pins [get_pins -of_objects $register -filter "direction == output"] \
            -activity $rate
    }
    set_power_activity -input_ports bit_in -activity 0.5
    set_power_activity -input_ports [list rst_n enable {code_start[*]}] -activity 0
    puts "activity: [dict size $registers] registers over $clocks clocks, mean\
          [format %.3f [expr "([join $rates +]) / [llength $rates]"]] toggles a clock"
    report_power -corner typical
    set power [lindex [sta::design_power [sta::find_scene typical]] 3]
    puts "FIGURE logic_power_mw [format %.4f [expr {$power * 1e3}]]"

    # Cells, fill left out
    set count 0
    set area  0
    set block [ord::get_db_block]
    set units [expr {double([$block getDbUnitsPerMicron])}]
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] eq "CORE_SPACER"} continue
        incr count
        set area [expr {$area + [$master getWidth] * [$master getHeight] / $units / $units}]
    }
    puts "FIGURE cell_count $count"
    puts "FIGURE cell_area_um2 [format %.0f $area]"
}

# ------------------------------------------------------------------------------
# Role
# ------------------------------------------------------------------------------

if {[info commands ::ord::get_db] ne ""} {
    if {[info exists ::env(FLOW_WORK)]} {
        report_figures
    } else {
        lay_tracks
    }
} elseif {[file normalize $::argv0] eq [file normalize [info script]]} {
    run_flow
}

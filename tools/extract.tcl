# ==============================================================================
# extract.tcl  Merges parallel MOS of an extracted netlist
# ==============================================================================

# tclsh tools/extract.tcl IN.spice OUT.spice, IN from signoff extract

set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/extract.tcl IN.spice OUT.spice"
    exit 2
}
lassign $argv in_path out_path

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

set channel [open $in_path]
set raw [split [string trimright [read $channel] \n] \n]
close $channel

# Continuation lines join their element
set lines {}
foreach line $raw {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# ------------------------------------------------------------------------------
# Group parallel fingers
# ------------------------------------------------------------------------------

# Fingers on the same nets with the same parameters become one device with m
# set to their count. They are not summed into w and ng, because PSP gives ng
# fingers of one device about 4% less gate-drain capacitance than the same
# fingers apart, which moved the resonator centre by 0.08%. The kit passes m
# to PSP as mult and scales mismatch by 1/sqrt(m). Every other element, each
# cmim unit above all, is copied, so that mismatch still draws once a unit.

set output  {}
set groups  [dict create]
set mos_in  0
set mos_out 0

foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match -nocase x* [lindex $words 0]] || [lsearch -exact $mos_models $model] < 0} {
        lappend output [list line $line]
        continue
    }
    incr mos_in
    lassign [lrange $words 0 4] name drain gate source bulk

    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
            error "$name: unexpected word $word"
        }
        dict set parameters [string tolower $key] $value
    }
    set count 1
    if {[dict exists $parameters m]} {
        set count [dict get $parameters m]
        if {![string is integer -strict $count]} {
            error "$name: m=$count is not a whole number"
        }
        dict unset parameters m
    }

    # The symmetric MOS is written with its ends in name order
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        foreach {one other} {as ad ps pd} {
            set swapped [dict create]
            foreach side [list $one $other] opposite [list $other $one] {
                if {[dict exists $parameters $side]} {
                    dict set swapped $opposite [dict get $parameters $side]
                }
            }
            dict unset parameters $one
            dict unset parameters $other
            set parameters [dict merge $parameters $swapped]
        }
    }

    set fixed {}
    foreach key [lsort [dict keys $parameters]] {
        lappend fixed $key=[dict get $parameters $key]
    }
    set key [list $model $drain $gate $source $bulk $fixed]

    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name $name count 0]
        lappend output [list mos $key]
    }
    dict set groups $key count [expr {[dict get $groups $key count] + $count}]
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

set channel [open $out_path.tmp w]
foreach item $output {
    lassign $item kind content
    if {$kind eq "line"} {
        if {[string match -nocase {*extracted by Magic*} $content]} {
            set content "$content, parallel MOS merged by tools/extract.tcl"
        }
        puts $channel $content
        continue
    }
    incr mos_out
    lassign $content model drain gate source bulk fixed
    set group [dict get $groups $content]
    set text "[dict get $group name] $drain $gate $source $bulk $model [join $fixed]"
    if {[dict get $group count] > 1} {
        append text " m=[dict get $group count]"
    }
    puts $channel $text
}
close $channel
file rename -force $out_path.tmp $out_path

puts "[file tail $out_path]: $mos_in MOS merged into $mos_out"

#!/usr/bin/env tclsh
# reset bench: outputs of the logic still unknown some reference cycles after reset in Icarus
# usage: tclsh benches/reset.tcl ?-top NAME? ?-clock NAME:NS ...? ?-reset NAME? ?-out DIR? ?-log FILE? ?SOURCE ...?

# reference cycles from the release of rst_n to the check, and cycles held in reset before it
set check_cycles 8
set hold_cycles 4

proc fail {message} {
    puts stderr "reset bench: $message"
    exit 1
}

# options
set top pll_ctrl
set clocks {}
set reset rst_n
set out ""
set log ""
set sources {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -top   { set top [lindex $argv [incr index]] }
        -clock { lappend clocks [lindex $argv [incr index]] }
        -reset { set reset [lindex $argv [incr index]] }
        -out   { set out [lindex $argv [incr index]] }
        -log   { set log [lindex $argv [incr index]] }
        default {
            if {[string match -* $word]} { fail "unknown option $word" }
            lappend sources $word
        }
    }
}
if {$clocks eq ""} {
    # fb_clk at a period that never lines up with ref_clk's
    set clocks {ref_clk:20 fb_clk:13.1}
}
if {$sources eq ""} {
    set sources [list rtl/pll_ctrl_pkg.sv]
    foreach path [lsort [glob -nocomplain rtl/*.sv]] {
        if {$path ne "rtl/pll_ctrl_pkg.sv"} { lappend sources $path }
    }
}
if {$out eq ""} {
    if {[info exists ::env(SIGNOFF_DIR)]} { set out $::env(SIGNOFF_DIR) } else { set out build/reset }
}
foreach path $sources {
    if {![file exists $path]} { fail "missing source $path" }
}

# ports of the top module, in order, as {direction name}
proc strip_comments {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    return $text
}

proc balanced {text start} {
    # text from the parenthesis at start to its partner, without either
    set depth 0
    for {set index $start} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$character eq "("} { incr depth }
        if {$character eq ")"} {
            incr depth -1
            if {$depth == 0} { return [list [string range $text [expr {$start + 1}] [expr {$index - 1}]] $index] }
        }
    }
    fail "unbalanced port list"
}

proc ports {sources top} {
    foreach path $sources {
        set stream [open $path]
        set text [strip_comments [read $stream]]
        close $stream
        if {![regexp -indices "\\mmodule\\s+$top\\M" $text found]} { continue }
        set rest [string range $text [expr {[lindex $found 1] + 1}] end]
        regsub {^\s*(import[^;]*;\s*)*} $rest "" rest
        if {[regexp {^\s*#\s*\(} $rest]} {
            set rest [string range $rest [lindex [balanced $rest [string first ( $rest]] 1]+1 end]
        }
        set open [string first ( $rest]
        if {$open < 0} { fail "no port list for $top in $path" }
        set list [lindex [balanced $rest $open] 0]
        set result {}
        set direction ""
        foreach item [split $list ,] {
            regsub -all {\[[^\]]*\]} $item " " item
            regsub {=.*$} $item "" item
            set item [string trim $item]
            if {[regexp {^(input|output|inout)\M} $item -> direction]} {}
            if {$direction eq ""} { fail "port '$item' of $top has no direction" }
            if {![regexp {([A-Za-z_][A-Za-z0-9_$]*)\s*$} $item -> name]} { fail "no port name in '$item'" }
            lappend result [list $direction $name]
        }
        return $result
    }
    fail "module $top not found in [join $sources]"
}

set port_list [ports $sources $top]
set outputs {}
foreach port $port_list {
    if {[lindex $port 0] ne "input"} { lappend outputs [lindex $port 1] }
}
if {$outputs eq ""} { fail "$top has no outputs" }

# testbench
proc testbench {top port_list clocks reset hold_cycles check_cycles} {
    set lines [list "`timescale 1ns/1ps" "module reset_bench;"]
    set first_clock ""
    foreach clock $clocks {
        lassign [split $clock :] name period
        if {![string is double -strict $period] || $period <= 0} { fail "bad clock $clock" }
        if {$first_clock eq ""} { set first_clock $name }
        lappend lines "  logic $name = 1'b0;" "  always #([expr {$period / 2.0}]) $name = ~$name;"
    }
    lappend lines "  logic $reset = 1'b0;"
    set connections {}
    foreach port $port_list {
        lassign $port direction name
        if {$direction eq "input"} {
            if {[lsearch -exact [concat [lmap clock $clocks {lindex [split $clock :] 0}] $reset] $name] >= 0} {
                lappend connections ".$name\($name\)"
            } else {
                lappend connections ".$name\('0\)"
            }
        } else {
            lappend connections ".$name\(\)"
        }
    }
    lappend lines "  $top dut ([join $connections {, }]);"
    lappend lines "  initial begin"
    lappend lines "    repeat ($hold_cycles) @(posedge $first_clock);"
    lappend lines "    @(negedge $first_clock) $reset = 1'b1;"
    lappend lines "    repeat ($check_cycles) @(posedge $first_clock);"
    lappend lines "    @(negedge $first_clock);"
    foreach port $port_list {
        lassign $port direction name
        if {$direction ne "input"} { lappend lines "    \$display(\"output $name %b\", dut.$name);" }
    }
    lappend lines "    \$display(\"reset bench done\");" "    \$finish;" "  end" "endmodule"
    return [join $lines \n]
}

if {$log eq ""} {
    foreach clock $clocks {
        set name [lindex [split $clock :] 0]
        if {[lsearch -exact [lmap port $port_list {lindex $port 1}] $name] < 0} { fail "$top has no clock $name" }
    }
    if {[lsearch -exact [lmap port $port_list {lindex $port 1}] $reset] < 0} { fail "$top has no reset $reset" }
    file mkdir $out
    set bench [file join $out reset_bench.sv]
    set stream [open $bench w]
    puts $stream [testbench $top $port_list $clocks $reset $hold_cycles $check_cycles]
    close $stream
    set compiled [file join $out reset_bench.vvp]
    if {[catch {exec iverilog -g2012 -o $compiled -s reset_bench {*}$sources $bench 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    set log [file join $out reset_bench.log]
    if {[catch {exec vvp -n $compiled > $log 2>@1} message]} {
        fail "vvp failed: $message"
    }
}

# count unknown bits in the log
if {![file exists $log]} { fail "no log $log" }
set stream [open $log]
set text [read $stream]
close $stream
if {![regexp -line {^reset bench done$} $text]} { fail "the simulation did not reach its check" }
set unknown 0
set bits 0
set named {}
foreach name $outputs {
    set found [regexp -all -line -inline "^output $name (\[01xzXZ\]+)\$" $text]
    if {[llength $found] != 2} { fail "no single value of output $name in $log" }
    set value [lindex $found 1]
    set width [string length $value]
    incr bits $width
    for {set position 0} {$position < $width} {incr position} {
        if {[string first [string index $value $position] xXzZ] >= 0} {
            incr unknown
            lappend named "$name\[[expr {$width - 1 - $position}]\]"
        }
    }
}
puts "reset_check_cycles = $check_cycles"
puts "output_bits = $bits"
puts "unknown_outputs = $unknown"

# CPU of this process and of the Icarus runs it waited for, from the kernel's own count
proc cpu_seconds {} {
    set stream [open /proc/self/stat]
    set text [read $stream]
    close $stream
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is integer -strict $value]} { fail "unreadable CPU time in /proc/self/stat" }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}
puts [format "cpu_s = %.2f" [cpu_seconds]]
if {$named ne ""} { puts "still unknown: [join $named {, }]" }

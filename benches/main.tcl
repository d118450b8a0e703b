#!/usr/bin/env tclsh
# Run one signoff bench at one corner, show its progress, and end with what held and what is not built yet.
# usage: tclsh benches/main.tcl CONFIG BENCH CORNER

proc usage {} {
    puts stderr "usage: tclsh benches/main.tcl CONFIG BENCH CORNER"
    exit 2
}

if {[llength $argv] != 3} { usage }
lassign $argv config bench corner

set name [file rootname [file tail $config]]
set log [file join build signoff "$name.sim.$bench" spec $bench $corner command.log]
set record [file join build main "$bench-$corner.txt"]
file mkdir [file dirname $record]

# pending rows of the configuration, by row name
set pending [dict create]
set stream [open signoff/pending]
foreach line [split [read $stream] "\n"] {
    if {[regexp {^\S+:spec:(\S+)\s+(.*)$} $line -> row reason]
        || [regexp {^\S+:goals:spec\.(\S+)\s+(.*)$} $line -> row reason]} {
        dict set pending $row $reason
    }
}
close $stream

puts "$bench at $corner: signoff sim $config $bench --corner $corner"
puts "progress from $log:"

# the bench's own progress lines, as signoff writes them to its log
set shown 0
proc show_progress {} {
    global log shown
    if {![file exists $log]} { return }
    set stream [open $log]
    set lines [split [read $stream] "\n"]
    close $stream
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    foreach line [lrange $lines $shown end] {
        puts "  | $line"
    }
    set shown [llength $lines]
}

# a log left by an earlier run would pass for this run's progress
file delete $log
set pipe [open [list | signoff sim $config $bench --corner $corner 2>@1] r]
fconfigure $pipe -blocking 0
set output ""
while {1} {
    append output [read $pipe]
    if {[eof $pipe]} { break }
    show_progress
    after 2000
}
fconfigure $pipe -blocking 1
set status 0
if {[catch {close $pipe} message options]} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        puts stderr "signoff sim did not run: $message"
        exit 1
    }
}
show_progress

set stream [open $record w]
puts -nonewline $stream $output
close $stream
puts ""
puts [string trimright $output]

# sort the rows by what signoff said of them
set held {}
set open {}
set missed {}
foreach line [split $output "\n"] {
    if {![regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status_words detail]} { continue }
    if {[string match "met*" $status_words]} {
        lappend held "$row: $detail"
    } elseif {[dict exists $pending $row]} {
        lappend open "$row: [dict get $pending $row]"
    } else {
        lappend missed "$row: $status_words, $detail"
    }
}

puts ""
puts "Summary of bench $bench at $corner"
if {[llength $held] == 0 && [llength $open] == 0 && [llength $missed] == 0} {
    puts "  signoff sim printed no row, so nothing was judged (exit status $status)"
    exit 1
}
foreach {title rows} [list "held" $held "not built or not met yet, listed in signoff/pending" $open \
                          "missed, and not in signoff/pending" $missed] {
    if {[llength $rows] == 0} { continue }
    puts "  $title:"
    foreach row $rows { puts "    $row" }
}
puts "  signoff sim's own output is kept in $record"
if {[llength $missed] > 0} {
    exit 1
}
if {$status != 0} {
    puts "  signoff sim exits $status while any row of the bench is unmeasured; every such row is pending above"
}
exit 0

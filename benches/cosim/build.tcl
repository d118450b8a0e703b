#!/usr/bin/env tclsh
# Compile mash111 for d_cosim with the word fixed: build.tcl OUTPUT NINT FRAC DITHER

if {[llength $argv] != 4} {
    puts stderr "usage: build.tcl OUTPUT NINT FRAC DITHER"
    exit 2
}
lassign $argv output nint frac dither

foreach {name value low high} [list NINT $nint 4 31 FRAC $frac 0 1048575 DITHER $dither 0 1] {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        puts stderr "$name = $value is not an integer from $low to $high"
        exit 2
    }
}

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
file mkdir [file dirname $output]

set command [list iverilog -g2012 -s mash_cosim_top \
    -P mash_cosim_top.NINT=$nint -P mash_cosim_top.FRAC=$frac -P mash_cosim_top.DITHER=$dither \
    -o $output [file join $root rtl mash111.sv] [file join $here mash_cosim_top.sv]]

if {[catch {exec {*}$command 2>@ stderr} message]} {
    puts stderr $message
    exit 1
}

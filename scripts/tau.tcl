#!/usr/bin/env tclsh
# Prints each channel's track time constant and the slowest channel's bandwidth from a step record.

source [file join [file dirname [info script]] measure.tcl]

if {$argc != 1} {
    puts stderr "usage: tau.tcl RECORD"
    exit 2
}
if {[catch {measure::tau_report [lindex $argv 0]} result]} {
    puts stderr "tau.tcl: $result"
    exit 1
}
measure::print $result

#!/usr/bin/env tclsh
# Prints SNDR, SFDR and each channel's untrimmed gain and offset from a record of held reads.

source [file join [file dirname [info script]] measure.tcl]

if {$argc != 1} {
    puts stderr "usage: sndr.tcl RECORD"
    exit 2
}
if {[catch {measure::sndr_report [lindex $argv 0]} result]} {
    puts stderr "sndr.tcl: $result"
    exit 1
}
measure::print $result

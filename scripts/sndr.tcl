#!/usr/bin/env tclsh
# Prints SNDR, SFDR and each channel's untrimmed gain and offset from a record of held reads.

source [file join [file dirname [info script]] measure.tcl]
measure::run_command sndr.tcl measure::sndr_report $argv

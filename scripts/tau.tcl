#!/usr/bin/env tclsh
# Prints each channel's track time constant and the slowest channel's bandwidth from a step record.

source [file join [file dirname [info script]] measure.tcl]
measure::run_command tau.tcl measure::tau_report $argv

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts files.tcl]
set cases [file join $here cases]
set work [makeDirectory files_work]

# WHOLE FILES

test write-read {a text without its last newline comes back unchanged} -body {
    set path [file join $work round.txt]
    files::write $path "first\nsecond"
    files::read $path
} -result "first\nsecond"

test read-missing {a missing file fails naming its path} -body {
    files::read [file join $work absent.txt]
} -returnCodes error -result "no readable file at [file join $work absent.txt]"

test read-folder {a folder in place of a file fails the same way} -body {
    files::read $work
} -returnCodes error -result "no readable file at $work"

test require-present {a readable file's path is returned} -body {
    files::require [file join $cases values_quoted.csv]
} -result [file join $cases values_quoted.csv]

# CSV TABLES

test values-quoted {a quoted field keeps its comma and the fields after it stay in place} -body {
    set rows [files::read_values [file join $cases values_quoted.csv]]
    list [llength $rows] [lindex $rows 1]
} -result {3 {row sigma_r where {ss_cold, sigma/mean of 30 samples} value 0.004733234780208461 unit {} netlist schematic}}

test values-plain {rows without quotes are read as they stand} -body {
    lmap row [files::read_values [file join $cases values_quoted.csv]] {dict get $row value}
} -result {77.2064 0.004733234780208461 76.8674}

test values-garbled {a line with six fields fails naming the file and line} -body {
    files::read_values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result "[file join $cases values_garbled.csv]:3: 6 fields where the header has 5: *"

test values-open-quote {a quote left open fails naming the file and line} -body {
    files::read_values [file join $cases values_open_quote.csv]
} -returnCodes error -match glob -result "[file join $cases values_open_quote.csv]:3: a quote is left open: *"

test values-header {a file with other columns fails} -body {
    set path [file join $work other.csv]
    files::write $path "row,item,value\nsndr,tt,77\n"
    files::read_values $path
} -returnCodes error -match glob -result {*other.csv:1: header row,item,value is not row,where,value,unit,netlist}

test values-empty {a file without a header fails} -body {
    set path [file join $work empty.csv]
    files::write $path "\n"
    files::read_values $path
} -returnCodes error -match glob -result {*empty.csv has no header}

test values-missing {a missing table fails naming its path} -body {
    files::read_values [file join $work absent.csv]
} -returnCodes error -result "no readable file at [file join $work absent.csv]"

cleanupTests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts plots.tcl]
set cases [file join $here cases]
set work [makeDirectory plots_runs]

# A run folder holding one case as its spec/values.csv
proc run_folder {name case} {
    global cases work
    set run [file join $work $name]
    file mkdir [file join $run spec]
    file copy -force [file join $cases $case] [file join $run spec values.csv]
    return $run
}

test values-quoted {the sample row's figure stays in its value column} -body {
    set row [lindex [plots::values [run_folder quoted values_quoted.csv]] 1]
    list [dict get $row row] [dict get $row where] [dict get $row value] [dict get $row netlist]
} -result {sigma_r {ss_cold, sigma/mean of 30 samples} 0.004733234780208461 schematic}

test values-garbled {a line with six fields fails naming the file and line} -body {
    plots::values [run_folder garbled values_garbled.csv]
} -returnCodes error -match glob -result {*garbled/spec/values.csv:3: 6 fields where the header has 5*}

test values-missing {a run without values.csv fails naming the path} -body {
    plots::values [file join $work absent]
} -returnCodes error -result "no readable file at [file join $work absent spec values.csv]"

cleanupTests

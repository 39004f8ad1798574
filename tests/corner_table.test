package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts corner_table.tcl]
set cases [file join $here cases]
set work [makeDirectory tables]

proc write {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc run {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

set limits [write limits.toml "\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"gap\"\nfigure = \"tau.gap_ps\"\nmin = 100\nunit = \"ps\"\n\n\[\[spec\]\]\nname = \"ripple\"\nfigure = \"stab.ripple_pct\"\nmax = 1 # percent\n"]

test table-rows {each value stands beside its own row's limit} -body {
    run [write values.csv "row,where,value,unit,netlist\ngap,ff_cold,240.3,ps,schematic\nripple,ff_cold temp=85,0.39,%,schematic\n"] $limits
} -match glob -result {0 {*| gap | ff_cold | 240.3 ps | at least 100 | schematic |*| ripple | ff_cold temp=85 | 0.39 % | at most 1 | schematic |}}

test table-quoted {a sample row's quoted corner keeps its comma} -body {
    run [file join $cases values_quoted.csv] [write sample_limits.toml "\[\[spec\]\]\nname = \"sndr\"\nmin = 48\nunit = \"dB\"\n\n\[\[spec\]\]\nname = \"sigma_r\"\nmax = 0.02\n"]
} -match glob -result {0 {*| sndr | tt | 77.2064 dB | at least 48 | schematic |*| sigma_r | ss_cold, sigma/mean of 30 samples | 0.004733234780208461  | at most 0.02 | schematic |*}}

test table-missing {a missing values file fails naming its path} -body {
    run [file join $work absent.csv] $limits
} -match glob -result "1 {*no readable file at [file join $work absent.csv]*}"

test table-not-number {a value that is not a number fails} -body {
    run [write garbled.csv "row,where,value,unit,netlist\ngap,tt,n/a,ps,schematic\n"] $limits
} -match glob -result {1 {*garbled.csv: row gap at tt has no number: n/a*}}

test table-fields {a line with six fields fails naming the file and line} -body {
    run [file join $cases values_garbled.csv] $limits
} -match glob -result {1 {*values_garbled.csv:3: 6 fields where the header has 5*}}

test table-unknown-row {a row in no configuration fails} -body {
    run [write unknown.csv "row,where,value,unit,netlist\nskew,tt,3,ps,schematic\n"] $limits
} -match glob -result {1 {*row skew is in no configuration*}}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts corner_table.tcl]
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

test table-missing {a missing values file fails} -body {
    run [file join $work absent.csv] $limits
} -match glob -result {1 {*no file at*}}

test table-garbled {a value that is not a number fails} -body {
    run [write garbled.csv "row,where,value,unit,netlist\ngap,tt,n/a,ps,schematic\n"] $limits
} -match glob -result {1 {*cannot read line*}}

test table-unknown-row {a row in no configuration fails} -body {
    run [write unknown.csv "row,where,value,unit,netlist\nskew,tt,3,ps,schematic\n"] $limits
} -match glob -result {1 {*row skew is in no configuration*}}

cleanupTests

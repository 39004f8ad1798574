package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] layout coupling.tcl]
set work [makeDirectory netlists]

# A sampler_array netlist with the given capacitor lines
proc netlist {name lines} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "* test netlist\n.subckt sampler_array in a0 a1 a2 a3 b0 b1 b2 b3 ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 vdd vss"
    puts $handle "X0 b0 a0 sky130_fd_pr__cap_mim_m3_1 l=9.2 w=9.2"
    foreach line $lines {
        puts $handle $line
    }
    puts $handle ".ends"
    close $handle
    return $path
}

proc run {path} {
    global script
    set status [catch {exec tclsh $script $path 2>@1} output]
    return [list $status $output]
}

# KNOWN ANSWERS

test coupling-known {2 fF from the input into b0 is the largest; own a, vss and other nets do not count} -body {
    run [netlist known.spice {"C0 b0 in 2e-15" "C1 b0 a0 30e-15" "C2 b2 vss 50e-15" "C3 a1 in 9e-15"}]
} -match glob -result {0 {*b_coupling_ff = 2.0000}}

test coupling-summed {two capacitors between b1 and b2 add up (0.5 and 0.3 fF)} -body {
    run [netlist summed.spice {"C0 b1 b2 0.5e-15" "C1 b2 b1 0.3e-15" "C2 b0 ck0 0.6e-15"}]
} -match glob -result {0 {*b_coupling_ff = 0.8000}}

test coupling-worst-first {the larger coupling listed first is found} -body {
    run [netlist first.spice {"C0 b3 ckb3 1.5e-15" "C1 b1 in 0.7e-15"}]
} -match glob -result {0 {*b3 to ckb3*b_coupling_ff = 1.5000}}

test coupling-worst-second {the larger coupling listed second, with the b node as second terminal, is found} -body {
    run [netlist second.spice {"C0 b1 in 0.7e-15" "C1 ckb3 b3 1.5e-15"}]
} -match glob -result {0 {*b3 to ckb3*b_coupling_ff = 1.5000}}

# BAD INPUT

test coupling-missing {a missing netlist fails} -body {
    run [file join $work absent.spice]
} -match glob -result {1 {*no netlist at*}}

test coupling-garbled {a capacitor value that is not a number fails} -body {
    run [netlist garbled.spice {"C0 b0 in 2x-15"}]
} -match glob -result {1 {*cannot read the value of C0*}}

test coupling-schematic {a netlist with no capacitor on a b node (not extracted) fails} -body {
    run [netlist schematic.spice {}]
} -match glob -result {1 {*not extracted*}}

test coupling-other-cell {a netlist without sampler_array fails} -body {
    set path [file join $work other.spice]
    set handle [open $path w]
    puts $handle ".subckt hold_buffer in out\nC0 in out 1e-15\n.ends"
    close $handle
    run $path
} -match glob -result {1 {*holds no sampler_array*}}

cleanupTests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts model_bench.tcl]

set work [makeDirectory model_records]
set levels {-0.5 -0.3333 -0.1667 0 0.1667 0.3333 0.5}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc cubic {coefficients x} {
    lassign $coefficients c0 c1 c2 c3
    expr {$c0 + $c1 * $x + $c2 * $x * $x + $c3 * $x * $x * $x}
}

# A levels record with one cubic a channel, instants one period apart from channel k's slot,
# and reads at 0 V three periods before the staircase.
proc levels_record {name per_channel {zero {}}} {
    global work levels
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "levels [join $levels]"
    set zero_reads {}
    set zero_instants {}
    set channel 0
    foreach coefficients $per_channel {
        set reads [lmap x $levels {format %.12g [cubic $coefficients $x]}]
        set instants {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lappend instants [format %.12g [expr {83e-9 + $channel * 2.5e-9 + $index * 10e-9}]]
        }
        puts $handle "channel$channel [join $reads]\ninstants$channel [join $instants]"
        lappend zero_reads [expr {$zero eq "" ? [lindex $coefficients 0] : [lindex $zero $channel]}]
        lappend zero_instants [format %.12g [expr {53e-9 + $channel * 2.5e-9}]]
        incr channel
    }
    puts $handle "zero [join $zero_reads]\nzero_instants [join $zero_instants]"
    close $handle
    return $path
}

proc run_script {script args} {
    global scripts
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        tclsh [file join $scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

# LEVEL FIT KNOWN ANSWERS

test fit-cubic-known {a planted cubic is recovered term by term} -body {
    set coefficients {-0.012 0.87 0.004 -0.05}
    set fit [model_fit::cubic_fit $levels [lmap x $levels {cubic $coefficients $x}]]
    lmap value $fit expected $coefficients {near $value $expected 1e-9}
} -result {1 1 1 1}

test fit-transfer-known {gain, offset and a3 = c3 / c1 of a compressive cubic, with their signs} -body {
    set coefficients {-0.012 0.87 0.004 -0.05}
    set transfer [model_fit::transfer [model_fit::cubic_fit $levels [lmap x $levels {cubic $coefficients $x}]]]
    list [near [dict get $transfer gain] 0.87 1e-9] [near [dict get $transfer offset] -0.012 1e-9] \
        [near [dict get $transfer a3] [expr {-0.05 / 0.87}] 1e-9] [near [dict get $transfer c2] 0.004 1e-9]
} -result {1 1 1 1}

test fit-record-channels {each channel's own cubic comes back under its own number} -body {
    set result [model_fit::levels_report [levels_record four.txt {
        {0.0001 0.8289 0.0002 -0.0018}
        {-0.0002 0.8291 0.0003 -0.0024}
        {0.0003 0.4145 0.0001 0.0012}
        {-0.0004 0.8293 -0.0002 -0.0033}}]]
    list [near [dict get $result gain0] 0.8289 1e-9] [near [dict get $result gain2] 0.4145 1e-9] \
        [near [dict get $result c0_1_mv] -0.2 1e-6] [near [dict get $result c0_3_mv] -0.4 1e-6] \
        [near [dict get $result a3_2] [expr {0.0012 / 0.4145}] 1e-8] [near [dict get $result a3_3] [expr {-0.0033 / 0.8293}] 1e-8] \
        [near [dict get $result c2_3] -0.0002 1e-9]
} -result {1 1 1 1 1 1 1}

test fit-offset-from-zero {the offsets are the reads at 0 V, not the fit's constant term} -body {
    set result [model_fit::levels_report [levels_record zero.txt {
        {0.0001 0.8289 0 0} {0.0001 0.8289 0 0} {0.0001 0.8289 0 0} {0.0001 0.8289 0 0}} {0.00002 -0.00003 0.00001 -0.00004}]]
    list [near [dict get $result offset0_mv] 0.02 1e-9] [near [dict get $result offset1_mv] -0.03 1e-9] \
        [near [dict get $result offset3_mv] -0.04 1e-9] [near [dict get $result c0_2_mv] 0.1 1e-6]
} -result {1 1 1 1}

test fit-falling {an output that falls with the input fails} -body {
    model_fit::levels_report [levels_record falling.txt {{0 0.83 0 0} {0 0.83 0 0} {0 -0.83 0 0} {0 0.83 0 0}}]
} -returnCodes error -match glob -result {*does not rise with the input*}

test fit-repeated-levels {levels that cannot separate the terms fail} -body {
    model_fit::cubic_fit {0.1 0.1 0.1 0.2 0.2 0.2 0.2} {0.08 0.08 0.08 0.16 0.16 0.16 0.16}
} -returnCodes error -match glob -result {*singular*}

# DELAY FROM THE INSTANTS

test delay-unequal {each channel's delay from the source edge (n x 2.5 ns + 25 ps) that ends its slot} -body {
    set delays [model_fit::delays {13.0115e-9 15.5510e-9 17.9952e-9 20.5200e-9}]
    lmap delay $delays expected {486.5 526.0 470.2 495.0} {near [expr {$delay * 1e12}] $expected 1e-6}
} -result {1 1 1 1}

test delay-unequal-reversed {the same delays in the other order} -body {
    set delays [model_fit::delays {13.0200e-9 15.4952e-9 18.0510e-9 20.5115e-9}]
    lmap delay $delays expected {495.0 470.2 526.0 486.5} {near [expr {$delay * 1e12}] $expected 1e-6}
} -result {1 1 1 1}

test delay-out-of-slot {a channel that samples in another channel's slot fails} -body {
    model_fit::delays {13.0115e-9 15.5510e-9 15.6e-9 20.5200e-9}
} -returnCodes error -match glob -result {*channel 2 samples*not in the next slots*}

test delay-count {three instants fail} -body {
    model_fit::delays {13.0115e-9 15.5510e-9 17.9952e-9}
} -returnCodes error -match glob -result {*3 sampling instants, not 4*}

# STEADY DELAYS

test steady-delays-known {the tau record's steady delays come back in channel order} -body {
    model_fit::steady_delays [dict create steady_delays {4.83105e-10 4.8313e-10 4.83155e-10 4.83165e-10}] tau.txt
} -result {4.83105e-10 4.8313e-10 4.83155e-10 4.83165e-10}

test steady-delays-missing {a tau record without the steady line fails} -body {
    model_fit::steady_delays [dict create instants {1.3e-8 1.55e-8 1.8e-8 2.05e-8}] tau.txt
} -returnCodes error -match glob -result {*has no steady_delays line*}

test steady-delays-count {three steady delays fail} -body {
    model_fit::steady_delays [dict create steady_delays {4.8e-10 4.8e-10 4.8e-10}] tau.txt
} -returnCodes error -match glob -result {*holds 3 values, not 4*}

test steady-delays-absolute {an absolute instant in place of a delay fails} -body {
    model_fit::steady_delays [dict create steady_delays {4.8e-10 4.8e-10 1.80116e-08 4.8e-10}] tau.txt
} -returnCodes error -match glob -result {*channel 2's steady delay*outside its slot*}

# LEVELS RECORD BAD INPUT

test levels-missing-file {a missing record fails} -body {
    model_fit::levels_report [file join $work none.txt]
} -returnCodes error -match glob -result {*no readable file at*}

test levels-garbled {a non-number in a channel line fails} -body {
    model_fit::levels_report [file join $cases model_levels_garbled.txt]
} -returnCodes error -match glob -result {*not a number: 0.41429six*}

test levels-missing-channel {a record without channel 2 fails} -body {
    model_fit::levels_report [file join $cases model_levels_no_channel.txt]
} -returnCodes error -match glob -result {*has no channel2 line*}

test levels-short {a channel with a read missing fails} -body {
    model_fit::levels_report [file join $cases model_levels_short.txt]
} -returnCodes error -match glob -result {*channel3 holds 6 values for 7 levels*}

test levels-stale-instant {a read whose instant repeats the one before (a failed measure) fails} -body {
    model_fit::levels_report [file join $cases model_levels_stale_instant.txt]
} -returnCodes error -match glob -result {*channel 1's reads 2 and 3 lie 0 ns apart, not whole periods*}

test levels-no-zero {a record without the reads at 0 V fails} -body {
    model_fit::levels_report [file join $cases model_levels_no_zero.txt]
} -returnCodes error -match glob -result {*has no zero line*}

# DECKS AND LOGS

test rig-text {circuit includes go, the rig include is made absolute, the run's netlist comes first} -body {
    set text [model_bench::rig_text ".include ../circuits/track_hold.spice\n.include ../circuits/sampler_array.spice\n.include rig.inc\nvtm tm_src 0 0\nxdut a b track_hold\n" \
        /project/benches /run/header.spice /run/cells.spice /project/circuits/track_hold.spice]
    split [string trim $text] \n
} -result {{.include /run/header.spice} {.include /run/cells.spice} {.include /project/circuits/track_hold.spice} {.include /project/benches/rig.inc} {vtm tm_src 0 0} {xdut a b track_hold}}

test rig-text-unknown-include {an include form the rig cannot place fails} -body {
    model_bench::rig_text ".lib models.lib tt\nxdut a b track_hold\n" /project/benches /run/h /run/n /project/circuits/track_hold.spice
} -returnCodes error -match glob -result {*cannot place the include line*}

test deck-corner-last {the corner's parameters land after the deck's own, ahead of .end} -body {
    set text [model_bench::deck_text "* title\n.param vdd=1.8\n.control\nrun\n.endc\n.end\n" \
        "* ss\n.include models.spice\n.temp -40\n.param vdd=1.62\n"]
    lrange [split [string trim $text] \n] end-1 end
} -result {{.param vdd=1.62} .end}

test deck-no-end {a deck without .end fails} -body {
    model_bench::deck_text "* title\n.param vdd=1.8\n" ".param vdd=1.62\n"
} -returnCodes error -match glob -result {*does not close with .end*}

test log-failed-measure {a failed measure in a log fails} -body {
    model_bench::check_log [file join $cases model_log_measure.txt]
} -returnCodes error -match glob -result {*Error: measure  falln*}

test log-timestep {an aborted transient fails} -body {
    model_bench::check_log [file join $cases model_log_timestep.txt]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-clean {a clean log passes} -body {
    model_bench::check_log [file join $cases model_log_clean.txt]
} -result {}

# THE MODEL'S RECORD

test model-record-channels {the testbench reads every channel in order: planted offsets and gains come back per channel} -body {
    set directory [makeDirectory model_run]
    set parameters [dict create]
    foreach channel {0 1 2 3} offset {0.001 -0.002 0.003 -0.004} gain {1.0 0.99 1.0 1.02} {
        dict set parameters TAU$channel 1e-13
        dict set parameters OFFSET$channel $offset
        dict set parameters GAIN$channel $gain
    }
    set result [measure::sndr_report [model_bench::run_model $directory $parameters]]
    list [near [dict get $result offset0_mv] 1.0 1e-6] [near [dict get $result offset1_mv] -2.0 1e-6] \
        [near [dict get $result offset3_mv] -4.0 1e-6] [near [dict get $result gain1] 0.99 1e-6] \
        [near [dict get $result gain3] 1.02 1e-6]
} -result {1 1 1 1 1}

test command-outside-signoff {the command fails without signoff's environment} -body {
    run_script model_bench.tcl
} -match glob -result {1 {*SIGNOFF_DIR is not set*}}

cleanupTests

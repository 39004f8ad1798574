package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts tester.tcl]

# RECORD BUILDER

set pi [expr {acos(-1.0)}]
set work [makeDirectory tester_records]

# A record of 32 periods of a 196.875 MHz tone, 0.5 V peak, source phase 0.3 rad. Channel k
# samples delays_k (s) after its instant, which lies stagger * k after the period's edge, and
# reads through its gain and offset. order lists the channel whose read fills each place in a
# period; sign -1 inverts every read. With settling N, channel 0 starts at half its gain and
# recovers with a time constant of N periods. memory m leaves m of the window before in each
# read, the driver's reset level (0) in the first.
proc tester_record {name delays args} {
    global pi work
    set options [dict merge {absolute 300e-12 gains {0.9 0.92 0.88 0.91} offsets {0.002 -0.001 0.0 0.003}
        stagger 0 periods 32 announced 128 channels 4 order {0 1 2 3} sign 1 bias 1.1417
        origin 62e-9 jitter 0 skip {} count -1 settling 0 memory 0} $args]
    dict with options {}
    set fin 196.875e6
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "fin $fin\namplitude 0.5\nphase 0.3\nstagger $stagger\nperiod 10e-9\nchannels $channels"
    puts $handle "reads $announced\norigin $origin\nbias_vcm $bias\nread_cm 0.45"
    set written 0
    for {set period 0} {$period < $periods} {incr period} {
        set offset [expr {0.525e-9 + ($period == 7 ? $jitter : 0.0)}]
        if {$period ni $skip} {
            puts $handle [format "edge%d %.12g" $period $offset]
        }
        set edge [expr {$origin + $period * 10e-9 + $offset}]
        set previous 0.0
        foreach channel $order {
            set instant [expr {$edge + $channel * $stagger + $absolute + [lindex $delays $channel]}]
            set gain [lindex $gains $channel]
            if {$channel == 0 && $settling > 0} {
                set gain [expr {$gain * (1.0 - 0.5 * exp(-$period / double($settling)))}]
            }
            set value [expr {$sign * $gain * 0.5 * sin(2 * $pi * $fin * $instant + 0.3) + [lindex $offsets $channel]}]
            set value [expr {(1.0 - $memory) * $value + $memory * $previous}]
            set previous $value
            if {$count < 0 || $written < $count} {
                puts $handle [format %.12g $value]
                incr written
            }
        }
    }
    close $handle
    return $path
}

proc run_script {script args} {
    global scripts
    set status [catch {exec tclsh [file join $scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc delays_of {result} {
    lmap channel {0 1 2 3} {format %.3f [dict get $result delay${channel}_ps]}
}

# KNOWN ANSWERS

test tester-known {delays of +30, -10, -5 and -15 ps come back within 0.01 ps} -body {
    set result [tester::delays [tester_record known.txt {30e-12 -10e-12 -5e-12 -15e-12}]]
    list [near [dict get $result delay0_ps] 30.0 0.01] [near [dict get $result delay1_ps] -10.0 0.01] \
        [near [dict get $result delay2_ps] -5.0 0.01] [near [dict get $result delay3_ps] -15.0 0.01] \
        [near [dict get $result absolute_ps] 300.0 0.01]
} -result {1 1 1 1 1}

test tester-known-reversed {the same delays in the other channel order} -body {
    delays_of [tester::delays [tester_record reversed.txt {-15e-12 -5e-12 -10e-12 30e-12}]]
} -result {-15.000 -5.000 -10.000 30.000}

test tester-relative-to-mean {delays that do not sum to zero are taken against their mean} -body {
    set result [tester::delays [tester_record unbalanced.txt {4e-12 0 0 0}]]
    list [near [dict get $result delay0_ps] 3.0 0.01] [near [dict get $result delay2_ps] -1.0 0.01] \
        [near [dict get $result absolute_ps] 301.0 0.01]
} -result {1 1 1}

test tester-staggered {a normal-mode record, channel k k slots after channel 0, gives the same delays} -body {
    delays_of [tester::delays [tester_record staggered.txt {30e-12 -10e-12 -5e-12 -15e-12} stagger 2.5e-9]]
} -result {30.000 -10.000 -5.000 -15.000}

test tester-sub-picosecond {a 0.3 ps delay beside three equal channels is resolved to 0.01 ps} -body {
    set result [tester::delays [tester_record small.txt {0.3e-12 0 0 0}]]
    list [near [dict get $result delay0_ps] 0.225 0.01] [near [dict get $result delay1_ps] -0.075 0.01]
} -result {1 1}

test tester-gain-offset {gain and offset are each channel's own} -body {
    set result [tester::delays [tester_record gains.txt {0 0 0 0}]]
    list [near [dict get $result gain2] 0.88 1e-6] [near [dict get $result gain3] 0.91 1e-6] \
        [near [dict get $result offset3_mv] 3.0 1e-6] [near [dict get $result offset1_mv] -1.0 1e-6]
} -result {1 1 1 1}

test tester-residual-clean {reads of a steady tone leave no residual} -body {
    set result [tester::delays [tester_record clean.txt {30e-12 -10e-12 -5e-12 -15e-12}]]
    near [dict get $result residual_pct] 0.0 1e-6
} -result 1

test tester-residual-settling {channel 0 recovering over the first periods leaves a residual and moves its delay} -body {
    set result [tester::delays [tester_record settling.txt {0 0 0 0} settling 3]]
    list [expr {[dict get $result residual_pct] > 1}] [expr {abs([dict get $result delay0_ps]) > 1}]
} -result {1 1}

# AGAINST THE REFERENCE

test tester-agrees {equal delays in both records give a ratio of 0} -body {
    set delays {30e-12 -10e-12 -5e-12 -15e-12}
    set result [tester::compare [tester_record agree_t.txt $delays] [tester_record agree_r.txt $delays stagger 2.5e-9]]
    near [dict get $result delay_err_ratio] 0.0 1e-6
} -result 1

test tester-worst-late-channel {the worst ratio is found in channel 2 (errors +0.6, -0.2, -0.2, -0.2 ps)} -body {
    set reference {30e-12 -10e-12 -5e-12 -15e-12}
    set tester {30.6e-12 -10.2e-12 -5.2e-12 -15.2e-12}
    set result [tester::compare [tester_record late_t.txt $tester] [tester_record late_r.txt $reference stagger 2.5e-9]]
    list [dict get $result worst_channel] [near [dict get $result delay_err_ratio] 0.2 1e-6] \
        [near [dict get $result difference0_ps] 0.6 1e-6]
} -result {2 1 1}

test tester-worst-early-channel {the worst ratio is found in channel 1 with the channels reversed} -body {
    set reference {-15e-12 -5e-12 -10e-12 30e-12}
    set tester {-15.2e-12 -5.2e-12 -10.2e-12 30.6e-12}
    set result [tester::compare [tester_record early_t.txt $tester] [tester_record early_r.txt $reference stagger 2.5e-9]]
    list [dict get $result worst_channel] [near [dict get $result delay_err_ratio] 0.2 1e-6]
} -result {1 1}

test tester-floor {below 1 ps of reference delay the 0.2 ps floor holds: 0.15 ps off gives 0.75} -body {
    set reference {0.5e-12 -0.5e-12 1e-12 -1e-12}
    set tester {0.65e-12 -0.55e-12 0.95e-12 -1.05e-12}
    set result [tester::compare [tester_record floor_t.txt $tester] [tester_record floor_r.txt $reference stagger 2.5e-9]]
    list [dict get $result worst_channel] [near [dict get $result delay_err_ratio] 0.75 1e-6]
} -result {0 1}

test tester-twice-the-delays {delays twice the reference's fail the row} -body {
    set reference {3e-12 -1e-12 -0.5e-12 -1.5e-12}
    set tester {6e-12 -2e-12 -1e-12 -3e-12}
    set result [tester::compare [tester_record double_t.txt $tester] [tester_record double_r.txt $reference stagger 2.5e-9]]
    expr {[dict get $result delay_err_ratio] > 1}
} -result 1

test tester-swapped-order {channels 1 and 2 swapped in the tester record fail the row} -body {
    set delays {30e-12 -10e-12 -5e-12 -15e-12}
    set result [tester::compare [tester_record swap_t.txt $delays order {0 2 1 3}] [tester_record swap_r.txt $delays stagger 2.5e-9]]
    list [expr {[dict get $result delay_err_ratio] > 1}] [dict get $result worst_channel]
} -result {1 2}

test tester-memory-small {2.5 % of the window before, as the test path leaves at tt, keeps a mismatch sample within its row} -body {
    set delays {3e-12 -1e-12 -0.5e-12 -1.5e-12}
    set result [tester::compare [tester_record memory_t.txt $delays memory 0.025] [tester_record memory_r.txt $delays stagger 2.5e-9]]
    list [expr {[dict get $result delay_err_ratio] < 1}] [expr {[dict get $result delay_err_ratio] > 0.1}]
} -result {1 1}

test tester-memory-large {25 % of the window before, as the first test driver left, fails the row} -body {
    set delays {30e-12 -10e-12 -5e-12 -15e-12}
    set result [tester::compare [tester_record memory_big_t.txt $delays memory 0.25] [tester_record memory_big_r.txt $delays stagger 2.5e-9]]
    expr {[dict get $result delay_err_ratio] > 1}
} -result 1

# BAD INPUT

test tester-flipped-sign {an inverted record lies half a period from the source and fails} -body {
    tester::delays [tester_record flipped.txt {30e-12 -10e-12 -5e-12 -15e-12} sign -1]
} -returnCodes error -match glob -result {*channel 0 lies *ps from the source, beyond 846.6 ps*}

test tester-truncated {a record cut short of its announced reads fails} -body {
    run_script tester.tcl [tester_record truncated.txt {0 0 0 0} count 127]
} -match glob -result {1 {*holds 127 reads, not the 128 that its header announces*}}

test tester-missing-edge {a record without one period's edge fails} -body {
    run_script tester.tcl [tester_record skipped.txt {0 0 0 0} skip {12}]
} -match glob -result {1 {*has no edge12 line*}}

test tester-not-consecutive {a period that starts 10 ns late breaks the grid} -body {
    run_script tester.tcl [tester_record late_period.txt {0 0 0 0} jitter 10e-9]
} -match glob -result {1 {*edge7 lies 10000.0 ps off the period grid*}}

test tester-other-sample {records of two mismatch samples are not compared} -body {
    set delays {0 0 0 0}
    run_script tester.tcl [tester_record sample_t.txt $delays] [tester_record sample_r.txt $delays stagger 2.5e-9 bias 1.1431]
} -match glob -result {1 {*different mismatch samples*}}

test tester-no-tone {a channel whose reads stay at one level fails} -body {
    tester::delays [tester_record dead.txt {0 0 0 0} gains {0.9 0.9 0 0.9}]
} -returnCodes error -match glob -result {*channel 2 sees no tone*}

test tester-garbled {a garbled line fails} -body {
    run_script tester.tcl [file join $cases tester_garbled.txt]
} -match glob -result {1 {*cannot read line*}}

test tester-missing-channel {a record of three channels fails} -body {
    run_script tester.tcl [file join $cases tester_three_channels.txt]
} -match glob -result {1 {*holds 3 channels; the fit needs 4*}}

test tester-missing-header {a record without its origin line fails} -body {
    run_script tester.tcl [file join $cases tester_no_origin.txt]
} -match glob -result {1 {*has no origin line*}}

test tester-missing-file {a missing reference record fails} -body {
    run_script tester.tcl [tester_record present.txt {0 0 0 0}] [file join $work absent.txt]
} -match glob -result {1 {*no readable file at*}}

test tester-prints-figures {the script prints name = number lines, the ratio among them} -body {
    set delays {30e-12 -10e-12 -5e-12 -15e-12}
    lassign [run_script tester.tcl [tester_record printed_t.txt $delays] [tester_record printed_r.txt $delays stagger 2.5e-9]] status output
    list $status [regexp -line {^delay_err_ratio = ([-0-9.e+]+)$} $output -> value] [near $value 0.0 1e-6] \
        [regexp -line {^tester0_ps = 30(\.0+)?$} $output]
} -result {0 1 1 1}

cleanupTests

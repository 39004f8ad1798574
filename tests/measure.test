package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts measure.tcl]

# RECORD BUILDERS

set pi [expr {acos(-1.0)}]
set work [makeDirectory records]

# A coherent 128-read record of a 0.5 V tone in bin 31, with spurs {bin dBc}, channel gains and offsets.
proc sndr_record {name spurs {gains {1 1 1 1}} {offsets {0 0 0 0}} {count 128} {announced 128}} {
    global pi work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "fin 96.875e6\nfs 400e6\namplitude 0.5\nreads $announced"
    for {set index 0} {$index < $count} {incr index} {
        set channel [expr {$index % 4}]
        set value [expr {0.5 * sin(2 * $pi * 31 * $index / 128.0 + 0.3)}]
        foreach {bin level} $spurs {
            set value [expr {$value + 0.5 * pow(10, $level / 20.0) * sin(2 * $pi * $bin * $index / 128.0 + 1.1)}]
        }
        set value [expr {[lindex $gains $channel] * $value + [lindex $offsets $channel]}]
        puts $handle [format %.12g $value]
    }
    close $handle
    return $path
}

# Step response at delay d: one pole of tau, or with a second, faster pole.
proc step_response {delay tau fast} {
    if {$fast == 0} {
        return [expr {1.0 - exp(-$delay / $tau)}]
    }
    expr {1.0 - ($tau * exp(-$delay / $tau) - $fast * exp(-$delay / $fast)) / ($tau - $fast)}
}

# Reads of a step from pre to step level through gain g and offset vos, for taus in seconds.
# Each channel's sampling instant is k slots after channel 0's plus its shift; the steps follow
# each channel's own instant, or with follow 0 they sit at the unshifted instants.
proc tau_record {name taus args} {
    global work
    set options [dict merge {d1 50e-12 d2 150e-12 pre 0.3 step 0.8 gain 0.93 offset -0.12
        shifts {0 0 0 0} follow 1 fast 0} $args]
    dict with options {}
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "d1 $d1\nd2 $d2\nslot 2.5e-9"
    set instants {}
    for {set channel 0} {$channel < [llength $taus]} {incr channel} {
        lappend instants [format %.12g [expr {$channel * 2.5e-9 + [lindex $shifts $channel]}]]
    }
    puts $handle "instants [join [lrange [concat $instants 0 0 0 0] 0 3]]"
    set channel 0
    foreach tau $taus {
        set shift [lindex $shifts $channel]
        set instant1 [expr {10e-9 + $channel * 2.5e-9 + $shift}]
        set instant2 [expr {$instant1 + 10e-9}]
        set placed [expr {$follow ? $shift : 0.0}]
        set reads {}
        foreach delay [list -1 [expr {$d1 + $shift - $placed}] [expr {$d2 + $shift - $placed}] 1] {
            set level [expr {$delay < 0 ? $pre : ($delay >= 1 ? $step : $pre + ($step - $pre) * [step_response $delay $tau $fast])}]
            lappend reads [format %.12g [expr {$gain * $level + $offset}]]
        }
        puts $handle "channel$channel [join $reads]"
        puts $handle [format "timing%d %.12g %.12g %.12g %.12g" $channel $instant1 \
            [expr {$instant1 - $d1 - $shift + $placed}] $instant2 [expr {$instant2 - $d2 - $shift + $placed}]]
        incr channel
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

# SNDR KNOWN ANSWERS

test sndr-harmonic {a -50 dBc third harmonic (aliased to bin 35) gives 50 dB} -body {
    set result [measure::sndr_report [sndr_record harmonic.txt {35 -50}]]
    list [near [dict get $result sndr_db] 50.0 0.01] [near [dict get $result sfdr_db] 50.0 0.01] [dict get $result spur_bin]
} -result {1 1 35}

test sndr-offsets {alternating +-5 mV channel offsets put a 5 mV tone at fs/2: 36.99 dB} -body {
    set result [measure::sndr_report [sndr_record offsets.txt {} {1 1 1 1} {0.005 -0.005 0.005 -0.005}]]
    list [near [dict get $result sndr_db] 36.99 0.01] [dict get $result spur_bin]
} -result {1 64}

test sndr-worst-spur-first {of two spurs the larger sets SFDR (larger one in the lower bin)} -body {
    set result [measure::sndr_report [sndr_record spurs_a.txt {10 -55 20 -60}]]
    list [near [dict get $result sfdr_db] 55.0 0.01] [dict get $result spur_bin] [near [dict get $result sndr_db] 53.81 0.01]
} -result {1 10 1}

test sndr-worst-spur-second {of two spurs the larger sets SFDR (larger one in the upper bin)} -body {
    set result [measure::sndr_report [sndr_record spurs_b.txt {10 -60 20 -55}]]
    list [near [dict get $result sfdr_db] 55.0 0.01] [dict get $result spur_bin] [near [dict get $result sndr_db] 53.81 0.01]
} -result {1 20 1}

test sndr-channel-gain-offset {channel 2 with gain 0.9 and +5 mV offset is reported with its sign} -body {
    set result [measure::sndr_report [sndr_record channel.txt {} {1 1 0.9 1} {0 0 0.005 0}]]
    list [near [dict get $result gain2] 0.9 1e-6] [near [dict get $result gain0] 1.0 1e-6] \
        [near [dict get $result offset2_mv] 5.0 1e-6] [near [dict get $result offset1_mv] 0.0 1e-6]
} -result {1 1 1 1}

test sndr-negative-offset {a -3 mV offset on channel 1 reads as -3 mV} -body {
    set result [measure::sndr_report [sndr_record negative.txt {} {1 1 1 1} {0 -0.003 0 0}]]
    near [dict get $result offset1_mv] -3.0 1e-6
} -result 1

# SNDR BAD INPUT

test sndr-missing-file {a missing record fails with a message} -body {
    run_script sndr.tcl [file join $work absent.txt]
} -match glob -result {1 {*no readable file at*}}

test sndr-truncated {a record cut short of its announced reads fails} -body {
    run_script sndr.tcl [sndr_record short.txt {} {1 1 1 1} {0 0 0 0} 127 128]
} -match glob -result {1 {*holds 127 reads, not the 128*}}

test sndr-garbled {a garbled line fails} -body {
    run_script sndr.tcl [file join $cases sndr_garbled.txt]
} -match glob -result {1 {*cannot read line*}}

test sndr-not-coherent {a tone that is not a whole number of cycles fails} -body {
    run_script sndr.tcl [file join $cases sndr_not_coherent.txt]
} -match glob -result {1 {*not coherent*}}

test sndr-no-header {a record without its fin line fails} -body {
    run_script sndr.tcl [file join $cases sndr_no_fin.txt]
} -match glob -result {1 {*has no fin line*}}

test sndr-prints-figures {the script prints name = number lines} -body {
    lassign [run_script sndr.tcl [sndr_record printed.txt {35 -50}]] status output
    list $status [regexp -line {^sndr_db = ([-0-9.e+]+)$} $output -> value] [near $value 50.0 0.01]
} -result {0 1 1}

# TAU KNOWN ANSWERS

test tau-known {60 ps is recovered within 1 % through a planted gain and offset} -body {
    set result [measure::tau_report [tau_record known.txt {60e-12 60e-12 60e-12 60e-12}]]
    near [dict get $result tau0_ps] 60.0 0.6
} -result 1

test tau-falling-step {a falling step gives the same tau} -body {
    set result [measure::tau_report [tau_record falling.txt {60e-12 60e-12 60e-12 60e-12} pre 0.8 step 0.3]]
    near [dict get $result tau3_ps] 60.0 0.6
} -result 1

test tau-delays-swapped {the delays given in the other order give the same tau} -body {
    set result [measure::tau_report [tau_record swapped.txt {45e-12 45e-12 45e-12 45e-12} d1 150e-12 d2 50e-12]]
    near [dict get $result tau1_ps] 45.0 0.45
} -result 1

test tau-slowest-second {the slowest channel sets the bandwidth (slowest is channel 1)} -body {
    set result [measure::tau_report [tau_record order_a.txt {50e-12 70e-12 60e-12 55e-12}]]
    list [dict get $result slowest_channel] [near [dict get $result bw_ghz] 2.2736 0.001]
} -result {1 1}

test tau-slowest-third {the slowest channel sets the bandwidth (slowest is channel 2)} -body {
    set result [measure::tau_report [tau_record order_b.txt {55e-12 60e-12 70e-12 50e-12}]]
    list [dict get $result slowest_channel] [near [dict get $result bw_ghz] 2.2736 0.001]
} -result {2 1}

test tau-two-pole-shifted-instant {with a second pole, channel 2 sampling 40 ps late reads the same tau, because its steps follow its instant} -body {
    set result [measure::tau_report [tau_record twopole.txt {50e-12 50e-12 50e-12 50e-12} fast 15e-12 shifts {0 0 40e-12 0}]]
    list [near [dict get $result tau2_ps] [dict get $result tau0_ps] 1e-6] [near [dict get $result skew2_ps] 40.0 1e-6] \
        [near [dict get $result spread_pct] 0.0 1e-6]
} -result {1 1 1}

test tau-two-pole-fixed-steps {steps placed from channel 0's instant would have moved tau2 by more than 1 % for that shift} -body {
    set on_time [measure::tau_from_reads 50e-12 150e-12 [step_response 50e-12 50e-12 15e-12] [step_response 150e-12 50e-12 15e-12] 1.0]
    set late [measure::tau_from_reads 50e-12 150e-12 [step_response 90e-12 50e-12 15e-12] [step_response 190e-12 50e-12 15e-12] 1.0]
    expr {abs($late - $on_time) / $on_time > 0.01}
} -result 1

test tau-skew-worst-late {the worst skew is the largest magnitude (late channel first)} -body {
    set result [measure::tau_report [tau_record skew_a.txt {60e-12 60e-12 60e-12 60e-12} shifts {0 20e-12 -35e-12 0}]]
    list [near [dict get $result skew1_ps] 20.0 1e-6] [near [dict get $result skew2_ps] -35.0 1e-6] [near [dict get $result skew_ps] 35.0 1e-6]
} -result {1 1 1}

test tau-skew-worst-early {the worst skew is the largest magnitude (early channel first)} -body {
    set result [measure::tau_report [tau_record skew_b.txt {60e-12 60e-12 60e-12 60e-12} shifts {0 -35e-12 20e-12 0}]]
    list [near [dict get $result skew1_ps] -35.0 1e-6] [near [dict get $result skew_ps] 35.0 1e-6]
} -result {1 1}

test tau-spread {channels of 50, 51, 50 and 50 ps spread by 1/50.25 of the mean} -body {
    set result [measure::tau_report [tau_record spread.txt {50e-12 51e-12 50e-12 50e-12}]]
    near [dict get $result spread_pct] 1.99005 1e-4
} -result 1

test tau-late-within-tolerance {channel 2 sampling 9 ps after the instant its steps were placed from still reads 60 ps from the planned delays} -body {
    set result [measure::tau_report [tau_record late.txt {60e-12 60e-12 60e-12 60e-12} shifts {0 0 9e-12 0} follow 0]]
    near [dict get $result tau2_ps] 60.0 1e-6
} -result 1

# TAU BAD INPUT

test tau-missing-file {a missing record fails} -body {
    run_script tau.tcl [file join $work none.txt]
} -match glob -result {1 {*no readable file at*}}

test tau-missing-channel {a record with three channels fails} -body {
    run_script tau.tcl [tau_record three.txt {60e-12 60e-12 60e-12}]
} -match glob -result {1 {*has no channel3 line*}}

test tau-garbled {a non-number in a channel line fails} -body {
    run_script tau.tcl [file join $cases tau_garbled.txt]
} -match glob -result {1 {*not a number*}}

test tau-no-step {a channel that saw no step fails} -body {
    run_script tau.tcl [file join $cases tau_no_step.txt]
} -match glob -result {1 {*saw no step*}}

test tau-overshoot {reads on both sides of the settled level fail} -body {
    run_script tau.tcl [file join $cases tau_overshoot.txt]
} -match glob -result {1 {*from one side*}}

test tau-steps-not-following {steps left at channel 0's instant plus k slots, with channel 2 sampling 40 ps late, fail} -body {
    run_script tau.tcl [tau_record fixed.txt {50e-12 50e-12 50e-12 50e-12} shifts {0 0 40e-12 0} follow 0]
} -match glob -result {1 {*channel 2's step lies 90.0 ps before its sampling instant, not 50.0 ps*}}

test tau-late-beyond-tolerance {channel 2 sampling 11 ps after the instant its steps were placed from fails} -body {
    run_script tau.tcl [tau_record too_late.txt {60e-12 60e-12 60e-12 60e-12} shifts {0 0 11e-12 0} follow 0]
} -match glob -result {1 {*channel 2's step lies 61.0 ps before its sampling instant, not 50.0 ps*}}

test tau-missing-timing {a record without a channel's timing line fails} -body {
    run_script tau.tcl [file join $cases tau_no_timing.txt]
} -match glob -result {1 {*no timing1 line*}}

test tau-prints-figures {the script prints name = number lines} -body {
    lassign [run_script tau.tcl [tau_record printed.txt {60e-12 60e-12 60e-12 60e-12}]] status output
    list $status [regexp -line {^bw_ghz = ([-0-9.e+]+)$} $output -> value] [near $value 2.6526 0.001]
} -result {0 1 1}

cleanupTests

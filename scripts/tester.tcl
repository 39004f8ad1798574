#!/usr/bin/env tclsh
# Tester-mode delays: each channel's phase at the known tone, against a normal-mode reference.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval tester {
    variable pi [expr {acos(-1.0)}]
    variable channels 4
    variable least_periods 8
    variable plausible_share [expr {1.0 / 6}]  ;# largest absolute delay, as a share of the tone's period
    variable least_gain 0.1
    variable grid_tolerance 5e-12
    variable sample_tolerance 3e-5    ;# V, three steps of the six digits in which bias_vcm is written
    variable share 0.2
    variable floor 0.2e-12
}

# RECORD

# Header lines fin, amplitude (differential peak at the source), phase (the source's, rad),
# period, stagger, channels, reads, origin, and edgeN for each period N; then the reads, period
# by period, channel 0 first. Channel k samples in period N at origin + N * period + edgeN +
# k * stagger. bias_vcm and read_cm are optional.
proc tester::load {path} {
    variable channels
    variable least_periods
    variable grid_tolerance
    lassign [measure::read_record $path] header samples
    set record [dict create path $path samples $samples]
    foreach key {fin amplitude phase period stagger channels reads origin} {
        dict set record $key [measure::header_value $header $key $path]
    }
    foreach key {bias_vcm read_cm} {
        if {[dict exists $header $key]} {
            dict set record $key [lindex [dict get $header $key] 0]
        }
    }
    if {[dict get $record channels] != $channels} {
        error "$path holds [format %g [dict get $record channels]] channels; the fit needs $channels"
    }
    set expected [expr {int([dict get $record reads])}]
    set count [llength $samples]
    if {$count != $expected} {
        error "$path holds $count reads, not the $expected that its header announces"
    }
    if {$count % $channels != 0 || $count < $least_periods * $channels} {
        error "$path holds $count reads: too few, or not a whole number of periods"
    }
    if {[dict get $record fin] <= 0 || [dict get $record period] <= 0 || [dict get $record amplitude] <= 0} {
        error "$path: fin, period and amplitude must be positive"
    }

    # Recorded periods must follow one another
    set period [dict get $record period]
    set first [measure::header_value $header edge0 $path]
    set edges {}
    for {set index 0} {$index < $count / $channels} {incr index} {
        set offset [measure::header_value $header edge$index $path]
        if {abs($offset - $first) > $grid_tolerance} {
            error [format "%s: edge%d lies %.1f ps off the period grid, so the periods are not consecutive" \
                $path $index [expr {($offset - $first) * 1e12}]]
        }
        lappend edges [expr {[dict get $record origin] + $index * $period + $offset}]
    }
    dict set record edges $edges
    return $record
}

# FIT

# Least squares of offset + a cos(wt) + b sin(wt) over one channel's reads at their instants.
# A read taken d late is g A sin(w (t + d) + phase), so the fitted phase atan2(a, b) less the
# source's is w d.
proc tester::fit_channel {record channel} {
    variable pi
    variable channels
    set omega [expr {2.0 * $pi * [dict get $record fin]}]
    set stagger [dict get $record stagger]
    set samples [dict get $record samples]
    foreach key {cc cs ss c s n yc ys y} {
        set sum($key) 0.0
    }
    set index $channel
    foreach edge [dict get $record edges] {
        set angle [expr {$omega * ($edge + $channel * $stagger)}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set y [lindex $samples $index]
        foreach {key value} [list cc [expr {$c*$c}] cs [expr {$c*$s}] ss [expr {$s*$s}] c $c s $s n 1.0 \
                yc [expr {$y*$c}] ys [expr {$y*$s}] y $y] {
            set sum($key) [expr {$sum($key) + $value}]
        }
        incr index $channels
    }
    set matrix [list [list $sum(cc) $sum(cs) $sum(c)] [list $sum(cs) $sum(ss) $sum(s)] [list $sum(c) $sum(s) $sum(n)]]
    lassign [measure::solve3 $matrix [list $sum(yc) $sum(ys) $sum(y)]] a b offset

    # Residual: reads that are no static function of the period's sample leave one
    set squares 0.0
    set index $channel
    foreach edge [dict get $record edges] {
        set angle [expr {$omega * ($edge + $channel * $stagger)}]
        set error [expr {[lindex $samples $index] - $offset - $a * cos($angle) - $b * sin($angle)}]
        set squares [expr {$squares + $error * $error}]
        incr index $channels
    }
    set amplitude [expr {hypot($a, $b)}]
    set residual [expr {sqrt($squares / $sum(n)) / max($amplitude, 1e-12)}]

    set turn [expr {atan2($a, $b) - [dict get $record phase]}]
    set turn [expr {$turn - 2.0 * $pi * round($turn / (2.0 * $pi))}]
    return [dict create delay [expr {$turn / $omega}] amplitude $amplitude offset $offset residual $residual]
}

# Each channel's delay against the source and against the mean of the four. A flipped sign
# or a wrong time base puts a channel near half a period from the source, which fails here.
proc tester::delays {path} {
    variable channels
    variable plausible_share
    variable least_gain
    set record [load $path]
    set limit [expr {$plausible_share / [dict get $record fin]}]
    set absolute {}
    set worst_residual 0.0
    set result [dict create]
    for {set channel 0} {$channel < $channels} {incr channel} {
        set fit [fit_channel $record $channel]
        set gain [expr {[dict get $fit amplitude] / [dict get $record amplitude]}]
        if {$gain < $least_gain} {
            error [format "%s: channel %d sees no tone (gain %.3g)" $path $channel $gain]
        }
        set delay [dict get $fit delay]
        if {abs($delay) > $limit} {
            error [format "%s: channel %d lies %.1f ps from the source, beyond %.1f ps: a flipped sign or a wrong time base" \
                $path $channel [expr {$delay * 1e12}] [expr {$limit * 1e12}]]
        }
        lappend absolute $delay
        set worst_residual [expr {max($worst_residual, [dict get $fit residual])}]
        dict set result gain$channel $gain
        dict set result offset${channel}_mv [expr {1e3 * [dict get $fit offset]}]
    }
    set mean [expr {[tcl::mathop::+ {*}$absolute] / $channels}]
    for {set channel 0} {$channel < $channels} {incr channel} {
        dict set result delay${channel}_ps [expr {1e12 * ([lindex $absolute $channel] - $mean)}]
    }
    dict set result absolute_ps [expr {1e12 * $mean}]
    dict set result residual_pct [expr {100.0 * $worst_residual}]
    foreach key {bias_vcm read_cm fin} {
        if {[dict exists $record $key]} {
            dict set result $key [dict get $record $key]
        }
    }
    return $result
}

# AGAINST THE REFERENCE

# Worst channel's |tester - reference| as a share of max(share * |reference|, floor).
proc tester::compare {tester_path reference_path} {
    variable channels
    variable sample_tolerance
    variable share
    variable floor
    set tester [delays $tester_path]
    set reference [delays $reference_path]
    if {[dict get $tester fin] != [dict get $reference fin]} {
        error "the records hold different tones: [dict get $tester fin] and [dict get $reference fin] Hz"
    }
    if {[dict exists $tester bias_vcm] && [dict exists $reference bias_vcm]} {
        set apart [expr {abs([dict get $tester bias_vcm] - [dict get $reference bias_vcm])}]
        if {$apart > $sample_tolerance} {
            error [format "the records come from different mismatch samples: bias_vcm differs by %.3g V" $apart]
        }
    }

    set result [dict create]
    set worst -1.0
    set worst_channel -1
    for {set channel 0} {$channel < $channels} {incr channel} {
        set measured [dict get $tester delay${channel}_ps]
        set expected [dict get $reference delay${channel}_ps]
        set difference [expr {$measured - $expected}]
        set ratio [expr {abs($difference) / max($share * abs($expected), 1e12 * $floor)}]
        dict set result tester${channel}_ps $measured
        dict set result reference${channel}_ps $expected
        dict set result difference${channel}_ps $difference
        if {$ratio > $worst} {
            set worst $ratio
            set worst_channel $channel
        }
    }
    dict set result delay_err_ratio $worst
    dict set result worst_channel $worst_channel
    for {set channel 0} {$channel < $channels} {incr channel} {
        dict set result gain$channel [dict get $tester gain$channel]
    }
    for {set channel 0} {$channel < $channels} {incr channel} {
        dict set result reference_gain$channel [dict get $reference gain$channel]
    }
    dict set result tester_absolute_ps [dict get $tester absolute_ps]
    dict set result reference_absolute_ps [dict get $reference absolute_ps]
    dict set result tester_residual_pct [dict get $tester residual_pct]
    dict set result reference_residual_pct [dict get $reference residual_pct]
    if {[dict exists $tester read_cm]} {
        dict set result test_cm_v [dict get $tester read_cm]
    }
    if {[dict exists $reference read_cm]} {
        dict set result out_cm_v [dict get $reference read_cm]
    }
    return $result
}

# COMMAND LINE

# One record prints its own delays; a tester record and its reference print the comparison.
proc tester::main {arguments} {
    if {[llength $arguments] == 1} {
        set report [list tester::delays {*}$arguments]
    } elseif {[llength $arguments] == 2} {
        set report [list tester::compare {*}$arguments]
    } else {
        puts stderr "usage: tester.tcl TESTER_RECORD ?REFERENCE_RECORD?"
        exit 2
    }
    if {[catch $report result]} {
        puts stderr "tester.tcl: $result"
        exit 1
    }
    measure::print $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tester::main $argv
}

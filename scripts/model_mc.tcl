#!/usr/bin/env tclsh
# Bandwidth-mismatch Monte Carlo of the real-number model against the closed form's spur power.

source [file join [file dirname [info script]] measure.tcl]

namespace eval model_mc {
    variable channels 4
}

# Closed form (Sin, Chio, U and Martins, Statistical Spectra and Distortion Analysis of
# Time-Interleaved Sampling Bandwidth Mismatch, section III, eq. 21 and 22): the expected
# power of the mismatch images against the tone is
#   (w0 tau sigma_r)^2 / (1 + (w0 tau)^2) (1 - 1/M).
proc model_mc::closed_form_db {w0_tau sigma_r channels} {
    set ratio [expr {pow($w0_tau * $sigma_r, 2) / (1.0 + $w0_tau * $w0_tau) * (1.0 - 1.0 / $channels)}]
    return [expr {10.0 * log10($ratio)}]
}

# The record: header lines trials, reads, fin, fs, tau, sigma_r; then per trial a line
# "trial N r0 r1 r2 r3" and its reads, one a line, channel 0 first.
proc model_mc::read_trials {path} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set header [dict create]
    set trials {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    foreach line $lines {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set key [lindex $words 0]
        if {[llength $words] == 1 && [regexp $number $key]} {
            if {[llength $trials] == 0} {
                error "$path:$line_number: a read before the first trial line"
            }
            set last [lindex $trials end]
            dict lappend last reads [expr {double($key)}]
            lset trials end $last
            continue
        }
        foreach word [lrange $words 1 end] {
            if {![regexp $number $word]} {
                error "$path:$line_number: not a number: $word"
            }
        }
        if {$key eq "trial"} {
            if {[llength $words] != 6} {
                error "$path:$line_number: a trial line needs its number and four draws"
            }
            lappend trials [dict create draws [lrange $words 2 end] reads {}]
        } elseif {$key in {trials reads fin fs tau sigma_r} && [llength $words] == 2} {
            dict set header $key [expr {double([lindex $words 1])}]
        } else {
            error "$path:$line_number: cannot read line: $line"
        }
    }
    foreach key {trials reads fin fs tau sigma_r} {
        if {![dict exists $header $key]} {
            error "$path has no $key line"
        }
    }
    return [list $header $trials]
}

# Mean spur-to-tone power over the trials, against the closed form at the record's w0 tau.
proc model_mc::report {path} {
    variable channels
    lassign [read_trials $path] header trials
    set expected [expr {int([dict get $header trials])}]
    set reads [expr {int([dict get $header reads])}]
    if {[llength $trials] != $expected} {
        error "$path holds [llength $trials] trials, not the $expected that its header announces"
    }
    if {$expected < 2} {
        error "$path: a Monte Carlo needs more than one trial"
    }
    # The tone may lie above fs/2: its image in the first Nyquist zone is the one sampled.
    set fs [dict get $header fs]
    set folded [expr {fmod([dict get $header fin], $fs)}]
    if {$folded > $fs / 2.0} {
        set folded [expr {$fs - $folded}]
    }
    set bin [measure::signal_bin $reads $folded $fs]
    set total 0.0
    set draws {}
    set index 0
    foreach trial $trials {
        set samples [dict get $trial reads]
        if {[llength $samples] != $reads} {
            error "$path: trial $index holds [llength $samples] reads, not $reads"
        }
        set result [measure::dynamics $samples $bin]
        set total [expr {$total + pow(10.0, -[dict get $result sndr_db] / 10.0)}]
        lappend draws {*}[dict get $trial draws]
        incr index
    }
    set spur_db [expr {10.0 * log10($total / $expected)}]

    set sum 0.0
    set square 0.0
    foreach r $draws {
        set sum [expr {$sum + $r}]
        set square [expr {$square + $r * $r}]
    }
    set count [llength $draws]
    set drawn_sigma [expr {sqrt(($square - $sum * $sum / $count) / ($count - 1))}]

    set pi [expr {acos(-1.0)}]
    set w0_tau [expr {2.0 * $pi * [dict get $header fin] * [dict get $header tau]}]
    set closed_db [closed_form_db $w0_tau [dict get $header sigma_r] $channels]
    return [dict create \
        trials $expected \
        w0_tau $w0_tau \
        sigma_r_drawn_pct [expr {100.0 * $drawn_sigma}] \
        spur_db $spur_db \
        closed_form_db $closed_db \
        spur_err_db [expr {abs($spur_db - $closed_db)}]]
}

# RUN
# With no record given, compile and run the model's Monte Carlo here, then report.
proc model_mc::run {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    set image [file join $work model_mc.vvp]
    exec iverilog -g2012 -o $image \
        [file join $root model thistle_model.sv] [file join $root benches model_mc.sv] 2>@1
    set log [exec vvp -n $image +record=[file join $work model_mc.txt] 2>@1]
    if {[string match "*error*" $log]} {
        error "model_mc: $log"
    }
    return [file join $work model_mc.txt]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] > 1} {
        puts stderr "usage: model_mc.tcl ?RECORD?"
        exit 2
    }
    if {[catch {
        set record [expr {[llength $argv] == 1 ? [lindex $argv 0] : [model_mc::run]}]
        measure::print [model_mc::report $record]
    } message]} {
        puts stderr "model_mc.tcl: $message"
        exit 1
    }
}

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts model_mc.tcl]

set pi [expr {acos(-1.0)}]
set work [makeDirectory mc_records]
set tau_08 [expr {0.8 / (2.0 * $pi * 1687.5e6)}]

# A record of TRIALS trials of 32 reads: a 0.5 V tone in bin 7 and a spur in bin 9 at
# SPUR dBc, with the trial's phase moved so that trials differ.
proc mc_record {name trials spur {sigma 0.01} {reads 32} {announced ""}} {
    global pi work tau_08
    if {$announced eq ""} {
        set announced $trials
    }
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle "trials $announced\nreads 32\nfin 1.6875e9\nfs 4e8\ntau $tau_08\nsigma_r $sigma"
    for {set trial 0} {$trial < $trials} {incr trial} {
        puts $handle "trial $trial 0.01 -0.01 0.005 -0.005"
        for {set index 0} {$index < $reads} {incr index} {
            set value [expr {0.5 * sin(2 * $pi * 7 * $index / 32.0 + 0.1 * $trial)
                + 0.5 * pow(10, $spur / 20.0) * sin(2 * $pi * 9 * $index / 32.0 + 0.7)}]
            puts $handle [format %.12g $value]
        }
    }
    close $handle
    return $path
}

test closed-form-value {eq. 22 at w0 tau 0.8, sigma_r 1 %, four channels} -body {
    format %.3f [model_mc::closed_form_db 0.8 0.01 4]
} -result -45.336

test closed-form-sigma {doubling sigma_r raises the spurs by 6.02 dB} -body {
    format %.2f [expr {[model_mc::closed_form_db 0.8 0.02 4] - [model_mc::closed_form_db 0.8 0.01 4]}]
} -result 6.02

test known-spur {a -40 dBc spur in every trial reads -40 dB, 5.34 dB off the closed form} -body {
    set result [model_mc::report [mc_record known.txt 10 -40]]
    list [format %.3f [dict get $result spur_db]] [format %.3f [dict get $result spur_err_db]] \
        [format %.3f [dict get $result w0_tau]]
} -result {-40.000 5.336 0.800}

test spur-below {a spur below the closed form counts as far off as one above} -body {
    set result [model_mc::report [mc_record below.txt 10 -50.672]]
    format %.3f [dict get $result spur_err_db]
} -result 5.336

test wider-sigma {the same record against sigma_r 2 % is 0.68 dB off} -body {
    set result [model_mc::report [mc_record wide.txt 10 -40 0.02]]
    format %.2f [dict get $result spur_err_db]
} -result 0.68

test missing-trial {fewer trials than announced fail} -body {
    model_mc::report [mc_record short.txt 9 -40 0.01 32 10]
} -returnCodes error -match glob -result {*holds 9 trials, not the 10*}

test short-trial {a trial with 31 reads fails} -body {
    model_mc::report [mc_record cut.txt 3 -40 0.01 31]
} -returnCodes error -match glob -result {*trial 0 holds 31 reads*}

test garbled {a garbled read fails} -body {
    set path [mc_record garbled.txt 3 -40]
    set handle [open $path a]
    puts $handle "0.12.3"
    close $handle
    model_mc::report $path
} -returnCodes error -match glob -result {*cannot read line*}

test no-record {a missing record fails} -body {
    model_mc::report [file join $work nothing.txt]
} -returnCodes error -match glob -result {no record at*}

test no-header {a record without its sigma_r line fails} -body {
    set path [file join $work headless.txt]
    set handle [open $path w]
    puts $handle "trials 1\nreads 32\nfin 1.6875e9\nfs 4e8\ntau 7.5e-11\ntrial 0 0 0 0 0"
    close $handle
    model_mc::report $path
} -returnCodes error -match glob -result {*has no sigma_r line}

cleanupTests

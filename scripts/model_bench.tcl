#!/usr/bin/env tclsh
# Model bench: block simulations at the run's corner, the channel fit, then the real-number model's SNDR.

source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model_fit.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable running 0
    variable outcomes [dict create]
}

# DECKS

# The rig of the block decks: the corner's header and the run's netlist, track_hold one
# level above it, then benches/track_hold.inc without its circuit includes and with its other
# includes made absolute. A circuits/ include that survived would replace an extracted cell
# by its schematic, so it is an error.
proc model_bench::rig_text {inc_text benches header netlist track_hold} {
    set lines [list ".include $header" ".include $netlist" ".include $track_hold"]
    foreach line [split [string trimright $inc_text \n] \n] {
        if {[regexp -nocase {^\s*\.include\s+("?)([^"\s]+)\1\s*$} $line -> quote path]} {
            if {[regexp {(^|/)circuits/} $path]} {
                continue
            }
            set line ".include [file normalize [file join $benches $path]]"
        } elseif {[regexp -nocase {^\s*\.(include|inc|lib)\M} $line]} {
            error "cannot place the include line: $line"
        }
        lappend lines $line
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+\S*circuits/(\S+)} $line -> name] && $name ne "track_hold.spice"} {
            error "the rig would include circuits/$name"
        }
    }
    return "[join $lines \n]\n"
}

# The corner's .param lines go last, ahead of .end, so they override the deck's own defaults.
proc model_bench::deck_text {deck_text header_text} {
    set corner {}
    foreach line [split $header_text \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            lappend corner $line
        }
    }
    if {[llength $corner] == 0} {
        error "the corner's header holds no .param line"
    }
    set lines [split [string trimright $deck_text \n] \n]
    set last [lindex $lines end]
    if {![regexp -nocase {^\s*\.end\s*$} $last]} {
        error "the deck does not close with .end"
    }
    return "[join [concat [lrange $lines 0 end-1] $corner [list $last]] \n]\n"
}

# SIMULATIONS
# Both decks run at once, each ngspice on one thread (signoff's start-up file sets it).

proc model_bench::drain {pipe log name} {
    variable running
    variable outcomes
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    dict set outcomes $name [expr {$status ? $message : ""}]
    incr running -1
}

proc model_bench::simulate {directory decks} {
    variable running
    variable outcomes
    set outcomes [dict create]
    set here [pwd]
    cd $directory
    foreach deck $decks {
        set name [file rootname $deck]
        set log [open $name.log w]
        if {[catch {open |[list ngspice -b $deck 2>@1] r} pipe]} {
            close $log
            cd $here
            error "cannot start ngspice: $pipe"
        }
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list model_bench::drain $pipe $log $name]
        incr running
    }
    cd $here
    while {$running > 0} {
        vwait model_bench::running
    }
    foreach deck $decks {
        set name [file rootname $deck]
        if {[dict get $outcomes $name] ne ""} {
            error "$deck: ngspice failed: [dict get $outcomes $name]"
        }
        check_log [file join $directory $name.log]
    }
}

# ngspice exits 0 after a failed measure or an aborted transient, so its log decides.
proc model_bench::check_log {path} {
    set text [files::read $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|\mfailed!} $line]} {
            error "[file tail $path]: [string trim $line]"
        }
    }
    if {![regexp {Simulation executed from \.control section} $text]} {
        error "[file tail $path] does not end its control section"
    }
}

# MODEL

proc model_bench::run_model {directory parameters} {
    variable root
    set defines {}
    dict for {name value} $parameters {
        lappend defines -Pmodel_tb.$name=[format %.9e $value]
    }
    set image [file join $directory model_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$defines \
            [file join $root model thistle_model.sv] [file join $root benches model_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
    set here [pwd]
    cd $directory
    set status [catch {exec vvp -n $image 2>@1} output]
    cd $here
    files::write [file join $directory model_tb.log] $output
    if {$status || [regexp -nocase -line {^\s*error} $output]} {
        error "model_tb: $output"
    }
    return [file join $directory reads.txt]
}

# RUN

proc model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run the bench through signoff"
    }
    return $::env($name)
}

proc model_bench::main {} {
    variable root
    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        files::require $path
    }

    # Decks from the bench texts of this run
    foreach record {tau_reads.txt levels_reads.txt reads.txt} {
        file delete -- [file join $directory $record]
    }
    set benches [file join $root benches]
    set header_text [files::read $header]
    files::write [file join $directory track_hold.inc] [rig_text [files::read [file join $benches track_hold.inc]] \
        $benches $header $netlist [file join $root circuits track_hold.spice]]
    foreach deck {tau.sp levels.sp} {
        files::write [file join $directory $deck] [deck_text [files::read [file join $benches $deck]] $header_text]
    }
    simulate $directory {tau.sp levels.sp}

    # Channel parameters
    set tau [measure::tau_report [file join $directory tau_reads.txt]]
    lassign [measure::read_record [file join $directory tau_reads.txt]] tau_header
    set delays [model_fit::steady_delays $tau_header [file join $directory tau_reads.txt]]
    set levels_path [file join $directory levels_reads.txt]
    set levels [model_fit::levels_report $levels_path]
    set parameters [dict create]
    set used [dict create]
    for {set channel 0} {$channel < 4} {incr channel} {
        set tau_s [expr {1e-12 * [dict get $tau tau${channel}_ps]}]
        set delay_s [lindex $delays $channel]
        set gain [dict get $levels gain$channel]
        set offset_v [expr {1e-3 * [dict get $levels offset${channel}_mv]}]
        set a3 [dict get $levels a3_$channel]
        dict set parameters TAU$channel $tau_s
        dict set parameters DELAY$channel $delay_s
        dict set parameters GAIN$channel $gain
        dict set parameters OFFSET$channel $offset_v
        dict set parameters A3_$channel $a3
        dict set used tau${channel}_ps [expr {1e12 * $tau_s}]
        dict set used delay${channel}_ps [expr {1e12 * $delay_s}]
        dict set used gain$channel $gain
        dict set used offset${channel}_mv [dict get $levels offset${channel}_mv]
        dict set used a3_$channel $a3
        dict set used c0_${channel}_mv [dict get $levels c0_${channel}_mv]
        dict set used c2_$channel [dict get $levels c2_$channel]
    }

    # The model's record and its spectrum. The model's own per-channel tone fit is printed as
    # tone_gainK and tone_offsetK_mv, since gainK and offsetK_mv name the parameters.
    set sndr [measure::sndr_report [run_model $directory $parameters]]
    set figures [dict create]
    dict for {name value} $sndr {
        if {[regexp {^(gain|offset)[0-9]} $name]} {
            set name tone_$name
        }
        dict set figures $name $value
    }
    measure::print [dict merge $figures $used]
}

if {[info script] eq $::argv0} {
    if {[catch {model_bench::main} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# The tester bench of one corner and sample: tester-mode and reference transients, then the phase fit.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts files.tcl]
source [file join $root scripts tester.tcl]

namespace eval tester_bench {
    variable kit_library sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable kit_cells {sky130_fd_sc_hd__buf_2}
    variable decks {tester tester_ref}
    variable records {tester tester_record.txt tester_ref reference_record.txt}
    variable largest_reversal 20e-12  ;# s, the transient's largest step
    variable log_error {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|failed!\s*$|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open|^Too (few|many) parameters for subcircuit|can't find model}
}

proc tester_bench::setting {name {default ""}} {
    if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
        return $::env(SIGNOFF_$name)
    }
    if {$default eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $default
}

# KIT CELLS

# The sequencer's buffers are no block's cells, so the netlist does not carry them.
proc tester_bench::kit_cells {target} {
    variable kit_library
    variable kit_cells
    set text [files::read [file join $::env(PDK_ROOT) $kit_library]]
    set found {}
    foreach cell $kit_cells {
        set start [string first "\n.subckt $cell " $text]
        set end [string first "\n.ends" $text $start]
        if {$start < 0 || $end < 0} {
            error "the kit's library has no $cell"
        }
        append found [string range $text [expr {$start + 1}] [expr {$end + 5}]] \n
    }
    files::write $target $found
}

# SEQUENCER

proc tester_bench::compile {rtl folder} {
    global root
    if {![file readable $rtl]} {
        error "no sequencer at $rtl"
    }
    set top [file join $root benches tester_top.sv]
    exec iverilog -g2012 -s tester_top -o [file join $folder sequencer.vvp] $top $rtl 2>@1
}

# DECKS

proc tester_bench::fill {template target fields} {
    set text [string map $fields [files::read $template]]
    if {[regexp {@[a-z_]+@} $text field]} {
        error "[file tail $template]: $field is not filled in"
    }
    files::write $target $text
}

# Both decks run at once, one thread each; ngspice exits 0 after most failures, so the logs are read.
# d_cosim reports a time reversal where ngspice rejects a step after Icarus has passed its start.
# Those within one step of the transient only move the sequencer's outputs by that much; the
# deck checks the select pins at every read. Larger ones fail the bench.
proc tester_bench::simulate {folder} {
    variable decks
    variable log_error
    set here [pwd]
    cd $folder
    set running {}
    foreach deck $decks {
        dict set running $deck [open |[list ngspice -b $deck.sp >& $deck.log] w]
    }
    set start [clock seconds]
    set failures {}
    foreach deck $decks {
        if {[catch {close [dict get $running $deck]} message]} {
            lappend failures "ngspice $deck.sp failed: $message"
        }
        puts stderr "ngspice $deck.sp: [expr {[file mtime $deck.log] - $start}] s"
    }
    cd $here
    set reversals 0
    set reversal 0.0
    foreach deck $decks {
        set lines {}
        foreach line [split [files::read [file join $folder $deck.log]] \n] {
            if {[regexp {time reversal \(([-0-9.e+]+)->([-0-9.e+]+)\) in Icarus Shim VPI} $line -> ahead back]} {
                incr reversals
                set reversal [expr {max($reversal, $ahead - $back)}]
            } elseif {[regexp $log_error $line]} {
                lappend lines [string trim $line]
            }
        }
        if {[llength $lines] > 0} {
            lappend failures "$deck.log: [lindex $lines 0] ([llength $lines] error lines)"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
    return [list $reversals $reversal]
}

proc tester_bench::main {arguments} {
    global root
    variable records
    variable largest_reversal
    if {[llength $arguments] > 1} {
        error "usage: tester_bench.tcl ?SEQUENCER_SOURCE?"
    }
    set rtl [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root rtl sequencer.sv]}]]
    set folder [file normalize [setting DIR]]
    set header [file normalize [setting HEADER]]
    set netlist [file normalize [setting NETLIST]]
    set duty [setting DUTY 0.5]
    if {![string is double -strict $duty] || $duty < 0.4 || $duty > 0.6} {
        error "SIGNOFF_DUTY $duty lies outside 0.4 to 0.6"
    }
    files::require $header
    files::require $netlist
    foreach {deck record} $records {
        file delete [file join $folder $record]
    }

    kit_cells [file join $folder kit_cells.spice]
    compile $rtl $folder
    set fields [list @header@ $header @netlist@ $netlist @root@ $root @duty@ $duty \
        @kit_cells@ [file join $folder kit_cells.spice]]
    fill [file join $root benches tester.sp] [file join $folder tester.sp] $fields
    fill [file join $root benches tester_ref.sp] [file join $folder tester_ref.sp] $fields
    lassign [simulate $folder] reversals reversal
    if {$reversal > $largest_reversal} {
        error [format "d_cosim stepped back %.1f ps, more than the transient's largest step" [expr {$reversal * 1e12}]]
    }
    set result [tester::compare {*}[lmap {deck record} $records {file join $folder $record}]]
    dict set result cosim_reversals $reversals
    dict set result cosim_reversal_ps [expr {$reversal * 1e12}]
    measure::print $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tester_bench::main $argv} message]} {
        puts stderr "tester_bench.tcl: $message"
        exit 1
    }
}

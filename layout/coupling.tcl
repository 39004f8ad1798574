#!/usr/bin/env tclsh
# Prints the largest extracted coupling into a held b node of sampler_array from any other net.

# Every net but the node's own a and vss counts: the input, the clocks, the switch's inner
# nets and the other channels all move while a b node holds its sample.
proc coupling {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set inside 0
    set found 0
    set worst 0.0
    set worst_pair ""
    set pairs [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "sampler_array"} {
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "c" || [llength $words] < 4} {
            continue
        }
        lassign [lrange $words 1 3] one two value
        if {![string is double -strict $value]} {
            error "$path: cannot read the value of [lindex $words 0]: $value"
        }
        foreach {node other} [list $one $two $two $one] {
            if {![regexp {^b([0-3])$} $node -> channel]} {
                continue
            }
            if {$other eq "a$channel" || $other eq "vss"} {
                continue
            }
            set total [expr {[dict exists $pairs $node,$other] ? [dict get $pairs $node,$other] : 0.0}]
            dict set pairs $node,$other [expr {$total + $value}]
        }
    }
    if {!$found} {
        error "$path holds no sampler_array"
    }
    if {[dict size $pairs] == 0} {
        error "$path: no capacitor touches a b node, so the netlist is not extracted"
    }
    dict for {pair total} $pairs {
        if {$total > $worst} {
            set worst $total
            set worst_pair $pair
        }
    }
    return [list $worst $worst_pair]
}

if {[llength $argv] != 1} {
    puts stderr "usage: coupling.tcl NETLIST"
    exit 2
}
if {[catch {coupling [lindex $argv 0]} result]} {
    puts stderr "coupling.tcl: $result"
    exit 1
}
lassign $result worst pair
puts "# largest: [string map {, { to }} $pair]"
puts [format "b_coupling_ff = %.4f" [expr {$worst * 1e15}]]

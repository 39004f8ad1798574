source [file join [file dirname [info script]] files.tcl]

# Standard cells of a hand-written SPICE block as a Verilog netlist for static timing. The
# kit's SPICE gives each cell's pin order and its CDL the pin directions. Transistors are
# left out, so the nets they touch are returned for the caller to keep off a timed path.
namespace eval cell_netlist {
    variable supplies {VGND VNB VPB VPWR}
    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# SPICE LINES
# Comments dropped and continuations joined, each statement its line number and its tokens.
proc cell_netlist::statements {text} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\$.*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "line $number continues nothing"
            }
            lset result end 1 [concat [lindex $result end 1] [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend result [list $number [regexp -all -inline {\S+} $line]]
    }
    return $result
}

proc cell_netlist::value {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?$} $text -> mantissa unit]} {
        error "$text is not a plain value"
    }
    set unit [string tolower $unit]
    if {$unit eq ""} {
        return [expr {double($mantissa)}]
    }
    if {$unit eq "meg"} {
        return [expr {$mantissa * 1e6}]
    }
    return [expr {$mantissa * [dict get $scale $unit]}]
}

# CELL LIBRARY
# Dict of cell name to {pins directions}, pins in the SPICE order and directions as I, O or B.
# A cell may spread its pin directions over several PININFO lines.
proc cell_netlist::library {spice_path cdl_path} {
    set pins [dict create]
    foreach statement [statements [files::read $spice_path]] {
        set tokens [lindex $statement 1]
        if {[string tolower [lindex $tokens 0]] eq ".subckt"} {
            dict set pins [lindex $tokens 1] [lrange $tokens 2 end]
        }
    }

    set directions [dict create]
    set cell ""
    foreach line [split [files::read $cdl_path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell $name
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {[regexp {^\*\.PININFO\s+(.*)$} $line -> info] && $cell ne ""} {
            foreach entry [regexp -all -inline {\S+} $info] {
                if {![regexp {^([^:]+):([IOB])$} $entry -> pin direction]} {
                    error "$cdl_path: $cell has an unreadable pin entry $entry"
                }
                dict set directions $cell $pin $direction
            }
        }
    }

    set result [dict create]
    dict for {cell order} $pins {
        if {![dict exists $directions $cell]} {
            continue
        }
        set table [dict get $directions $cell]
        set list {}
        foreach pin $order {
            if {![dict exists $table $pin]} {
                error "$cdl_path gives no direction for pin $pin of $cell"
            }
            lappend list [dict get $table $pin]
        }
        dict set result $cell [list $order $list]
    }
    if {[dict size $result] == 0} {
        error "$spice_path and $cdl_path share no cell"
    }
    return $result
}

# NETLIST
# Returns a dict: verilog (the module's text), loads (farads on each net that a cell
# touches, from the capacitors) and device_nets (every net a transistor touches).
proc cell_netlist::convert {spice_path cell library {cell_prefix sky130_fd_sc_hd__} {device_prefix sky130_fd_pr__}} {
    variable supplies
    set header ""
    set body {}
    set inside 0
    foreach statement [statements [files::read $spice_path]] {
        lassign $statement number tokens
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt" && [lindex $tokens 1] eq $cell} {
            set header [lrange $tokens 2 end]
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $statement
        }
    }
    if {$header eq ""} {
        error "$spice_path has no subcircuit $cell"
    }

    # ELEMENTS
    set instances {}
    set capacitors {}
    set device_nets {}
    set high_nets {}
    set low_nets {}
    set driven {}
    set read {}
    foreach statement $body {
        lassign $statement number tokens
        set where "$spice_path:$number"
        switch -glob -- [string tolower [string index [lindex $tokens 0] 0]] {
            . {
                if {[string tolower [lindex $tokens 0]] ne ".param"} {
                    error "$where: [lindex $tokens 0] inside a subcircuit"
                }
            }
            x {
                set nodes {}
                foreach token [lrange $tokens 1 end] {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    lappend nodes $token
                }
                set master [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {[llength $nodes] == 0} {
                    error "$where: an instance without nets"
                } elseif {[string match ${cell_prefix}* $master]} {
                    if {![dict exists $library $master]} {
                        error "$where: $master is not in the cell library"
                    }
                    lassign [dict get $library $master] order directions
                    if {[llength $nodes] != [llength $order]} {
                        error "$where: $master has [llength $order] pins, the line gives [llength $nodes] nets"
                    }
                    set connections {}
                    foreach pin $order direction $directions net $nodes {
                        if {$pin in $supplies} {
                            lappend [expr {$pin in {VPWR VPB} ? "high_nets" : "low_nets"}] $net
                            continue
                        }
                        lappend connections $pin $net
                        if {$direction eq "O"} {
                            lappend driven $net
                        } else {
                            lappend read $net
                        }
                    }
                    lappend instances [list [lindex $tokens 0] $master $connections]
                } elseif {[string match ${device_prefix}* $master]} {
                    lappend device_nets {*}$nodes
                } else {
                    error "$where: $master is neither a cell of $cell_prefix nor a device of $device_prefix"
                }
            }
            c {
                if {[llength $tokens] < 4} {
                    error "$where: a capacitor needs two nets and a value"
                }
                lappend capacitors [list $where {*}[lrange $tokens 1 3]]
            }
            default {
                error "$where: [lindex $tokens 0] is neither a subcircuit instance nor a capacitor"
            }
        }
    }
    if {[llength $instances] == 0} {
        error "$cell in $spice_path has no standard cell"
    }
    set high_nets [lsort -unique $high_nets]
    set low_nets [lsort -unique $low_nets]
    set power_nets [concat $high_nets $low_nets]
    foreach net $high_nets {
        if {$net in $low_nets} {
            error "$cell in $spice_path ties $net to both supplies of a cell"
        }
    }

    # WIRE LOADS
    # A capacitor to a supply loads its other net, and one between two signals loads both.
    set loads [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor where first second text
        if {[catch {value $text} farads]} {
            error "$where: $farads"
        }
        foreach net [list $first $second] {
            if {$net ni $power_nets} {
                set before [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
                dict set loads $net [expr {$before + $farads}]
            }
        }
    }

    # MODULE
    set driven [lsort -unique $driven]
    set used [lsort -unique [lmap net [concat $driven $read] {expr {$net in $power_nets ? [continue] : $net}}]]
    foreach net [dict keys $loads] {
        if {$net ni $used} {
            dict unset loads $net
        }
    }
    set ports {}
    set declarations {}
    foreach net $header {
        if {$net in $power_nets || $net ni $used} {
            continue
        }
        lappend ports $net
        lappend declarations "    [expr {$net in $driven ? "output" : "input"}] $net;"
    }
    foreach net $used {
        if {$net ni $header} {
            lappend declarations "    wire $net;"
        }
    }
    set lines [list "module $cell ([join $ports {, }]);" {*}$declarations ""]
    foreach instance $instances {
        lassign $instance name master connections
        # A pin tied to a supply is a constant.
        set pins {}
        foreach {pin net} $connections {
            if {$net in $high_nets} {
                set net 1'b1
            } elseif {$net in $low_nets} {
                set net 1'b0
            }
            lappend pins [format ".%s(%s)" $pin $net]
        }
        lappend lines "    $master $name ([join $pins {, }]);"
    }
    lappend lines "endmodule" ""

    return [dict create verilog [join $lines \n] loads $loads \
        device_nets [lsort -unique [lmap net $device_nets {expr {$net in $power_nets ? [continue] : $net}}]]]
}

#!/usr/bin/env tclsh
# Prints every row's figure of a signoff sim run beside its limit, one line a row and corner.

source [file join [file dirname [info script]] files.tcl]

# The bounds of every [[spec]] row in the configuration files given: name -> {min max unit}
proc spec_limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set name ""
        set inside 0
        foreach line [split [files::read $path] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                set name ""
                set inside [expr {$line eq {[[spec]]}}]
                continue
            }
            if {!$inside} {
                continue
            }
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                dict set limits $name {"" "" ""}
            } elseif {$name ne "" && [regexp {^(min|max|unit)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                set index [lsearch {min max unit} $key]
                dict set limits $name [lreplace [dict get $limits $name] $index $index [string trim $value]]
            }
        }
    }
    return $limits
}

proc corner_table {values configurations} {
    set limits [spec_limits $configurations]
    set output [list "| row | corner | figure | limit | netlist |" "|---|---|---|---|---|"]
    foreach entry [files::read_values $values] {
        lassign [dict values $entry] name where value unit netlist
        if {![string is double -strict $value]} {
            error "$values: row $name at $where has no number: $value"
        }
        if {![dict exists $limits $name]} {
            error "$values: row $name is in no configuration given"
        }
        lassign [dict get $limits $name] low high
        set bound [string trim [expr {$low ne "" ? "at least $low" : ""}][expr {$low ne "" && $high ne "" ? ", " : ""}][expr {$high ne "" ? "at most $high" : ""}]]
        if {$bound eq ""} {
            set bound "none (stretch or goal)"
        }
        lappend output "| $name | $where | $value $unit | $bound | $netlist |"
    }
    join $output \n
}

if {[llength $argv] < 2} {
    puts stderr "usage: corner_table.tcl VALUES_CSV CONFIGURATION..."
    exit 2
}
if {[catch {corner_table [lindex $argv 0] [lrange $argv 1 end]} result]} {
    puts stderr "corner_table.tcl: $result"
    exit 1
}
puts $result

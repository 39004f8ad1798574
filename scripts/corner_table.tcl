#!/usr/bin/env tclsh
# Prints every row's figure of a signoff sim run beside its limit, one line a row and corner.

proc read_lines {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

# The bounds of every [[spec]] row in the configuration files given: name -> {min max unit}
proc spec_limits {paths} {
    set limits [dict create]
    foreach path $paths {
        set name ""
        set inside 0
        foreach line [read_lines $path] {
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
    set lines [read_lines $values]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$values: unexpected header: [lindex $lines 0]"
    }
    set output [list "| row | corner | figure | limit | netlist |" "|---|---|---|---|---|"]
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != 5 || ![string is double -strict [lindex $cells 2]]} {
            error "$values: cannot read line: $line"
        }
        lassign $cells name where value unit netlist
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

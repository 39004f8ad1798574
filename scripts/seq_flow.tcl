source [file join [file dirname [info script]] files.tcl]

namespace eval seq_flow {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ROUTING
# The detailed router prints a count after each of its passes, and the last one stands. A
# log without the router's closing line is cut short.
proc seq_flow::route_violations {path} {
    set text [files::read $path]
    set counts [regexp -all -inline {Number of violations = (\d+)} $text]
    if {[llength $counts] == 0} {
        error "$path has no violation count"
    }
    if {![string match "*Complete detail routing*" $text]} {
        error "$path does not reach the end of detailed routing"
    }
    return [lindex $counts end]
}

# TIMING
# One line "CORNER setup_ns X hold_ns Y" for each corner, from flow/corner_slack.tcl.
proc seq_flow::corner_slacks {path corners} {
    variable number
    set text [files::read $path]
    set slacks [dict create]
    foreach corner $corners {
        set found [regexp -all -line -inline "^$corner setup_ns ($number) hold_ns ($number)\$" $text]
        if {[llength $found] != 3} {
            error "$path needs exactly one slack line for the $corner corner"
        }
        dict set slacks $corner [lrange $found 1 2]
    }
    return $slacks
}

# FRAME FROM CLOCK_GEN
# One OpenSTA path report in JSON (flow/frame_arrival.tcl), the path to the frame port of the
# given type. Returns its arrival and edge at the port in ns, and every net it crosses. tcllib
# is required here and not at the top, so that the slack readers run on a bare tclsh.
proc seq_flow::frame_path {path type} {
    package require json
    set text [files::read $path]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not a timing report: $report"
    }
    if {![dict exists $report checks] || [llength [dict get $report checks]] != 1} {
        error "$path needs exactly one path"
    }
    set check [lindex [dict get $report checks] 0]
    foreach key {path_type endpoint source_clock_path source_path} {
        if {![dict exists $check $key]} {
            error "$path has no $key"
        }
    }
    if {[dict get $check endpoint] ne "frame" || [dict get $check path_type] ne $type} {
        error "$path holds a [dict get $check path_type] path to [dict get $check endpoint], not a $type path to frame"
    }
    set nets {}
    foreach point [concat [dict get $check source_clock_path] [dict get $check source_path]] {
        if {[dict exists $point net]} {
            lappend nets [dict get $point net]
        }
    }
    set port [lindex [dict get $check source_path] end]
    set result [dict create]
    if {[dict get $port pin] ne "frame" || ![dict exists $port arrival] || ![dict exists $port slew]} {
        error "$path does not end with frame's arrival and slew"
    }
    foreach key {arrival slew} {
        set value [dict get $port $key]
        if {![string is double -strict $value]} {
            error "$path gives frame a $key of $value"
        }
        dict set result ${key}_ns [expr {$value * 1e9}]
    }
    dict set result nets [lsort -unique $nets]
    return $result
}

# frame's latest arrival and edge at slow and its earliest at fast, for the constraints. A
# path through a net that a transistor touches is refused, because the Liberty netlist
# leaves the transistor's load out.
proc seq_flow::frame_delays {slow_report fast_report device_nets} {
    set result [dict create]
    foreach {report type bound} [list $slow_report max max $fast_report min min] {
        set timing [frame_path $report $type]
        foreach net [dict get $timing nets] {
            if {$net in $device_nets} {
                error "$report: frame's $type path crosses $net, which a transistor loads"
            }
        }
        dict set result frame_${bound}_ns [dict get $timing arrival_ns]
        dict set result frame_slew_${bound}_ns [dict get $timing slew_ns]
    }
    if {[dict get $result frame_min_ns] > [dict get $result frame_max_ns]} {
        error "frame's earliest arrival [dict get $result frame_min_ns] ns is later than its latest"
    }
    return $result
}

# Figures of one flow run: each corner's slacks, then the routing count and the worst slacks.
proc seq_flow::report {route_log slack_report {corners {slow fast}}} {
    set result [dict create]
    set slacks [corner_slacks $slack_report $corners]
    dict for {corner pair} $slacks {
        lassign $pair setup hold
        dict set result setup_slack_${corner}_ns $setup
        dict set result hold_slack_${corner}_ns $hold
    }
    dict set result route_violations [route_violations $route_log]
    dict set result setup_slack_ns [tcl::mathfunc::min {*}[lmap pair [dict values $slacks] {lindex $pair 0}]]
    dict set result hold_slack_ns [tcl::mathfunc::min {*}[lmap pair [dict values $slacks] {lindex $pair 1}]]
    return $result
}

proc seq_flow::figure_lines {result} {
    set lines {}
    dict for {name value} $result {
        if {[string is integer -strict $value]} {
            lappend lines [format "%s = %d" $name $value]
        } else {
            lappend lines [format "%s = %.4f" $name $value]
        }
    }
    return [join $lines \n]
}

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

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts seq_flow.tcl]
set cases [file join $here cases]

proc case {name} {
    global cases
    file join $cases $name
}

# ROUTING
test route-last-pass {the last pass's count stands, not the first} -body {
    seq_flow::route_violations [case seq_route.txt]
} -result 0

test route-open {violations left by the last pass are counted} -body {
    seq_flow::route_violations [case seq_route_open.txt]
} -result 3

test route-cut {a log that stops before the end of routing fails} -body {
    seq_flow::route_violations [case seq_route_cut.txt]
} -returnCodes error -match glob -result {*does not reach the end of detailed routing}

test route-missing {a missing log fails} -body {
    seq_flow::route_violations [case absent.txt]
} -returnCodes error -result "no readable file at [case absent.txt]"

# TIMING
test slack-known {each corner's pair is read as written} -body {
    seq_flow::corner_slacks [case seq_slack.txt] {slow fast}
} -result {slow {-0.1234 0.3851} fast {0.4625 0.0198}}

test slack-worst {setup is worst at slow and hold at fast} -body {
    set result [seq_flow::report [case seq_route.txt] [case seq_slack.txt]]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns] [dict get $result route_violations]
} -result {-0.1234 0.0198 0}

test slack-worst-swapped {setup is worst at fast and hold at slow, lines in the other order} -body {
    set result [seq_flow::report [case seq_route.txt] [case seq_slack_swapped.txt]]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns]
} -result {-0.2000 0.0100}

test slack-no-corner {a corner without its line fails} -body {
    seq_flow::report [case seq_route.txt] [case seq_slack_no_fast.txt]
} -returnCodes error -match glob -result {*exactly one slack line for the fast corner}

test slack-garbled {a slack that is not a number fails} -body {
    seq_flow::report [case seq_route.txt] [case seq_slack_garbled.txt]
} -returnCodes error -match glob -result {*exactly one slack line for the fast corner}

test slack-twice {a corner given twice fails} -body {
    seq_flow::corner_slacks [case seq_slack_twice.txt] {slow fast}
} -returnCodes error -match glob -result {*exactly one slack line for the slow corner}

test slack-missing {a missing report fails} -body {
    seq_flow::corner_slacks [case absent.txt] {slow fast}
} -returnCodes error -result "no readable file at [case absent.txt]"

# FRAME FROM CLOCK_GEN
test frame-slow {the latest arrival and edge at the port, in ns, and the nets on the way} -body {
    set timing [seq_flow::frame_path [case frame_slow.json] max]
    list [format %.4f [dict get $timing arrival_ns]] [format %.4f [dict get $timing slew_ns]] [dict get $timing nets]
} -result {1.9870 0.0519 {clk_count clk_in count0 frame in_slot0}}

test frame-delays {latest from the slow report, earliest from the fast one} -body {
    set delays [seq_flow::frame_delays [case frame_slow.json] [case frame_fast.json] {clk_sample sample0}]
    lmap name {frame_max_ns frame_min_ns frame_slew_max_ns frame_slew_min_ns} {format %.4f [dict get $delays $name]}
} -result {1.9870 0.5595 0.0519 0.0202}

test frame-swapped {reports given in the other order fail} -body {
    seq_flow::frame_delays [case frame_fast.json] [case frame_slow.json] {}
} -returnCodes error -match glob -result {*holds a min path to frame, not a max path to frame}

test frame-device-net {a path through a net that a transistor loads fails} -body {
    seq_flow::frame_delays [case frame_slow.json] [case frame_fast.json] {count0 sample0}
} -returnCodes error -match glob -result {*frame's max path crosses count0, which a transistor loads}

test frame-other-port {a path to another port fails} -body {
    seq_flow::frame_path [case frame_other_port.json] max
} -returnCodes error -match glob -result {*holds a max path to tm_out, not a max path to frame}

test frame-no-slew {a port point without its slew fails} -body {
    seq_flow::frame_path [case frame_no_slew.json] max
} -returnCodes error -match glob -result {*does not end with frame's arrival and slew}

test frame-two-paths {a report with two paths fails} -body {
    seq_flow::frame_path [case frame_two_paths.json] max
} -returnCodes error -match glob -result {*needs exactly one path}

test frame-cut {a report cut short fails} -body {
    seq_flow::frame_path [case frame_cut.json] max
} -returnCodes error -match glob -result {*is not a timing report*}

test frame-missing {a missing report fails} -body {
    seq_flow::frame_path [case absent.json] max
} -returnCodes error -result "no readable file at [case absent.json]"

# PRINTED FIGURES
test figure-lines {figures are printed as name = number} -body {
    seq_flow::figure_lines [seq_flow::report [case seq_route.txt] [case seq_slack.txt]]
} -result "setup_slack_slow_ns = -0.1234\nhold_slack_slow_ns = 0.3851\nsetup_slack_fast_ns = 0.4625\nhold_slack_fast_ns = 0.0198\nroute_violations = 0\nsetup_slack_ns = -0.1234\nhold_slack_ns = 0.0198"

cleanupTests

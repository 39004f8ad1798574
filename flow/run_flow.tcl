set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seq_flow.tcl]
set design sky130hd/sequencer

proc give_up {message} {
    puts stderr "run_flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        give_up "$name is not set to a folder"
    }
}
if {$argc > 1} {
    give_up "usage: tclsh flow/run_flow.tcl \[WORK_FOLDER\]"
}
set work [file normalize [expr {$argc == 1 ? [lindex $argv 0] : [file join $root build flow]}]]

# FLOW
# Every run starts from nothing, so that no result of an earlier run with other constraints
# or settings is kept by the flow's make.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder $design]
}
file mkdir $work
set log [file join $work flow.log]
if {[catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_HOME=$::env(FLOW_HOME) NUM_CORES=1 >& $log
}]} {
    catch {puts stderr [exec tail -n 30 $log]}
    give_up "the flow failed, see $log"
}

# FIGURES
if {[catch {
    seq_flow::report [file join $work logs $design base 5_2_route.log] \
        [file join $work reports $design base 6_corner_slack.rpt]
} result]} {
    give_up $result
}
puts [seq_flow::figure_lines $result]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts seq_flow.tcl]
source [file join $root scripts cell_netlist.tcl]
set design sky130hd/sequencer
set config [file join $root flow config.mk]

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

# Every run starts from nothing, so that no result of an earlier run with other constraints
# or settings is kept by the flow's make.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder $design]
}
set frame_work [file join $work frame]
file delete -force $frame_work
file mkdir $frame_work

# FRAME
# clock_gen's standard cells, from its schematic and the kit's cell netlists, are timed on
# the flow's own Liberty corners, and the constraints take frame's arrival from them.
if {[catch {
    foreach name {SLOW_LIB_FILES FAST_LIB_FILES} {
        set ::env($name) [exec make -s --no-print-directory -f $config \
            -E {print-%: ; @echo $($*)} print-$name]
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set library [cell_netlist::library [file join $kit spice sky130_fd_sc_hd.spice] \
        [file join $kit cdl sky130_fd_sc_hd.cdl]]
    set clock_gen [cell_netlist::convert [file join $root circuits clock_gen.spice] clock_gen $library]
    files::write [file join $frame_work clock_gen.v] [dict get $clock_gen verilog]
    files::write [file join $frame_work loads.tcl] [join [lmap {net farads} [dict get $clock_gen loads] {
        format "set_load %.3f \[get_nets %s\]" [expr {$farads * 1e15}] $net
    }] \n]\n
    set ::env(FRAME_NETLIST) [file join $frame_work clock_gen.v]
    set ::env(FRAME_LOADS) [file join $frame_work loads.tcl]
    set ::env(FRAME_REPORTS) $frame_work
    exec sta -no_splash -exit [file join $root flow frame_arrival.tcl] >& [file join $frame_work sta.log]
    set frame [seq_flow::frame_delays [file join $frame_work slow.json] \
        [file join $frame_work fast.json] [dict get $clock_gen device_nets]]
} message]} {
    give_up "frame timing: $message"
}
dict for {name value} $frame {
    set ::env([string toupper $name]) [format %.4f $value]
}

# FLOW
set log [file join $work flow.log]
if {[catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config \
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
puts [seq_flow::figure_lines [dict merge $frame $result]]

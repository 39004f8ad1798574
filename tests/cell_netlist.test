package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts cell_netlist.tcl]
set cases [file join $here cases]

proc case {name} {
    global cases
    file join $cases $name
}

proc library {} {
    cell_netlist::library [case cells.spice] [case cells.cdl]
}

# CELL LIBRARY
test library-order {pins in the SPICE order, a continued header joined} -body {
    dict get [library] sky130_fd_sc_hd__dfrtp_1
} -result {{CLK D RESET_B VGND VNB VPB VPWR Q} {I I I I I I I O}}

test library-second-pininfo {a direction on a second PININFO line is kept} -body {
    lindex [dict get [library] sky130_fd_sc_hd__dfrtp_1] 1 end
} -result O

test library-no-direction {a pin without a direction fails} -body {
    cell_netlist::library [case cells.spice] [case cells_no_direction.cdl]
} -returnCodes error -match glob -result {*gives no direction for pin X of sky130_fd_sc_hd__buf_4}

test library-missing {a missing cell netlist fails} -body {
    cell_netlist::library [case absent.spice] [case cells.cdl]
} -returnCodes error -result "no readable file at [case absent.spice]"

# VALUES
test value-units {engineering suffixes scale the value} -body {
    lmap text {10f 1.5p 2n 3 4meg} {format %.4g [cell_netlist::value $text]}
} -result {1e-14 1.5e-12 2e-09 3 4e+06}

test value-garbled {an unknown suffix fails} -body {
    cell_netlist::value 10q
} -returnCodes error -result {10q is not a plain value}

# NETLIST
test convert-verilog {cells with named pins, supplies dropped, tied pins as constants} -body {
    dict get [cell_netlist::convert [case counter.spice] counter [library]] verilog
} -result {module counter (clk, rst_n, frame);
    input clk;
    input rst_n;
    output frame;
    wire slot;
    wire slot_n;

    sky130_fd_sc_hd__dfrtp_1 Xflop (.CLK(clk), .D(slot_n), .RESET_B(rst_n), .Q(slot));
    sky130_fd_sc_hd__nor2_1 Xnot (.A(slot), .B(1'b0), .Y(slot_n));
    sky130_fd_sc_hd__buf_4 Xout (.A(slot), .X(frame));
endmodule
}

test convert-loads {a capacitor to a supply loads one net, one between signals both, none on a transistor's own net} -body {
    set loads [dict get [cell_netlist::convert [case counter.spice] counter [library]] loads]
    lmap net [lsort [dict keys $loads]] {format "%s %.4g" $net [dict get $loads $net]}
} -result {{slot 1.15e-14} {slot_n 1.5e-15}}

test convert-device-nets {the nets a transistor touches, supplies left out} -body {
    dict get [cell_netlist::convert [case counter.spice] counter [library]] device_nets
} -result {gate slot_n}

test convert-short-line {a cell line with a net missing fails at its line} -body {
    cell_netlist::convert [case counter_short_line.spice] counter [library]
} -returnCodes error -match glob -result {*counter_short_line.spice:6: sky130_fd_sc_hd__nor2_1 has 7 pins, the line gives 6 nets}

test convert-unknown-cell {a cell the library lacks fails} -body {
    cell_netlist::convert [case counter_unknown_cell.spice] counter [library]
} -returnCodes error -match glob -result {*:7: sky130_fd_sc_hd__buf_16 is not in the cell library}

test convert-other-kit {a subcircuit of another kit is neither a cell nor a device} -body {
    cell_netlist::convert [case counter_other_kit.spice] counter [library]
} -returnCodes error -match glob -result {*:7: nokit_fd_sc_hd__buf_4 is neither a cell of sky130_fd_sc_hd__ nor a device of sky130_fd_pr__}

test convert-bad-value {a capacitor with an unreadable value fails at its line} -body {
    cell_netlist::convert [case counter_bad_value.spice] counter [library]
} -returnCodes error -match glob -result {*counter_bad_value.spice:9: 10q is not a plain value}

test convert-no-subcircuit {a subcircuit that is not there fails} -body {
    cell_netlist::convert [case counter.spice] clock_gen [library]
} -returnCodes error -match glob -result {*has no subcircuit clock_gen}

cleanupTests

// The sequencer as d_cosim sees it: its ports by name, in the order of the deck's bridges.
`timescale 1ns/1ps
module tester_top (
    input  wire clk,
    input  wire rst_n,
    input  wire frame,
    output wire tm,
    output wire men,
    output wire trst,
    output wire msel0,
    output wire msel1,
    output wire record,
    output wire done
);
    sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .frame(frame),
        .tm(tm), .men(men), .trst(trst), .msel0(msel0), .msel1(msel1), .record(record), .done(done)
    );
endmodule

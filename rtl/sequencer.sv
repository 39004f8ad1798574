// Tester sequencer that steps the test multiplexer through the four held channels.
`timescale 1ps/1fs

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic frame,
    output logic tm,
    output logic men,
    output logic trst,
    output logic msel0,
    output logic msel1,
    output logic record,
    output logic done
);

    // The test driver's bias settles within 1 % about 15 ns after men rises, and the held
    // outputs, pb and vcm within 0.1 % 20 ns after it.
    localparam int LEAD = 4;     // whole periods from the lock to the first recorded one
    localparam int RECORDS = 32;
    localparam int LAST = LEAD + RECORDS;

    // RESET SYNCHRONISER
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // SLOT RING AND PERIOD COUNT
    // frame sampled high means the edge ended slot 0, so it loads slot 1. frame arrives late
    // in the period at the slow corner, so it feeds this one register and nothing else, and
    // the ring carries the phase on to slot 0, where the decisions for the next period are
    // taken. The ring stays empty until the first frame, which is the lock. count moves at
    // the start of each slot 2 and stands for at least three edges before it moves again, so
    // its carries and the decisions taken from it are registered a cycle ahead to keep every
    // path short at the slow corner.
    logic       active;
    logic       slot0, slot1, slot2, slot3;
    logic [5:0] count;           // periods begun since the lock
    logic [5:1] carry;           // carry[i] = &count[i-1:0]
    logic       record_due;      // the period that frame starts next is recorded
    logic       last_due;        // the last recorded period is under way
    logic       reads_next;      // the next slot is slot 2 or 3 of a recorded period
    logic       slot3_next;      // the next slot is slot 3 of a recorded period

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            active <= 1'b0;
            slot0 <= 1'b0;
            slot1 <= 1'b0;
            slot2 <= 1'b0;
            slot3 <= 1'b0;
            count <= 6'd0;
            carry <= 5'd0;
            record_due <= 1'b0;
            last_due <= 1'b0;
            record <= 1'b0;
            done <= 1'b0;
            reads_next <= 1'b0;
            slot3_next <= 1'b0;
        end else begin
            active <= 1'b1;
            slot1 <= frame;
            slot2 <= slot1;
            slot3 <= slot2;
            slot0 <= slot3;
            if (slot1 && !done)
                count <= count ^ {carry, 1'b1};
            carry <= {&count[4:0], &count[3:0], &count[2:0], &count[1:0], count[0]};
            record_due <= count >= LEAD && count < LAST;
            last_due <= count == LAST;
            record <= slot0 ? record_due : record && !slot3;
            done <= done || (slot3 && last_due);
            reads_next <= slot0 ? record_due : record && slot1;
            slot3_next <= record && slot1;
        end
    end

    // WINDOW ORDER
    // Window w of a recorded period reads channel w ^ order, and order steps once a recorded
    // period, so over four periods every channel is read once in every window. Whatever a
    // window's position adds to its read (settling since the sample, the driver's history)
    // then falls on every channel alike and drops out of their relative delays.
    logic [1:0] order;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync)
            order <= 2'd0;
        else if (slot3 && record)
            order <= order + 2'd1;
    end

    // WINDOW STAGE
    // trst, msel1 and the msel0 gate hang on the clk port rather than on the tree
    // (flow/port_stage.tcl), so each window edge comes one clock-to-output delay after its
    // clk edge. Their inputs are settled a slot ahead.
    logic low_half;              // msel0 in the low halves of slots 1 to 3
    logic high_half;             // msel0 in the high halves of slots 1 to 3

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            trst <= 1'b0;
            msel1 <= 1'b0;
            low_half <= 1'b0;
            high_half <= 1'b0;
        end else begin
            trst <= !reads_next;
            msel1 <= order[1] ? reads_next && !slot3_next : slot3_next;
            low_half <= (slot0 ? record_due : low_half && !slot3) && !order[0];
            high_half <= (slot0 ? record_due : high_half && !slot3) && order[0];
        end
    end

    // msel0 takes every window edge from clk itself. The halves change only at the edges
    // that start slots 1 and 0, while trst holds the driver in reset, so msel0 follows them
    // a period and a half before the next read (a multicycle path in flow/constraint.sdc).
    // In odd orders high_half falls only after the rising edge that ends window 3, so msel0
    // pulses high for one clock-to-output delay there, after the read and while trst rises.
    assign msel0 = clk ? high_half : low_half;
    assign tm = active;
    assign men = active;

endmodule

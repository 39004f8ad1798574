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

    // The test driver's bias (tg) takes about 90 ns after men rises to come within 10 % of its
    // level. Reads taken earlier put the entry into the phases.
    localparam int LEAD = 20;    // whole periods from the lock to the first recorded one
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
    // frame sampled high means the edge ended slot 0, so it loads slot 1. The ring stays
    // empty until then, which is the lock. count moves at the start of each slot 2 and stands
    // for at least three edges before it moves again, so its carries and the decisions taken
    // from it are registered a cycle ahead to keep every path short at the slow corner.
    logic       active;
    logic       slot1, slot2, slot3;
    logic [5:0] count;           // periods begun since the lock
    logic [5:1] carry;           // carry[i] = &count[i-1:0]
    logic       record_due;      // the period that frame starts next is recorded
    logic       last_due;        // the last recorded period is under way
    logic       reads_next;      // the next slot is slot 2 or 3 of a recorded period
    logic       slot3_next;      // the next slot is slot 3 of a recorded period

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            active <= 1'b0;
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
            slot2 <= slot1 && !frame;
            slot3 <= slot2 && !frame;
            if (slot1 && !done)
                count <= count ^ {carry, 1'b1};
            carry <= {&count[4:0], &count[3:0], &count[2:0], &count[1:0], count[0]};
            record_due <= count >= LEAD && count < LAST;
            last_due <= count == LAST;
            record <= frame ? record_due : record && !slot3;
            done <= done || (slot3 && last_due);
            reads_next <= frame ? record_due : record && slot1;
            slot3_next <= !frame && record && slot1;
        end
    end

    // WINDOW STAGE
    // These registers, the msel0 gate and every register that takes frame hang on the clk
    // port rather than on the tree (flow/port_stage.tcl), so each window edge comes one
    // clock-to-output delay after its clk edge. Their inputs are settled a slot ahead.
    logic channel_slots;         // slot 2 or 3 of a recorded period

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            trst <= 1'b0;
            msel1 <= 1'b0;
            channel_slots <= 1'b0;
        end else begin
            trst <= !reads_next;
            msel1 <= slot3_next;
            channel_slots <= reads_next;
        end
    end

    // Channels 1 and 3 start on the falling edge, which msel0 takes from clk itself.
    // channel_slots moves only while clk is high and msel0 is held low, so msel0 cannot glitch.
    assign msel0 = channel_slots && !clk;
    assign tm = active;
    assign men = active;

endmodule

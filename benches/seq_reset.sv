`timescale 1ps/1fs

module seq_reset;

    localparam int PERIOD = 2500;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic frame = 1'b0;
    logic tm, men, trst, msel0, msel1, record, done;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // FRAME
    // A free-running slot count stands in for clock_gen: frame is high in slot 0 and
    // follows the rising edge by 300 ps.
    logic [1:0] slot = 2'd3;
    always @(posedge clk) begin
        slot <= slot + 2'd1;
        frame <= #300 (slot == 2'd3);
    end

    // CHECKS
    int unknown = 0;
    int nonzero = 0;
    int points = 0;

    task automatic check_known(input string where);
        logic [6:0] outputs;
        outputs = {tm, men, trst, msel0, msel1, record, done};
        points++;
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d at %s (%0t ps)", bit_index, where, $time);
            end
        end
    endtask

    task automatic check_zero(input string where);
        logic [6:0] outputs;
        outputs = {tm, men, trst, msel0, msel1, record, done};
        if (outputs !== 7'b0) begin
            nonzero++;
            $display("outputs %b, not 0, %s (%0t ps)", outputs, where, $time);
        end
    endtask

    // RESET AND RELEASE
    // The reset is asserted once the sequencer has run from an unknown start, between clk
    // edges, so only the asynchronous path can clear the outputs in time.
    initial begin
        #(20 * PERIOD + 700);
        rst_n = 1'b0;
        #1 check_zero("1 ps after rst_n falls");
        #(6 * PERIOD);
        check_zero("with rst_n low");

        #(PERIOD / 3) rst_n = 1'b1;
        #1 check_known("1 ps after release");
        #(3 * PERIOD) check_known("3 periods after release");
        #(12 * PERIOD) check_known("while waiting to record");
        #(30 * PERIOD) check_known("while recording");
        wait (done === 1'b1);
        #(8 * PERIOD) check_known("after done");

        $display("checked_points = %0d", points);
        $display("nonzero_in_reset = %0d", nonzero);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // The wait for done is bounded in simulated time.
    initial begin
        #(400 * PERIOD);
        $display("done never rose");
        $display("unknown_outputs = %0d", unknown + 7);
        $finish;
    end

endmodule

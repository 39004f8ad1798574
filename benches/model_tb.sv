// Coherent SNDR record of the real-number model, on the same timing as the transistor bench.
`timescale 1ps/1fs

module model_tb;

    // MODEL PARAMETERS
    parameter real TAU0 = 50e-12, TAU1 = 50e-12, TAU2 = 50e-12, TAU3 = 50e-12;
    parameter real DELAY0 = 150e-12, DELAY1 = 150e-12, DELAY2 = 150e-12, DELAY3 = 150e-12;
    parameter real GAIN0 = 0.87, GAIN1 = 0.87, GAIN2 = 0.87, GAIN3 = 0.87;
    parameter real OFFSET0 = 0.0, OFFSET1 = 0.0, OFFSET2 = 0.0, OFFSET3 = 0.0;
    parameter real A3_0 = 0.0, A3_1 = 0.0, A3_2 = 0.0, A3_3 = 0.0;

    // RECORD
    parameter real FIN = 96.875e6;
    parameter real AMPLITUDE = 0.5;        // differential peak, V
    parameter integer READS = 128;
    parameter integer LEADIN = 4;          // periods before the first read
    parameter real STEP_PS = 1.0;          // input update

    localparam real PI = 3.141592653589793;

    // CLOCK, RESET, INPUT
    // clk rises at n x 2.5 ns. Each delay parameter is measured from the rig's clk crossing
    // vdd/2, so the model samples 25 ps earlier than the transistors, which moves every
    // channel alike and leaves the spectrum's magnitudes unchanged.
    logic clk = 1'b1;
    logic rst_n = 1'b0;
    real vin = 0.0;

    always #1250 clk = ~clk;
    initial #3100 rst_n = 1'b1;
    always #(STEP_PS) vin = AMPLITUDE * $sin(2.0 * PI * FIN * $realtime * 1e-12);

    // MODEL
    logic frame;
    logic [3:0] tracking;
    real out0, out1, out2, out3, test;

    thistle_model #(
        .TAU0(TAU0), .TAU1(TAU1), .TAU2(TAU2), .TAU3(TAU3),
        .DELAY0(DELAY0), .DELAY1(DELAY1), .DELAY2(DELAY2), .DELAY3(DELAY3),
        .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
        .OFFSET0(OFFSET0), .OFFSET1(OFFSET1), .OFFSET2(OFFSET2), .OFFSET3(OFFSET3),
        .A3_0(A3_0), .A3_1(A3_1), .A3_2(A3_2), .A3_3(A3_3),
        .NOISE(0.0)
    ) dut (
        .vin(vin), .clk(clk), .rst_n(rst_n), .tm(1'b0),
        .msel0(1'b0), .msel1(1'b0), .men(1'b0), .trst(1'b0),
        .frame(frame), .tracking(tracking),
        .out0(out0), .out1(out1), .out2(out2), .out3(out3), .test(test)
    );

    // HELD READS
    // Every read is taken 7.0 ns after its channel's sampling instant, as in the transistor
    // bench, after the other channels' B changes that the crosstalk term follows.
    integer handle;
    integer instants = 0;                  // channel 0's sampling instants so far
    integer count = 0;

    initial begin
        handle = $fopen("reads.txt", "w");
        if (handle == 0) begin
            $display("error: cannot write reads.txt");
            $finish;
        end
        $fdisplay(handle, "fin %.9e\nfs 4e8\namplitude %.9e\nreads %0d", FIN, AMPLITUDE, READS);
    end

    task automatic take(input integer k, input real value);
        if (k == 0) instants = instants + 1;
        if (instants > LEADIN && count < READS) begin
            if (count % 4 != k) begin
                $display("error: read %0d came from channel %0d", count, k);
                $finish;
            end
            $fdisplay(handle, "%.12e", value);
            count = count + 1;
            if (count == READS) begin
                $fclose(handle);
                $finish;
            end
        end
    endtask

    always @(negedge tracking[0]) #7000 take(0, out0);
    always @(negedge tracking[1]) #7000 take(1, out1);
    always @(negedge tracking[2]) #7000 take(2, out2);
    always @(negedge tracking[3]) #7000 take(3, out3);

    // A ring that never runs must not leave a short record behind silently.
    initial begin
        #((LEADIN + READS / 4 + 4) * 10000.0);
        $display("error: %0d of %0d reads taken", count, READS);
        $finish;
    end

endmodule

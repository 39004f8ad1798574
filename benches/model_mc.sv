`timescale 1ps/1fs

module model_mc;

    parameter integer TRIALS = 1000;
    parameter integer READS = 32;          // a trial's record, eight reads a channel
    parameter real SIGMA_R = 0.01;
    parameter real W0_TAU = 0.8;
    parameter real FIN = 1687.5e6;         // bin 7 of 32 at 400 MS/s, four times folded
    parameter integer SEED = 1;
    parameter real STEP_PS = 5.0;          // input update

    localparam real PI = 3.141592653589793;
    localparam real TAU = W0_TAU / (2.0 * PI * FIN);

    // CLOCK, RESET, INPUT
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.0;

    always #1250 clk = ~clk;
    initial #3100 rst_n = 1'b1;
    always #(STEP_PS) vin = 0.5 * $sin(2.0 * PI * FIN * $realtime * 1e-12);

    // MODEL: IDEAL BUT FOR EACH CHANNEL'S TIME CONSTANT
    logic frame;
    logic [3:0] tracking;
    real out0, out1, out2, out3, test;

    thistle_model #(
        .TAU0(TAU), .TAU1(TAU), .TAU2(TAU), .TAU3(TAU),
        .GAIN0(1.0), .GAIN1(1.0), .GAIN2(1.0), .GAIN3(1.0)
    ) dut (
        .vin(vin), .clk(clk), .rst_n(rst_n), .tm(1'b0),
        .msel0(1'b0), .msel1(1'b0), .men(1'b0), .trst(1'b0),
        .frame(frame), .tracking(tracking),
        .out0(out0), .out1(out1), .out2(out2), .out3(out3), .test(test)
    );

    // TRIALS
    // Each trial draws four time constants tau (1 + r_k) and records the next READS held
    // samples from channel 0 on. New values are set just after channel 3 samples, 2 ps into
    // channel 0's track, which is 33 time constants long.
    integer seed = SEED;
    integer trial = -1;
    integer count = 0;
    integer handle;
    real r;

    task automatic draw();
        for (int k = 0; k < 4; k++) begin
            r = SIGMA_R * $dist_normal(seed, 0, 1000000) * 1e-6;
            dut.set_channel(k, TAU * (1.0 + r), 150e-12, 1.0, 0.0, 0.0);
            $fwrite(handle, " %.9e", r);
        end
    endtask

    string record;

    initial begin
        if (!$value$plusargs("record=%s", record)) record = "model_mc.txt";
        handle = $fopen(record, "w");
        if (handle == 0) begin
            $display("error: cannot write %s", record);
            $finish;
        end
        $fdisplay(handle, "trials %0d\nreads %0d\nfin %.9e\nfs 4e8\ntau %.9e\nsigma_r %.6g", TRIALS, READS, FIN, TAU, SIGMA_R);
    end

    always @(negedge tracking[3]) begin
        #2;
        if (trial < 0 || count == READS) begin
            trial = trial + 1;
            count = 0;
            if (trial == TRIALS) begin
                $fclose(handle);
                $finish;
            end
            $fwrite(handle, "trial %0d", trial);
            draw();
            $fwrite(handle, "\n");
        end
    end

    task automatic take(input real value);
        if (trial >= 0 && trial < TRIALS && count < READS) begin
            $fdisplay(handle, "%.12e", value);
            count = count + 1;
        end
    endtask

    always @(negedge tracking[0]) #1 take(dut.held[0]);
    always @(negedge tracking[1]) #1 take(dut.held[1]);
    always @(negedge tracking[2]) #1 take(dut.held[2]);
    always @(negedge tracking[3]) #1 take(dut.held[3]);

endmodule

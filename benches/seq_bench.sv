`timescale 1ps/1fs

module seq_bench;

    localparam int PERIOD = 2500;
    localparam int GUARD = 2;        // every check samples this long before a clk edge
    localparam int RELEASE_POINTS = 12;
    localparam int RUN_LIMIT = 240;  // clk periods from release to done, at most

    // CLOCK
    // before_fall and before_rise pulse GUARD ps ahead of each clk edge, so the checks see
    // what the front end held up to that edge, in the RTL and in a zero-delay netlist alike.
    logic clk = 1'b0;
    logic before_rise = 1'b0;
    logic before_fall = 1'b0;
    int high_time = PERIOD / 2;

    initial begin
        #(PERIOD / 2);
        forever begin
            #(PERIOD - high_time - GUARD) before_rise = 1'b1;
            #GUARD begin
                before_rise = 1'b0;
                clk = 1'b1;
            end
            #(high_time - GUARD) before_fall = 1'b1;
            #GUARD begin
                before_fall = 1'b0;
                clk = 1'b0;
            end
        end
    end

    // INPUT
    // A 2.1 MHz tone moves the held outputs from period to period, and the unequal channel
    // offsets in the rigs keep the four held outputs 30 mV apart.
    real vin = 0.0;
    always #50 vin = 0.4 * $sin(2.0 * 3.141592653589793 * 2.1e6 * $realtime * 1e-12);

    // RIGS
    // The front end's ring leaves reset with the sequencer, one clk period later, or
    // (sequencer_late) one clk period earlier.
    logic rst_n = 1'b0;

    seq_rig #(.LATENCY(0), .SEQUENCER_DELAY(0), .NAME("latency 0"))
        same (.clk, .rst_n, .before_rise, .before_fall, .vin);
    seq_rig #(.LATENCY(1), .SEQUENCER_DELAY(0), .NAME("latency 1"))
        ring_late (.clk, .rst_n, .before_rise, .before_fall, .vin);
    seq_rig #(.LATENCY(0), .SEQUENCER_DELAY(PERIOD), .NAME("sequencer one period late"))
        sequencer_late (.clk, .rst_n, .before_rise, .before_fall, .vin);

    // RUNS
    // Each run asserts rst_n between clk edges, holds it for four periods and releases it at
    // one of RELEASE_POINTS places in the clk period, from 1 ps after the rising edge to 1 ps
    // before the next.
    int duty_options[2] = '{45, 55};
    int runs = 0;
    int release_at;
    string label;

    initial begin
        $timeformat(-12, 0, " ps", 0);
        for (int duty_index = 0; duty_index < 2; duty_index++) begin
            high_time = PERIOD * duty_options[duty_index] / 100;
            for (int point = 0; point < RELEASE_POINTS; point++) begin
                release_at = point == 0 ? 1
                    : point == RELEASE_POINTS - 1 ? PERIOD - 1
                    : point * PERIOD / (RELEASE_POINTS - 1);
                label = $sformatf("duty %0d %%, release %0d ps after the rising edge",
                    duty_options[duty_index], release_at);

                @(posedge clk) #(PERIOD / 3) rst_n = 1'b0;
                same.start_run(label);
                ring_late.start_run(label);
                sequencer_late.start_run(label);
                repeat (4) @(posedge clk);
                #(release_at) rst_n = 1'b1;

                for (int count = 0; count < RUN_LIMIT; count++) begin
                    @(posedge clk);
                    if (same.finished && ring_late.finished && sequencer_late.finished)
                        break;
                end
                repeat (12) @(posedge clk);
                same.end_run();
                ring_late.end_run();
                sequencer_late.end_run();
                runs++;
            end
        end

        $display("runs = %0d", runs);
        $display("reads = %0d", same.reads + ring_late.reads + sequencer_late.reads);
        $display("failures = %0d", same.failures + ring_late.failures + sequencer_late.failures);
        $finish;
    end

endmodule


// One front-end model and one sequencer, and the checks on both.
module seq_rig #(
    parameter int LATENCY = 0,
    parameter int SEQUENCER_DELAY = 0,
    parameter string NAME = ""
) (
    input logic clk,
    input logic rst_n,
    input logic before_rise,
    input logic before_fall,
    input real vin
);

    localparam real TOLERANCE = 1e-3;    // V, against 30 mV between channels
    localparam int MIN_WINDOW = 1100;    // ps
    localparam int DRIVER_START = 20000; // ps from men rising to the first record
    localparam int RECORDS = 32;
    localparam int MESSAGES = 20;
    localparam int GUARD = 2;

    // DEVICES
    logic sequencer_rst_n = 1'b0;
    logic frame, tm, men, trst, msel0, msel1, record, done;
    logic [3:0] tracking;
    real out0, out1, out2, out3, test;

    always @(rst_n) begin
        if (!rst_n)
            sequencer_rst_n = 1'b0;
        else
            sequencer_rst_n <= #(SEQUENCER_DELAY) rst_n;
    end

    thistle_model #(
        .OFFSET0(-0.045), .OFFSET1(-0.015), .OFFSET2(0.015), .OFFSET3(0.045),
        .RESET_LATENCY(LATENCY)
    ) model (
        .vin, .clk, .rst_n, .tm, .msel0, .msel1, .men, .trst,
        .frame, .tracking, .out0, .out1, .out2, .out3, .test
    );

    sequencer dut (
        .clk, .rst_n(sequencer_rst_n), .frame, .tm, .men, .trst, .msel0, .msel1, .record, .done
    );

    // FAILURES
    int failures = 0;
    int printed = 0;
    string run_label = "";

    task automatic fail(input string message);
        failures++;
        if (printed < MESSAGES)
            $display("fail: %s, %s, at %0t: %s", NAME, run_label, $time, message);
        printed++;
    endtask

    // SLOT REFERENCE
    // The bench's own slot count, from the model's frame: frame high up to a rising edge
    // means that edge ended slot 0. -1 until frame has been seen.
    int slot = -1;

    always @(posedge before_rise) begin
        #(1);
        if (frame === 1'b1)
            slot <= 1;
        else if (slot >= 0)
            slot <= (slot + 1) % 4;
    end

    // SELECTED CHANNEL
    // -1 while the driver is reset or off. A window starts where the selection last moved.
    int selected = -1;
    int now_selected;
    time selected_since = 0;

    always @(men, trst, msel0, msel1) begin
        now_selected = (men === 1'b1 && trst === 1'b0 && (^{msel1, msel0}) !== 1'bx)
            ? 2 * msel1 + msel0 : -1;
        if (now_selected != selected) begin
            selected = now_selected;
            selected_since = $time;
        end
    end

    // PER-RUN STATE
    int reads = 0;
    int run_reads[4];
    int recorded_periods;
    int record_samples;          // samples with record high in the current period
    logic tester_slot0;          // every channel tracked up to the end of the last slot 0
    logic finished = 1'b0;
    int reset_edges;

    task automatic start_run(input string text);
        run_label = text;
        foreach (run_reads[k]) run_reads[k] = 0;
        recorded_periods = 0;
        record_samples = 0;
        tester_slot0 = 1'b0;
        finished = 1'b0;
        reset_edges = 0;
    endtask

    task automatic end_run();
        if (!finished)
            fail("done never rose");
        foreach (run_reads[k])
            if (run_reads[k] != RECORDS)
                fail($sformatf("channel %0d was read %0d times, not %0d", k, run_reads[k], RECORDS));
        if (recorded_periods != RECORDS)
            fail($sformatf("%0d periods recorded, not %0d", recorded_periods, RECORDS));
    endtask

    function automatic real held(input int channel);
        case (channel)
            0: return out0;
            1: return out1;
            2: return out2;
            default: return out3;
        endcase
    endfunction

    // READS
    // The reader takes test at the end of each window: window 0 up to the falling edge in
    // slot 2, window 1 up to the rising edge that ends it, windows 2 and 3 likewise in slot 3.
    // Window w of the recorded period p reads channel w ^ (p mod 4).
    task automatic read_window(input int channel);
        real value, expected;
        int window;
        reads++;
        run_reads[channel]++;
        value = test;
        expected = held(channel);
        window = $time + GUARD - selected_since;
        if (selected != channel)
            fail($sformatf("window of channel %0d selects %0d", channel, selected));
        if (window < MIN_WINDOW)
            fail($sformatf("window of channel %0d lasts %0d ps", channel, window));
        if (!(value >= expected - TOLERANCE && value <= expected + TOLERANCE))
            fail($sformatf("channel %0d read %.4f V, held %.4f V", channel, value, expected));
        if (tracking[channel] !== 1'b0)
            fail($sformatf("channel %0d read while it tracks", channel));
    endtask

    // CHECKS AT EVERY SAMPLE
    task automatic check_sample(input logic end_of_slot);
        if (sequencer_rst_n === 1'b0) begin
            if (reset_edges >= 1 && {tm, men, trst, msel0, msel1, record, done} !== 7'b0)
                fail("outputs not 0 with rst_n low");
            return;
        end

        if (record === 1'b1) begin
            record_samples++;
            if (slot < 1)
                fail($sformatf("record high in slot %0d", slot));
            if (trst !== (slot == 1))
                fail($sformatf("trst %b in slot %0d", trst, slot));
            if (tm !== 1'b1 || men !== 1'b1)
                fail("tm or men low while recording");
            if (!tester_slot0)
                fail("recording a period whose slot 0 was not a tester-mode track");
            if (slot == 2 || slot == 3)
                read_window((2 * (slot - 2) + end_of_slot) ^ (recorded_periods % 4));
        end else if (record !== 1'b0) begin
            fail("record unknown");
        end

        if (done === 1'b1) begin
            if (!finished) begin
                finished = 1'b1;
                if (recorded_periods != RECORDS)
                    fail($sformatf("done after %0d recorded periods", recorded_periods));
            end
            if (record !== 1'b0 || trst !== 1'b1 || tm !== 1'b1 || men !== 1'b1)
                fail("after done, record must be low and trst, tm and men high");
        end else if (done !== 1'b0) begin
            fail("done unknown");
        end

        if (end_of_slot && slot == 3 && record === 1'b1)
            recorded_periods++;
        if (end_of_slot && slot == 0) begin
            if (record_samples != 0 && record_samples != 6)
                fail($sformatf("record high in %0d of the 6 half slots of a period", record_samples));
            record_samples = 0;
            tester_slot0 = tracking === 4'b1111;
        end
    endtask

    always @(posedge before_fall) check_sample(1'b0);
    always @(posedge before_rise) check_sample(1'b1);

    always @(posedge clk) begin
        if (sequencer_rst_n === 1'b0)
            reset_edges++;
        else
            reset_edges = 0;
    end

    time men_since = 0;

    always @(posedge men) men_since = $time;

    always @(posedge record) begin
        if ($time - men_since < DRIVER_START)
            fail($sformatf("record rises %0d ps after men", $time - men_since));
    end

    // Assertion is asynchronous: the outputs must be 0 before the next clk edge.
    always @(negedge sequencer_rst_n) begin
        #1;
        if ({tm, men, trst, msel0, msel1, record, done} !== 7'b0)
            fail("outputs not 0 1 ps after rst_n falls");
    end

endmodule

// Real-number model of the four-channel track-and-hold, its slot ring and its test multiplexer.
`timescale 1ps/1fs

module thistle_model #(
    parameter real TAU0 = 50e-12, TAU1 = 50e-12, TAU2 = 50e-12, TAU3 = 50e-12,      // track time constant, s
    parameter real DELAY0 = 150e-12, DELAY1 = 150e-12, DELAY2 = 150e-12, DELAY3 = 150e-12, // clk rising edge to sampling instant, s
    parameter real GAIN0 = 0.87, GAIN1 = 0.87, GAIN2 = 0.87, GAIN3 = 0.87,
    parameter real OFFSET0 = 0.0, OFFSET1 = 0.0, OFFSET2 = 0.0, OFFSET3 = 0.0,    // V
    parameter real A3_0 = 0.0, A3_1 = 0.0, A3_2 = 0.0, A3_3 = 0.0,                // 1/V^2
    parameter real DRIVER_GAIN = 1.0,
    parameter real NOISE = 0.0,            // input-referred rms per sample, V
    parameter integer SEED = 1,
    parameter integer RESET_LATENCY = 0    // extra clk periods before the ring leaves reset
) (
    input real vin,                        // differential source voltage
    input logic clk, rst_n, tm,
    input logic msel0, msel1, men, trst,
    output logic frame,
    output logic [3:0] tracking,
    output real out0, out1, out2, out3,
    output real test
);

    // CHANNEL PARAMETERS
    // Benches may change them between records with set_channel.
    real tau [0:3];
    real delay [0:3];
    real gain [0:3];
    real offset [0:3];
    real a3 [0:3];

    initial begin
        tau[0] = TAU0;       tau[1] = TAU1;       tau[2] = TAU2;       tau[3] = TAU3;
        delay[0] = DELAY0;   delay[1] = DELAY1;   delay[2] = DELAY2;   delay[3] = DELAY3;
        gain[0] = GAIN0;     gain[1] = GAIN1;     gain[2] = GAIN2;     gain[3] = GAIN3;
        offset[0] = OFFSET0; offset[1] = OFFSET1; offset[2] = OFFSET2; offset[3] = OFFSET3;
        a3[0] = A3_0;        a3[1] = A3_1;        a3[2] = A3_2;        a3[3] = A3_3;
    end

    task automatic set_channel(input integer k, input real new_tau, input real new_delay,
                               input real new_gain, input real new_offset, input real new_a3);
        tau[k] = new_tau;
        delay[k] = new_delay;
        gain[k] = new_gain;
        offset[k] = new_offset;
        a3[k] = new_a3;
    endtask

    // RESET SYNCHRONISER AND SLOT RING
    // As in clock_gen: the ring sits in slot 3 during reset, tm is taken on the edge that
    // ends slot 1, and channel k's retime flop captures its track slot one edge ahead.
    logic [2:0] rst_pipe;
    logic rst_sync;
    logic [1:0] slot;
    logic tm_mode;
    logic [3:0] track_slot;
    logic [1:0] next_slot;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_pipe <= '0;
        else rst_pipe <= {rst_pipe[1:0], 1'b1};

    assign rst_sync = rst_pipe[1 + RESET_LATENCY];
    assign next_slot = slot + 2'd1;

    always_ff @(posedge clk or negedge rst_sync)
        if (!rst_sync) begin
            slot <= 2'd3;
            tm_mode <= 1'b0;
            track_slot <= '0;
        end else begin
            slot <= slot + 2'd1;
            if (slot == 2'd1) tm_mode <= tm;
            for (int k = 0; k < 4; k++)
                track_slot[k] <= tm_mode ? (next_slot == 2'd0) : (next_slot == k);
        end

    assign frame = slot == 2'd0;

    // SAMPLING INSTANTS
    // A channel's switch follows its track slot by its own delay, from the rising edge
    // that starts the slot to the rising edge that ends it.
    always @(track_slot[0]) tracking[0] <= #(delay[0] * 1e12) track_slot[0];
    always @(track_slot[1]) tracking[1] <= #(delay[1] * 1e12) track_slot[1];
    always @(track_slot[2]) tracking[2] <= #(delay[2] * 1e12) track_slot[2];
    always @(track_slot[3]) tracking[3] <= #(delay[3] * 1e12) track_slot[3];

    initial tracking = '0;

    // TRACK
    // Each tracking channel follows dv/dt = (vin - v) / tau_k. vin holds between the bench's
    // updates, so over each interval h the exact step is v = vin + (v - vin) exp(-h / tau_k).
    // With updates every picosecond this delays every channel alike by half an update.
    // The switch starts from the differential level that S_h left on A, zero.
    real v [0:3];
    real t_state [0:3];
    real u_held;

    function automatic real advance(input real v0, input real h, input real u, input real time_constant);
        if (h <= 0.0) return v0;
        return u + (v0 - u) * $exp(-h / time_constant);
    endfunction

    function automatic real now_s();
        return $realtime * 1e-12;
    endfunction

    initial begin
        u_held = 0.0;
        for (int k = 0; k < 4; k++) begin
            v[k] = 0.0;
            t_state[k] = 0.0;
        end
    end

    always @(vin) begin
        for (int k = 0; k < 4; k++)
            if (tracking[k]) begin
                v[k] = advance(v[k], now_s() - t_state[k], u_held, tau[k]);
                t_state[k] = now_s();
            end
        u_held = vin;
    end

    // HOLD
    // The held output is the buffers' static transfer, out = offset + gain (x + a3 x^3). While
    // a channel tracks, B sits at vcm and its output at the offset.
    real held [0:3];
    integer noise_seed;

    initial begin
        noise_seed = SEED;
        for (int k = 0; k < 4; k++) held[k] = 0.0;
        update_outputs();
    end

    function automatic real transfer(input integer k, input real x);
        return offset[k] + gain[k] * (x + a3[k] * x * x * x);
    endfunction

    task automatic update_outputs();
        out0 = tracking[0] ? offset[0] : transfer(0, held[0]);
        out1 = tracking[1] ? offset[1] : transfer(1, held[1]);
        out2 = tracking[2] ? offset[2] : transfer(2, held[2]);
        out3 = tracking[3] ? offset[3] : transfer(3, held[3]);
    endtask

    task automatic track_edge(input integer k, input logic on);
        if (on) begin
            v[k] = 0.0;
            t_state[k] = now_s();
        end else begin
            held[k] = advance(v[k], now_s() - t_state[k], u_held, tau[k]);
            if (NOISE > 0.0) held[k] = held[k] + NOISE * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
        end
        update_outputs();
    endtask

    always @(tracking[0]) track_edge(0, tracking[0]);
    always @(tracking[1]) track_edge(1, tracking[1]);
    always @(tracking[2]) track_edge(2, tracking[2]);
    always @(tracking[3]) track_edge(3, tracking[3]);

    // TEST MULTIPLEXER AND DRIVER
    always @(out0, out1, out2, out3, msel0, msel1, men, trst) begin
        case ({msel1, msel0})
            2'd0: test = out0;
            2'd1: test = out1;
            2'd2: test = out2;
            default: test = out3;
        endcase
        test = (men === 1'b1 && trst === 1'b0) ? DRIVER_GAIN * test : 0.0;
    end

endmodule

// Drives the stage model with held levels or a coherent sine and writes one line a conversion.
`timescale 1ns / 1ps

module talbit_stage_bench #(
    parameter string  MODE = "sine",
    parameter string  OUTPUT = "conversions.txt",
    parameter integer SKIP = 3,
    parameter integer COUNT = 64,
    parameter integer RAMP_LEAD = 0,
    parameter real    LEVEL_STEP = 0.01875,
    parameter real    AMPLITUDE = 0.3,
    parameter integer CYCLES = 31,
    parameter integer SAMPLES = 64,
    parameter real    PHASE = 0.3,
    parameter real    STEP_NS = 0.05
);

    localparam real PERIOD = 5.0;
    localparam real FIRST_HOLD = 2.2;
    localparam real PI = 3.14159265358979;

    // clock plan, from the start of each hold
    localparam real TOP_RISE = 0.05;
    localparam real STROBE = 0.15;
    localparam real STROBE_FALL = 0.65;
    localparam real CONNECT = 1.15;
    localparam real SAMPLE = 3.06;
    localparam real RELEASE = 3.18;
    localparam real HOLD = 3.4;

    real x;
    logic ck_trk, ck_cmp, ck_top, ck_bot, rst_n;
    real ra, rb;
    logic [2:0] code;
    logic [7:0] sel_a, sel_b, sel_d;
    integer file;

    // The stage's own parameters come as defparams from the run, because Icarus sets only a root's with -P.
    talbit_stage stage (.*);

    // input of conversion n, as held
    function automatic real sine_at(input real time_ns);
        real cycles_per_ns;
        cycles_per_ns = CYCLES / (SAMPLES * PERIOD);
        return AMPLITUDE * $sin(2.0 * PI * cycles_per_ns * (time_ns - FIRST_HOLD - SKIP * PERIOD) + PHASE);
    endfunction

    // Before the counted levels the first one is held, as in the transistor benches, unless RAMP_LEAD
    // continues the ramp below it, which gives every counted level the same step from the one before.
    function automatic real level_of(input integer n);
        integer index;
        index = n - SKIP;
        if (index < 0 && RAMP_LEAD == 0) index = 0;
        return (index - (COUNT - 1) / 2.0) * LEVEL_STEP;
    endfunction

    function automatic real held_input(input integer n);
        if (MODE == "sine") return sine_at(FIRST_HOLD + n * PERIOD);
        return level_of(n);
    endfunction

    // clocks
    initial begin
        ck_trk = 1'b1;
        ck_cmp = 1'b0;
        ck_top = 1'b0;
        ck_bot = 1'b0;
        rst_n = 1'b0;
        #1.0 rst_n = 1'b1;
        #(FIRST_HOLD - 1.0);
        forever begin
            ck_trk = 1'b0;
            #(TOP_RISE) ck_top = 1'b1;
            #(STROBE - TOP_RISE) ck_cmp = 1'b1;
            #(STROBE_FALL - STROBE) ck_cmp = 1'b0;
            #(CONNECT - STROBE_FALL) ck_bot = 1'b1;
            #(SAMPLE - CONNECT) ck_top = 1'b0;
            #(RELEASE - SAMPLE) ck_bot = 1'b0;
            #(HOLD - RELEASE) ck_trk = 1'b1;
            #(PERIOD - HOLD);
        end
    end

    // input
    // The sine is updated every STEP_NS with its value at the middle of the step, and the steps are centred
    // on the holds, so each held value is exactly the sine at its hold.
    initial begin
        if (MODE == "sine") begin
            real time_ns;
            time_ns = FIRST_HOLD - STEP_NS * ($floor(FIRST_HOLD / STEP_NS - 0.5) + 0.5);
            x = sine_at(time_ns + STEP_NS / 2.0);
            #(time_ns);
            forever begin
                x = sine_at($realtime + STEP_NS / 2.0);
                #(STEP_NS);
            end
        end else if (MODE == "levels") begin
            // each level from the start of its tracking phase, as in the transistor benches
            x = level_of(0);
            #(FIRST_HOLD + HOLD);
            for (int n = 1; n < SKIP + COUNT; n++) begin
                x = level_of(n);
                #(PERIOD);
            end
        end else begin
            $display("error: unknown MODE %s", MODE);
            $fatal(1);
        end
    end

    // one line a counted conversion, after its code is registered
    initial begin
        file = $fopen(OUTPUT, "w");
        if (file == 0) begin
            $display("error: cannot write %s", OUTPUT);
            $fatal(1);
        end
        $fdisplay(file, "conversion x code ra rb");
        #(FIRST_HOLD + HOLD + 0.01 + SKIP * PERIOD);
        for (int n = SKIP; n < SKIP + COUNT; n++) begin
            $fdisplay(file, "%0d %.17g %0d %.17g %.17g", n - SKIP, held_input(n), code, ra, rb);
            #(PERIOD);
        end
        $fclose(file);
        $finish;
    end

endmodule

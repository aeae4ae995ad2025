`timescale 1ns / 1ps

// Self-checking bench of talbit_decoder, driven by the stage model's comparators.
module decoder_check;

    localparam real V_OFF = 0.33;
    localparam real GAIN = 0.59;
    localparam real PERIOD = 5.0;
    localparam real TRACK = 2.2;
    localparam real STROBE = 0.15;
    localparam real SELECTS_DUE = 0.55;
    localparam int SEED = 20261221;

    // offset sets, each held for a run of conversions like a chip's own comparators
    localparam int OFFSET_SETS = 24;
    localparam int PER_SET = 250;

    logic       ck_trk = 1'b1;
    logic       ck_cmp = 1'b0;
    logic       rst_n = 1'b0;
    real        amp_a, amp_b;
    real        offset [3];
    logic [2:0] thermometer;
    logic [7:0] sel_a, sel_b, sel_d;
    logic [2:0] code;

    talbit_comparators comparators (
        .amp_a(amp_a), .amp_b(amp_b),
        .offset_0(offset[0]), .offset_1(offset[1]), .offset_2(offset[2]),
        .strobe(ck_cmp), .thermometer(thermometer)
    );

    talbit_decoder dut (.*);

    int seed = SEED;
    int checked = 0;
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("fail: %.2f ns %s", $realtime, message);
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
    endfunction

    function automatic bit filled(input logic [7:0] bits, input int count);
        for (int i = 0; i < 8; i++)
            if (bits[i] !== (i < count)) return 0;
        return 1;
    endfunction

    function automatic int ones(input logic [7:0] bits);
        int count = 0;
        for (int i = 0; i < 8; i++) count += (bits[i] === 1'b1);
        return count;
    endfunction

    // window of the selects: its code, or -1 if they are not one of the four
    function automatic int window_code(input logic [7:0] a, input logic [7:0] b, input logic [7:0] d);
        int units_a = ones(a), units_b = ones(b), dummies = ones(d[3:0]);
        if (!filled(a, units_a) || !filled(b, units_b) || !filled({4'b0, d[3:0]}, dummies) || d[7:4] !== d[3:0])
            return -1;
        if (units_a + units_b + 2 * dummies != 12) return -1;
        case ({units_a[3:0], units_b[3:0]})
            {4'd8, 4'd4}: return 0;
            {4'd7, 4'd3}: return 1;
            {4'd5, 4'd1}: return 3;
            {4'd4, 4'd0}: return 4;
            default: return -1;
        endcase
    endfunction

    // input of a conversion: the whole range, or close to one comparator's actual threshold
    function automatic real next_input(input int index);
        int kind = index % 4;
        real threshold, step;
        if (kind == 3) return uniform(-V_OFF, V_OFF);
        threshold = (kind - 1) * V_OFF / 2 - offset[kind] / GAIN;
        step = (index % 8 < 4) ? uniform(-1e-6, 1e-6) : uniform(-V_OFF / 4, V_OFF / 4);
        return threshold + step;
    endfunction

    // Offsets of either sign up to 0.99 V_OFF/4 of input, given in weighted volts. The first eight sets
    // take every sign pattern at the largest size.
    task automatic draw_offsets(input int set);
        for (int i = 0; i < 3; i++) begin
            real size = (set < 8) ? 0.99 : uniform(0.0, 0.99);
            real sign = (set < 8) ? ((set >> i) & 1 ? 1.0 : -1.0) : (uniform(-1.0, 1.0) < 0 ? -1.0 : 1.0);
            offset[i] = sign * size * GAIN * V_OFF / 4;
        end
    endtask

    real x;
    real spent = 0.0;
    int  previous = 0;

    initial begin
        offset[0] = 0.0;
        offset[1] = 0.0;
        offset[2] = 0.0;
        amp_a = GAIN * V_OFF;
        amp_b = -GAIN * V_OFF;

        // reset during the first hold, as in the stage
        #(TRACK);
        ck_trk = 1'b0;
        #(0.8) rst_n = 1'b1;
        #(PERIOD - TRACK - 0.8) ck_trk = 1'b1;

        for (int set = 0; set < OFFSET_SETS; set++) begin
            draw_offsets(set);
            for (int n = 0; n < PER_SET; n++) begin
                int picked;
                real f;

                // track: a new input on the amplifiers
                x = next_input(set * PER_SET + n);
                amp_a = GAIN * (x + V_OFF);
                amp_b = GAIN * (x - V_OFF);
                #(TRACK - spent) ck_trk = 1'b0;

                // hold: decision, then the selects at the units
                #(STROBE) ck_cmp = 1'b1;
                #(SELECTS_DUE - STROBE);
                picked = window_code(sel_a, sel_b, sel_d);
                f = x / V_OFF + 1.0 - picked / 4.0;
                if (picked < 0)
                    fail($sformatf("x = %.6f V: selects a=%b b=%b d=%b are not a window", x, sel_a, sel_b, sel_d));
                else if (f < 0.0 || f > 1.0)
                    fail($sformatf("x = %.6f V outside the window of code %0d (f = %.4f)", x, picked, f));
                if (code !== 3'(previous))
                    fail($sformatf("code %0d changed before the hold ended, %0d expected", code, previous));

                // end of the hold: the register takes this conversion's code
                #(PERIOD - TRACK - SELECTS_DUE);
                ck_trk = 1'b1;
                ck_cmp = 1'b0;
                #(0.1);
                spent = 0.1;
                if (code !== 3'(picked))
                    fail($sformatf("x = %.6f V: code %0d registered, %0d expected", x, code, picked));
                previous = picked;
                checked++;
            end
        end

        // a conversion near full scale, then an asynchronous reset in the middle of the next hold
        x = 0.9 * V_OFF;
        amp_a = GAIN * (x + V_OFF);
        amp_b = GAIN * (x - V_OFF);
        #(TRACK - spent) ck_trk = 1'b0;
        #(STROBE) ck_cmp = 1'b1;
        #(PERIOD - TRACK - STROBE);
        ck_trk = 1'b1;
        ck_cmp = 1'b0;
        #(TRACK) ck_trk = 1'b0;
        #(1.0);
        if (code !== 3'd4) fail($sformatf("code %0d before the reset, 4 expected", code));
        rst_n = 1'b0;
        #(0.05);
        if (code !== 3'd0) fail($sformatf("code %0d during reset", code));
        rst_n = 1'b1;
        checked++;

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

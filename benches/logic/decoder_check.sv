`timescale 1ns / 1ps

// Self-checking bench of talbit_decoder, driven by the stage model's comparators.
module decoder_check;

    localparam real V_OFF = 0.33;
    localparam real GAIN = 0.59;
    localparam int SEED = 20261221;

    // clock plan and the first reset release, from the start of the hold
    localparam real PERIOD = 5.0;
    localparam real HOLD = 3.4;
    localparam real TRACK = PERIOD - HOLD;
    localparam real STROBE = 0.15;
    localparam real STROBE_FALL = 0.65;
    localparam real CONNECT = 1.15;
    localparam real DISCONNECT = 3.18;
    localparam real FIRST_RELEASE = 0.8;
    localparam real RESET_AT = 1.0;

    // The model decides at the rising strobe, and the bench passes its decision on 1 ps later. A decision that
    // was regenerating when the strobe fell reaches the decoder by LATEST, and a comparator cut at the fall
    // shows an unknown level from UNKNOWN_FROM until it resolves.
    localparam real SETTLE = 0.001;
    localparam real LATEST = 0.75;
    localparam real UNKNOWN_FROM = 0.6;

    // checks this long before ck_bot rises and ck_trk rises, and after ck_trk rises
    localparam real LOOK = 0.05;
    localparam real LOADED = 0.1;

    // offset sets, each held for a run of conversions like a chip's own comparators
    localparam int OFFSET_SETS = 24;
    localparam int PER_SET = 250;

    // how the chosen comparator's decision reaches the decoder
    localparam int ON_TIME = 0;
    localparam int LATE = 1;
    localparam int CUT = 2;
    localparam int METASTABLE = 3;

    // every comparator, input kind, late arrival and cut in each set, then the metastable ones
    localparam int ARRIVALS = 5;
    localparam int CUTS = 2;
    localparam int LATE_KINDS = 4;
    localparam int LATE_PER_SET = 3 * LATE_KINDS * (ARRIVALS + CUTS);
    localparam int UNKNOWN_PER_SET = 6;
    localparam int RESOLUTIONS = 5;
    localparam real NEAR = 0.5e-3;

    logic       ck_trk = 1'b1;
    logic       ck_cmp = 1'b0;
    logic       rst_n = 1'b0;
    real        amp_a, amp_b;
    real        offset [3];
    logic [2:0] decision;
    logic [2:0] thermometer = 3'b000;
    logic [7:0] sel_a, sel_b, sel_d;
    logic [2:0] code;

    talbit_comparators comparators (
        .amp_a(amp_a), .amp_b(amp_b),
        .offset_0(offset[0]), .offset_1(offset[1]), .offset_2(offset[2]),
        .strobe(ck_cmp), .thermometer(decision)
    );

    talbit_decoder dut (.*);

    // The same decoder twice more, with an unknown input bit taken as 0 and as 1, gives what the two
    // resolutions of a metastable comparator would select.
    logic [2:0] as_low, as_high;
    logic [7:0] low_a, low_b, low_d, high_a, high_b, high_d;

    for (genvar i = 0; i < 3; i++) begin : resolve_bits
        assign as_low[i] = $isunknown(thermometer[i]) ? 1'b0 : thermometer[i];
        assign as_high[i] = $isunknown(thermometer[i]) ? 1'b1 : thermometer[i];
    end

    talbit_decoder resolved_low (
        .ck_trk(ck_trk), .rst_n(rst_n), .thermometer(as_low),
        .sel_a(low_a), .sel_b(low_b), .sel_d(low_d), .code()
    );

    talbit_decoder resolved_high (
        .ck_trk(ck_trk), .rst_n(rst_n), .thermometer(as_high),
        .sel_a(high_a), .sel_b(high_b), .sel_d(high_d), .code()
    );

    real        x;
    real        spent = 0.0;
    logic [2:0] previous = 3'd0;
    int         seed = SEED;
    int         checked = 0;
    int         failures = 0;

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

    // Window of the selects: code d puts 8 - d units of a, 4 - d of b and d dummies of each interpolator on A.
    // -1 if they are not a window or hold an unknown bit. Each vector gets its own $isunknown, because Icarus 13
    // returns stale results for one over a concatenation of a function's arguments.
    function automatic int window_code(input logic [7:0] a, input logic [7:0] b, input logic [7:0] d);
        int picked;
        picked = 8 - ones(a);
        if ($isunknown(a) || $isunknown(b) || $isunknown(d) || picked > 4) return -1;
        if (ones(b) != 4 - picked || ones(d[3:0]) != picked || d[7:4] !== d[3:0]) return -1;
        return picked;
    endfunction

    // window of the thermometer at the decoder's input, bubbles included
    function automatic int window_of(input logic [2:0] bits);
        case (bits)
            3'b000: return 0;
            3'b001: return 1;
            3'b011: return 3;
            3'b111: return 4;
            3'b010, 3'b101: return 2;
            3'b100: return 1;
            3'b110: return 3;
            default: return -1;
        endcase
    endfunction

    // a thermometer code keeps each interpolator's units filled from bit 0
    function automatic bit fills_from_bit_0(input logic [2:0] bits, input logic [7:0] a, input logic [7:0] b,
                                            input logic [7:0] d);
        int picked;
        if (bits != 3'b000 && bits != 3'b001 && bits != 3'b011 && bits != 3'b111) return 1;
        picked = window_of(bits);
        return filled(a, 8 - picked) && filled(b, 4 - picked) && filled({4'b0000, d[3:0]}, picked);
    endfunction

    function automatic real threshold(input int comparator);
        return (comparator - 1) * V_OFF / 2 - offset[comparator] / GAIN;
    endfunction

    // input of a conversion: the whole range, or close to one comparator's actual threshold
    function automatic real next_input(input int index);
        int kind = index % 4;
        real step;
        if (kind == 3) return uniform(-V_OFF, V_OFF);
        step = (index % 8 < 4) ? uniform(-1e-6, 1e-6) : uniform(-V_OFF / 4, V_OFF / 4);
        return threshold(kind) + step;
    endfunction

    // within NEAR of a comparator's threshold, on the side away from the bit it shows or on the same side
    function automatic real near_threshold(input int comparator, input bit flip);
        real side = (thermometer[comparator] ^ flip) ? 1.0 : -1.0;
        return threshold(comparator) + side * uniform(NEAR / 1000, NEAR);
    endfunction

    // anywhere in the range on the side away from the bit a comparator shows
    function automatic real across(input int comparator);
        if (thermometer[comparator]) return uniform(-V_OFF, threshold(comparator));
        return uniform(threshold(comparator), V_OFF);
    endfunction

    // arrivals of a late decision: soon after the strobe, halfway, just before its fall, while still
    // regenerating after it, and at the latest
    function automatic real arrival_at(input int index);
        case (index)
            0: return STROBE + 0.05;
            1: return 0.45;
            2: return STROBE_FALL - 0.01;
            3: return 0.7;
            default: return LATEST;
        endcase
    endfunction

    // resolutions of a metastable comparator: by the latest decision, before the selects are checked, just
    // before ck_bot rises, while the plates are connected, and just before tracking
    function automatic real resolution_at(input int index);
        case (index)
            0: return LATEST;
            1: return 1.0;
            2: return CONNECT - 0.02;
            3: return 2.0;
            default: return HOLD - 0.1;
        endcase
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

    // comparator outputs at the decoder's input
    int   chosen = -1;
    int   how = ON_TIME;
    real  arrival;
    bit   resolves_new;
    logic kept;
    real  thermometer_moved_at = -1.0;
    int   late_changes = 0;
    int   cut_changes = 0;

    task automatic drive(input logic [2:0] bits);
        if (bits !== thermometer) thermometer_moved_at = $realtime;
        thermometer = bits;
    endtask

    // Each comparator's set-reset output shows its previous decision until the new one arrives. A cut one
    // keeps it until the next strobe, and a metastable one goes unknown and resolves either way.
    always @(posedge ck_cmp) begin : outputs
        logic [2:0] bits;
        int index;
        index = chosen;
        if (index >= 0) kept = thermometer[index];
        #(SETTLE);
        bits = decision;
        if (index >= 0) bits[index] = kept;
        drive(bits);
        if (index >= 0 && how == LATE) begin
            #(arrival - STROBE - SETTLE);
            bits[index] = decision[index];
            drive(bits);
        end else if (index >= 0 && how == METASTABLE) begin
            #(UNKNOWN_FROM - STROBE - SETTLE);
            bits[index] = 1'bx;
            drive(bits);
            #(arrival - UNKNOWN_FROM);
            bits[index] = resolves_new ? decision[index] : kept;
            drive(bits);
        end
    end

    // While the bottom plates are connected the selects may move only with the thermometer, which happens
    // only when a metastable comparator resolves.
    bit  connected = 0;
    real connected_at;

    always @(sel_a, sel_b, sel_d)
        if (connected && $realtime != thermometer_moved_at)
            fail($sformatf("selects moved %.3f ns after ck_bot rose to a=%b b=%b d=%b with the thermometer steady",
                           $realtime - connected_at, sel_a, sel_b, sel_d));

    function automatic bit matches_resolutions(input logic [7:0] value, input logic [7:0] low,
                                               input logic [7:0] high);
        for (int i = 0; i < 8; i++)
            if (low[i] === high[i] ? value[i] !== low[i] : value[i] !== 1'bx) return 0;
        return 1;
    endfunction

    function automatic logic [2:0] resolved(input logic [2:0] bits, input logic value);
        for (int i = 0; i < 3; i++) if ($isunknown(bits[i])) bits[i] = value;
        return bits;
    endfunction

    task automatic in_window(input int picked, input string which);
        real f = x / V_OFF + 1.0 - picked / 4.0;
        if (f < 0.0 || f > 1.0)
            fail($sformatf("x = %.6f V outside the window of code %0d%s (f = %.4f)", x, picked, which, f));
    endtask

    // selects of the bits at the decoder's input
    task automatic check_selects(input logic [2:0] bits, input bit window_checked);
        int picked, expected, low_window, high_window;
        if ($isunknown(bits)) begin
            low_window = window_code(low_a, low_b, low_d);
            high_window = window_code(high_a, high_b, high_d);
            if (!matches_resolutions(sel_a, low_a, high_a) || !matches_resolutions(sel_b, low_b, high_b)
                    || !matches_resolutions(sel_d, low_d, high_d))
                fail($sformatf("x = %.6f V, bits %b: selects a=%b b=%b d=%b are not unknown exactly where %s",
                               x, bits, sel_a, sel_b, sel_d, "the resolutions differ"));
            if (low_window != window_of(resolved(bits, 1'b0)) || high_window != window_of(resolved(bits, 1'b1)))
                fail($sformatf("x = %.6f V, bits %b: resolutions select windows %0d and %0d", x, bits, low_window,
                               high_window));
            else if (window_checked) begin
                in_window(low_window, " when it resolves low");
                in_window(high_window, " when it resolves high");
            end
        end else begin
            picked = window_code(sel_a, sel_b, sel_d);
            expected = window_of(bits);
            if (picked < 0)
                fail($sformatf("x = %.6f V: selects a=%b b=%b d=%b are not a window", x, sel_a, sel_b, sel_d));
            else if (picked != expected)
                fail($sformatf("x = %.6f V: selects in window %0d, but the thermometer %b gives %0d", x, picked,
                               bits, expected));
            else if (!fills_from_bit_0(bits, sel_a, sel_b, sel_d))
                fail($sformatf("x = %.6f V: selects a=%b b=%b d=%b for %b are not filled from bit 0", x, sel_a,
                               sel_b, sel_d, bits));
            else if (window_checked)
                in_window(picked, "");
        end
    endtask

    // One conversion from the start of its tracking phase. way says how the comparator's decision reaches the
    // decoder, when is the time it arrives or resolves, and window_checked asks for x inside the selected window.
    task automatic convert(input real input_x, input int way, input int comparator, input real when,
                           input bit window_checked);
        logic [2:0] bits;
        int used;

        // track: a new input on the amplifiers
        x = input_x;
        amp_a = GAIN * (x + V_OFF);
        amp_b = GAIN * (x - V_OFF);
        chosen = (way == ON_TIME) ? -1 : comparator;
        how = way;
        arrival = when;
        if (way == METASTABLE) resolves_new = uniform(-1.0, 1.0) < 0;
        #(TRACK - spent);
        ck_trk = 1'b0;

        // hold: the strobe
        #(STROBE) ck_cmp = 1'b1;
        #(STROBE_FALL - STROBE) ck_cmp = 1'b0;
        if (way == METASTABLE) begin
            bits = thermometer;
            if (!$isunknown(bits[comparator]))
                fail($sformatf("t%0d was not unknown at the strobe's fall (bits %b)", comparator, bits));
            else
                check_selects(bits, window_checked);
        end

        // selects at the units, just before ck_bot rises
        #(CONNECT - LOOK - STROBE_FALL);
        bits = thermometer;
        check_selects(bits, window_checked);
        if (way == LATE) begin
            if (bits[comparator] !== decision[comparator])
                fail($sformatf("t%0d due %.2f ns into the hold did not reach the decoder", comparator, when));
            else if (kept !== decision[comparator])
                late_changes++;
        end
        if (way == CUT) begin
            if (bits[comparator] !== kept)
                fail($sformatf("t%0d cut by the strobe did not keep its bit (bits %b)", comparator, bits));
            else if (kept !== decision[comparator])
                cut_changes++;
        end
        if (code !== previous)
            fail($sformatf("code %b changed before the hold ended, %b expected", code, previous));

        // bottom plates on the amplifiers
        #(LOOK);
        connected_at = $realtime;
        connected = 1;
        #(DISCONNECT - CONNECT) connected = 0;

        // end of the hold: the register takes the code of the window the selects used
        #(HOLD - LOOK - DISCONNECT);
        if (thermometer !== bits) begin
            bits = thermometer;
            if ($isunknown(bits))
                fail($sformatf("t%0d still unknown at the end of the hold (bits %b)", comparator, bits));
            else
                check_selects(bits, window_checked);
        end
        used = window_code(sel_a, sel_b, sel_d);
        if (used < 0) used = window_of(bits);
        if (code !== previous)
            fail($sformatf("code %b changed before the hold ended, %b expected", code, previous));
        #(LOOK) ck_trk = 1'b1;
        #(LOADED);
        spent = LOADED;
        if (code !== 3'(used))
            fail($sformatf("x = %.6f V: code %0d registered, %0d expected", x, code, used));
        previous = code;
        chosen = -1;
        checked++;
    endtask

    int kind, comparator, way, step;

    initial begin
        offset[0] = 0.0;
        offset[1] = 0.0;
        offset[2] = 0.0;
        amp_a = GAIN * V_OFF;
        amp_b = -GAIN * V_OFF;

        // reset released during the first hold, before any strobe
        #(TRACK) ck_trk = 1'b0;
        #(FIRST_RELEASE) rst_n = 1'b1;
        #(HOLD - FIRST_RELEASE) ck_trk = 1'b1;

        // every decision on time
        for (int set = 0; set < OFFSET_SETS; set++) begin
            draw_offsets(set);
            for (int n = 0; n < PER_SET; n++)
                convert(next_input(set * PER_SET + n), ON_TIME, 0, 0.0, 1);
        end

        // The design review's case: t1 is cut by the strobe, so the selects and the code must both stay in the
        // window of d = 3 that the previous conversion left. Taking the new decision gives d = 1.
        for (int i = 0; i < 3; i++) offset[i] = 0.0;
        convert(0.1, ON_TIME, 0, 0.0, 1);
        convert(-0.005, CUT, 1, 0.0, 1);
        if (code !== 3'd3) fail($sformatf("x = -5 mV after +0.1 V with t1 cut: code %0d, 3 expected", code));

        // One comparator late or cut in each conversion. Near its threshold the input goes to the side away
        // from the bit it shows, to the same side, or to either at random. Anywhere across from that bit, a cut
        // comparator can make a bubble, and x need not lie in the window.
        for (int set = 0; set < OFFSET_SETS; set++) begin
            draw_offsets(set);
            for (int n = 0; n < LATE_PER_SET; n++) begin
                step = n / (3 * LATE_KINDS);
                kind = n % LATE_KINDS;
                comparator = (n / LATE_KINDS) % 3;
                way = step < ARRIVALS ? LATE : CUT;
                case (kind)
                    0: convert(near_threshold(comparator, 1), way, comparator, arrival_at(step), 1);
                    1: convert(near_threshold(comparator, 0), way, comparator, arrival_at(step), 1);
                    2: convert(near_threshold(comparator, uniform(-1.0, 1.0) < 0), way, comparator,
                               arrival_at(step), 1);
                    default: convert(across(comparator), way, comparator, arrival_at(step), way == LATE);
                endcase
            end
            for (int n = 0; n < UNKNOWN_PER_SET; n++)
                convert(near_threshold(n % 3, n < 3), METASTABLE, n % 3,
                        resolution_at((set * UNKNOWN_PER_SET + n) % RESOLUTIONS), 1);
        end
        if (late_changes < OFFSET_SETS * 3 * LATE_KINDS * ARRIVALS / 2)
            fail($sformatf("only %0d late decisions changed their bit", late_changes));
        if (cut_changes < OFFSET_SETS * 3 * LATE_KINDS * CUTS / 2)
            fail($sformatf("only %0d cut decisions kept a bit other than the new one", cut_changes));

        // a conversion near full scale, then an asynchronous reset in the middle of the next hold
        convert(0.9 * V_OFF, ON_TIME, 0, 0.0, 1);
        #(TRACK - spent) ck_trk = 1'b0;
        #(STROBE) ck_cmp = 1'b1;
        #(STROBE_FALL - STROBE) ck_cmp = 1'b0;
        #(RESET_AT - STROBE_FALL);
        if (code !== 3'd4) fail($sformatf("code %0d before the reset, 4 expected", code));
        rst_n = 1'b0;
        #(LOOK);
        if (code !== 3'd0) fail($sformatf("code %0d during reset, 0 expected", code));
        if (window_code(sel_a, sel_b, sel_d) != window_of(thermometer))
            fail($sformatf("selects a=%b b=%b d=%b during reset are not the window of the thermometer %b", sel_a,
                           sel_b, sel_d, thermometer));
        rst_n = 1'b1;
        #(HOLD - RESET_AT - LOOK) ck_trk = 1'b1;
        #(LOADED);
        if (code !== 3'd4) fail($sformatf("code %0d registered after the reset, 4 expected", code));
        checked++;

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

// Reset test of talbit_decoder, with the clock running and the stage model's comparators deciding
module decoder_reset;

    localparam real V_OFF = 0.33;
    localparam real GAIN = 0.59;
    localparam real PERIOD = 5.0;
    localparam real HOLD = 3.4;
    localparam real TRACK = PERIOD - HOLD;
    localparam real STROBE = 0.15;
    localparam real STROBE_FALL = 0.65;
    localparam int CONVERSIONS = 200;
    localparam int SEED = 7;

    // the reset comes out of an unknown level at power-up
    logic       rst_n;
    logic       ck_trk = 1'b1;
    logic       ck_cmp = 1'b0;
    real        amp_a = 0.0;
    real        amp_b = 0.0;
    logic [2:0] thermometer;
    logic [7:0] sel_a, sel_b, sel_d;
    logic [2:0] code;

    talbit_comparators comparators (
        .amp_a(amp_a), .amp_b(amp_b), .offset_0(0.0), .offset_1(0.0), .offset_2(0.0),
        .strobe(ck_cmp), .thermometer(thermometer)
    );

    talbit_decoder dut (.*);

    int seed = SEED;
    int samples = 0;
    int unknown = 0;
    bit watching = 0;
    real x;
    logic [26:0] outputs;

    // clock phases and a new input each conversion
    always begin
        x = V_OFF * (($unsigned($random(seed)) % 2001) / 1000.0 - 1.0);
        amp_a = GAIN * (x + V_OFF);
        amp_b = GAIN * (x - V_OFF);
        #(TRACK) ck_trk = 1'b0;
        #(STROBE) ck_cmp = 1'b1;
        #(STROBE_FALL - STROBE) ck_cmp = 1'b0;
        #(HOLD - STROBE_FALL) ck_trk = 1'b1;
    end

    // every output bit every 50 ps from just after the reset is asserted
    always #0.05 if (watching) begin
        outputs = {code, sel_d, sel_b, sel_a};
        samples++;
        for (int i = 0; i < 27; i++)
            if ($isunknown(outputs[i])) begin
                unknown++;
                if (unknown <= 10) $display("unknown: output bit %0d at %.2f ns", i, $realtime);
            end
    end

    initial begin
        // asserted during the first track, released in the first hold
        #0.1 rst_n = 1'b0;
        #0.04 watching = 1;
        #2.86 rst_n = 1'b1;

        // once more in the middle of the run, over a rising ck_trk
        #(PERIOD * CONVERSIONS / 2 + 1.0) rst_n = 1'b0;
        #1.3 rst_n = 1'b1;
        #(PERIOD * CONVERSIONS / 2);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

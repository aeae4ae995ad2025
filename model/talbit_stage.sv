// Real-number model of the Talbit stage. The track-and-hold takes x at the falling ck_trk, two amplifiers
// with offsets of +V_OFF and -V_OFF settle toward their polynomial of the held value, the comparators decide at
// ck_cmp, the real decoder turns their decisions into selects, the interpolators connect their units when ck_bot
// rises, and they sample -k (m A + (8 - m) B)/8 when ck_top falls.
// Noise enters where it arises: kT/C on the hold capacitors, each amplifier's own noise at its output, and kT/C
// on each residue, all from one seeded generator.
`timescale 1ns / 1ps

module talbit_stage #(
    parameter real    A0 = 0.195,
    parameter real    A1 = 0.59,
    parameter real    A2 = 0.0,
    parameter real    A3 = 0.0,
    parameter real    B0 = -0.195,
    parameter real    B1 = 0.59,
    parameter real    B2 = 0.0,
    parameter real    B3 = 0.0,
    parameter real    TAU_A_NS = 0.45,
    parameter real    TAU_B_NS = 0.45,
    parameter real    K_A = 0.75,
    parameter real    K_B = 0.75,
    parameter real    HOLD_NOISE = 0.0,
    parameter real    AMP_NOISE_A = 0.0,
    parameter real    AMP_NOISE_B = 0.0,
    parameter real    RESIDUE_NOISE = 0.0,
    parameter real    CMP_OFFSET_0 = 0.0,
    parameter real    CMP_OFFSET_1 = 0.0,
    parameter real    CMP_OFFSET_2 = 0.0,
    parameter real    CMP_HYSTERESIS_0 = 0.0,
    parameter real    CMP_HYSTERESIS_1 = 0.0,
    parameter real    CMP_HYSTERESIS_2 = 0.0,
    parameter integer SEED = 1
) (
    input  real        x,
    input  logic       ck_trk,
    input  logic       ck_cmp,
    input  logic       ck_top,
    input  logic       ck_bot,
    input  logic       rst_n,
    output real        ra,
    output real        rb,
    output logic [2:0] code,
    output logic [7:0] sel_a,
    output logic [7:0] sel_b,
    output logic [7:0] sel_d
);

    integer seed = SEED;

    real held;
    real amp_input;
    real out_a, out_b;
    real last_update;
    real seen_a, seen_b;
    logic strobe;
    logic [2:0] thermometer;
    integer units_a, units_b, load_a;

    // noise source
    function automatic real uniform();
        return ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian(input real rms);
        if (rms == 0.0) return 0.0;
        return rms * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // amplifier transfers
    function automatic real transfer_a(input real v);
        return A0 + v * (A1 + v * (A2 + v * A3));
    endfunction

    function automatic real transfer_b(input real v);
        return B0 + v * (B1 + v * (B2 + v * B3));
    endfunction

    // Each amplifier's time constant is scaled by the units it drives, so a decoder that leaves A and B with
    // unequal loads makes them settle apart, as the arrays do.
    task automatic settle();
        real elapsed;
        elapsed = $realtime - last_update;
        if (elapsed > 0.0) begin
            out_a = transfer_a(amp_input) + (out_a - transfer_a(amp_input))
                * $exp(-elapsed / (TAU_A_NS * load_a / 12.0));
            out_b = transfer_b(amp_input) + (out_b - transfer_b(amp_input))
                * $exp(-elapsed / (TAU_B_NS * (24 - load_a) / 12.0));
        end
        last_update = $realtime;
    endtask

    initial begin
        held = 0.0;
        amp_input = 0.0;
        out_a = transfer_a(0.0);
        out_b = transfer_b(0.0);
        last_update = 0.0;
        seen_a = out_a;
        seen_b = out_b;
        ra = 0.0;
        rb = 0.0;
        units_a = 8;
        units_b = 4;
        load_a = 12;
    end

    // track-and-hold
    always @(x) if (ck_trk) begin
        settle();
        amp_input = x;
    end

    always @(negedge ck_trk) begin
        settle();
        held = x + gaussian(HOLD_NOISE);
        amp_input = held;
    end

    always @(posedge ck_trk) begin
        settle();
        amp_input = x;
    end

    // sub-ADC
    // The comparators take the outputs 1 ps after ck_cmp so that they read the values seen at the strobe.
    always @(posedge ck_cmp) begin
        settle();
        seen_a = out_a + gaussian(AMP_NOISE_A);
        seen_b = out_b + gaussian(AMP_NOISE_B);
    end

    assign #0.001 strobe = ck_cmp;

    talbit_comparators #(
        .HYSTERESIS_0(CMP_HYSTERESIS_0),
        .HYSTERESIS_1(CMP_HYSTERESIS_1),
        .HYSTERESIS_2(CMP_HYSTERESIS_2)
    ) comparators (
        .amp_a(seen_a),
        .amp_b(seen_b),
        .offset_0(CMP_OFFSET_0),
        .offset_1(CMP_OFFSET_1),
        .offset_2(CMP_OFFSET_2),
        .strobe(strobe),
        .thermometer(thermometer)
    );

    talbit_decoder decoder (
        .ck_trk(ck_trk),
        .rst_n(rst_n),
        .thermometer(thermometer),
        .sel_a(sel_a),
        .sel_b(sel_b),
        .sel_d(sel_d),
        .code(code)
    );

    // units on A
    // The units follow the selects while the bottom plates are connected, and the amplifiers keep that load
    // until the next connection. Their time constants change with it, so both outputs are brought up to date
    // first.
    always @(posedge ck_bot, sel_a, sel_b, sel_d) if (ck_bot) begin
        settle();
        units_a = $countones(sel_a);
        units_b = $countones(sel_b);
        load_a = units_a + units_b + $countones(sel_d);
    end

    // interpolators
    // One draw of each amplifier's noise feeds both arrays, as both sample the same output at the same edge.
    always @(negedge ck_top) begin
        real noisy_a, noisy_b;
        settle();
        noisy_a = out_a + gaussian(AMP_NOISE_A);
        noisy_b = out_b + gaussian(AMP_NOISE_B);
        ra = -K_A * (units_a * noisy_a + (8 - units_a) * noisy_b) / 8.0 + gaussian(RESIDUE_NOISE);
        rb = -K_B * (units_b * noisy_a + (8 - units_b) * noisy_b) / 8.0 + gaussian(RESIDUE_NOISE);
    end

endmodule

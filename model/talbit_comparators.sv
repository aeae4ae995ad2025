// Sub-ADC of the stage model: three gate-weighted comparators on the amplifier outputs. Comparator i weighs
// A and B by (3 - i):(1 + i) and so decides x against -V_OFF/2, 0 and +V_OFF/2. Each one takes its decision
// on the rising strobe and holds it while the strobe is low, as the set-reset output of talbit_cmp does.
// The offsets are in volts of weighted input, (wa A + wb B)/4, and are added before the sign is taken, so each
// is minus the error of the switching point that the cmp bench reports as threshold_err_mv.
// A comparator leans towards the decision it did not take last time: the hysteresis raises its switching point
// after a high decision and lowers it after a low one.
`timescale 1ns / 1ps

module talbit_comparators #(
    parameter real HYSTERESIS_0 = 0.0,
    parameter real HYSTERESIS_1 = 0.0,
    parameter real HYSTERESIS_2 = 0.0
) (
    input  real        amp_a,
    input  real        amp_b,
    input  real        offset_0,
    input  real        offset_1,
    input  real        offset_2,
    input  logic       strobe,
    output logic [2:0] thermometer
);

    real weighted [3];

    // the latch powers up in its reset state
    initial thermometer = 3'b000;

    always @(posedge strobe) begin
        weighted[0] = (3.0 * amp_a + 1.0 * amp_b) / 4.0 + offset_0 + (thermometer[0] ? -HYSTERESIS_0 : HYSTERESIS_0);
        weighted[1] = (2.0 * amp_a + 2.0 * amp_b) / 4.0 + offset_1 + (thermometer[1] ? -HYSTERESIS_1 : HYSTERESIS_1);
        weighted[2] = (1.0 * amp_a + 3.0 * amp_b) / 4.0 + offset_2 + (thermometer[2] ? -HYSTERESIS_2 : HYSTERESIS_2);
        thermometer <= {weighted[2] > 0.0, weighted[1] > 0.0, weighted[0] > 0.0};
    end

endmodule

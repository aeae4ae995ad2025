// One input and one output vector, because vlnggen reorders ports.
module talbit_decoder_cosim (
    input  logic [4:0]  sensed,
    output logic [26:0] decoded
);

    talbit_decoder decoder (
        .rst_n(sensed[4]),
        .ck_trk(sensed[3]),
        .thermometer(sensed[2:0]),
        .sel_a(decoded[7:0]),
        .sel_b(decoded[15:8]),
        .sel_d(decoded[23:16]),
        .code(decoded[26:24])
    );

endmodule

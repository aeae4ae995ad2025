// Sub-ADC decoder of the Talbit stage. The three comparator outputs form a thermometer code, and the
// number of ones picks one of four residue windows, so a single bubble only moves the choice to a
// neighbouring window, which the one LSB of redundancy absorbs. For each window it sets how many of the
// eight active units of each interpolator go to amplifier A, sends the dummy units so that A and B always
// drive twelve units each, and emits the window's lower edge as the stage code, registered at the end of the
// hold (rising ck_trk), so the code of a conversion stands while its residues do.
module talbit_decoder (
    input  logic       ck_trk,
    input  logic       rst_n,
    input  logic [2:0] thermometer,
    output logic [7:0] sel_a,
    output logic [7:0] sel_b,
    output logic [7:0] sel_d,
    output logic [2:0] code
);

    logic [1:0] window;
    logic [2:0] window_code;
    logic [3:0] units_a, units_b, dummies;
    logic [7:0] dummy_fill;

    // units on A: 8 active units per interpolator
    function automatic logic [7:0] fill(input logic [3:0] count);
        for (int i = 0; i < 8; i++) fill[i] = i < count;
    endfunction

    assign window = thermometer[0] + thermometer[1] + thermometer[2];

    always_comb begin
        case (window)
            2'd0: begin units_a = 4'd8; units_b = 4'd4; window_code = 3'd0; end
            2'd1: begin units_a = 4'd7; units_b = 4'd3; window_code = 3'd1; end
            2'd2: begin units_a = 4'd5; units_b = 4'd1; window_code = 3'd3; end
            default: begin units_a = 4'd4; units_b = 4'd0; window_code = 3'd4; end
        endcase
    end

    // A drives units_a + units_b active units, so it takes half the
    // missing ones from each interpolator's four dummies
    assign dummies = (4'd12 - units_a - units_b) >> 1;

    assign sel_a = fill(units_a);
    assign sel_b = fill(units_b);
    assign dummy_fill = fill(dummies);
    assign sel_d = {dummy_fill[3:0], dummy_fill[3:0]};

    // code register
    always_ff @(posedge ck_trk or negedge rst_n) begin
        if (!rst_n) code <= 3'd0;
        else code <= window_code;
    end

endmodule

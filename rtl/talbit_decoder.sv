// Sub-ADC decoder of the Talbit stage. Each interpolator unit that can change sides follows one comparator's
// set-reset output through one gate, so the selects settle one gate after the last decision. The comparators
// decide only while ck_cmp is high and their outputs hold from its fall until the next strobe, so the selects
// stay put while the bottom plates sit on the amplifiers. A comparator that has not decided when the strobe
// falls keeps its previous decision, which moves the window by one, and the one LSB of redundancy absorbs that.
// The stage code d = t0 + 2 t1 + t2 (0, 1, 3 or 4 for a thermometer) is loaded at the end of the hold (rising
// ck_trk), so the code of a conversion is the window that its selects used and stands while its residues do.
module talbit_decoder (
    input  logic       ck_trk,
    input  logic       rst_n,
    input  logic [2:0] thermometer,
    output logic [7:0] sel_a,
    output logic [7:0] sel_b,
    output logic [7:0] sel_d,
    output logic [2:0] code
);

    // Units 0 to 3 of interpolator a stay on A and units 4 to 7 of b stay on B. Each of the others leaves A when
    // its comparator goes high, and the dummies take its place on A, so A and B always drive twelve units.
    assign sel_a = {~thermometer[0], ~thermometer[1], ~thermometer[1], ~thermometer[2], 4'b1111};
    assign sel_b = {4'b0000, ~thermometer[0], ~thermometer[1], ~thermometer[1], ~thermometer[2]};
    assign sel_d = {2{thermometer[2], thermometer[1], thermometer[1], thermometer[0]}};

    // code register
    always_ff @(posedge ck_trk or negedge rst_n) begin
        if (!rst_n) code <= 3'd0;
        else code <= {2'b00, thermometer[0]} + {2'b00, thermometer[2]} + {1'b0, thermometer[1], 1'b0};
    end

endmodule

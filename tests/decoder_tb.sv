`timescale 1ns / 1ps

// Prints the decoder's outputs for every thermometer input during the hold and around the rising ck_trk.
module decoder_tb;

    logic       ck_trk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] thermometer = 3'b111;
    logic [7:0] sel_a, sel_b, sel_d;
    logic [2:0] code;

    talbit_decoder dut (.*);

    task automatic show(input string label);
        $display("%s thermometer=%b sel_a=%b sel_b=%b sel_d=%b code=%0d", label, thermometer, sel_a, sel_b, sel_d,
                 code);
    endtask

    initial begin
        // a code to clear, then an asynchronous reset with ck_trk low
        #1 ck_trk = 1'b1;
        #1 ck_trk = 1'b0;
        #1 show("loaded");
        rst_n = 1'b0;
        #1 show("reset");
        rst_n = 1'b1;

        // Each value is shown 1 ps after it reaches the decoder in the hold, then after the rising ck_trk, and
        // then once more after the comparators change during tracking.
        for (int value = 0; value < 8; value++) begin
            #1 thermometer = value[2:0];
            #0.001 show("decided");
            #1 ck_trk = 1'b1;
            #1 show("taken");
            thermometer = ~value[2:0];
            #1 show("tracking");
            ck_trk = 1'b0;
        end
        $finish;
    end

endmodule

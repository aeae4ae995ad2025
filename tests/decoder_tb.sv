`timescale 1ns / 1ps

// Prints the decoder's outputs for every thermometer input, before and after the rising ck_trk.
module decoder_tb;

    logic       ck_trk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] thermometer = 3'b111;
    logic [7:0] sel_a, sel_b, sel_d;
    logic [2:0] code;

    talbit_decoder dut (.*);

    initial begin
        // a code to clear, then an asynchronous reset with the clock low
        #1 ck_trk = 1'b1;
        #1 ck_trk = 1'b0;
        #1 $display("loaded code=%0d", code);
        rst_n = 1'b0;
        #1 $display("reset code=%0d", code);
        rst_n = 1'b1;

        for (int value = 0; value < 8; value++) begin
            #1 thermometer = value[2:0];
            #1 $display("thermometer=%b sel_a=%b sel_b=%b sel_d=%b held=%0d", thermometer, sel_a, sel_b, sel_d, code);
            ck_trk = 1'b1;
            #1 $display("thermometer=%b code=%0d", thermometer, code);
            ck_trk = 1'b0;
        end
        $finish;
    end

endmodule

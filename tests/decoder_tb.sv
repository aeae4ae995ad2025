`timescale 1ns / 1ps

// Prints the decoder's outputs for every thermometer input.
module decoder_tb;

    logic [2:0] thermometer;
    logic [7:0] sel_a, sel_b, sel_d;
    logic [2:0] code;

    talbit_decoder dut (.*);

    initial begin
        for (int value = 0; value < 8; value++) begin
            thermometer = value[2:0];
            #1;
            $display("thermometer=%b sel_a=%b sel_b=%b sel_d=%b code=%0d", thermometer, sel_a, sel_b, sel_d, code);
        end
        $finish;
    end

endmodule

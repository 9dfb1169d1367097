// Interpolator decode: every code in, steering out
`timescale 1ns/1ps
module decode_tb;

    logic clock = 1'b0, reset_n = 1'b1, force_code = 1'b0;
    logic [5:0] code = '0;
    wire forcing;
    wire [5:0] forced_code;
    wire [15:0] therm;
    wire [1:0] sign;

    rx_pi_decode decode (.clock, .reset_n, .force_code, .code, .forcing, .forced_code, .therm, .sign);

    always #2 clock = ~clock;

    initial begin
        #0.5 reset_n = 1'b0;
        #0.5 $display("reset %0d %0d %0d %0d", forcing, forced_code, therm, sign);
        #4 reset_n = 1'b1;
        for (int value = 0; value < 64; value++) begin
            @(negedge clock) begin code = 6'(value); force_code = value[0]; end
            @(posedge clock);
            #1 $display("code %0d %0d %0d %0d %0d", value, forcing, forced_code, therm, sign);
        end
        $finish;
    end

endmodule

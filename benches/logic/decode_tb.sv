// Interpolator decode: every code in, steering out
`timescale 1ns/1ps
module decode_tb;

    logic clock = 1'b0, reset_n = 1'b1;
    logic [5:0] code = '0;
    wire [15:0] pid_therm, pie_therm;
    wire [1:0] pid_sign, pie_sign;

    rx_pi_decode decode (.clock, .reset_n, .code, .pid_therm, .pid_sign, .pie_therm, .pie_sign);

    always #2 clock = ~clock;

    initial begin
        #0.5 reset_n = 1'b0;
        #0.5 $display("reset %0d %0d %0d %0d", pid_therm, pid_sign, pie_therm, pie_sign);
        #4 reset_n = 1'b1;
        for (int value = 0; value < 64; value++) begin
            @(negedge clock) code = 6'(value);
            @(posedge clock);
            #1 $display("code %0d %0d %0d %0d %0d", value, pid_therm, pid_sign, pie_therm, pie_sign);
        end
        $finish;
    end

endmodule

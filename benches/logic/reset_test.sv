// Reset test: output bits of rx_digital that are X or Z in reset and after its release
`timescale 1ps/1ps
module reset_test #(
    parameter bit PLANTED_UNKNOWN = 1'b0
);

    logic ck250 = 1'b0;
    logic clk_cfg = 1'b0;
    logic rst_n = 1'bx;

    always #2000 ck250 = ~ck250;
    always #10001 clk_cfg = ~clk_cfg;

    wire [15:0] pid_therm, pie_therm, word_data, word_edge;
    wire [1:0] pid_sign, pie_sign;
    wire [7:0] trim_d0, trim_d1, trim_e0, trim_e1;
    wire [31:0] cfg_rdata;
    wire cal_en, lock, word_clk, word_valid;

    rx_digital dut (
        .ck250, .data(8'h00), .edges(8'h00),
        .pid_therm, .pid_sign, .pie_therm, .pie_sign,
        .trim_d0, .trim_d1, .trim_e0, .trim_e1, .cal_en,
        .clk_cfg, .rst_n, .cfg_addr(6'h00), .cfg_wdata(32'h0), .cfg_write(1'b0), .cfg_rdata,
        .lock, .word_clk, .word_data, .word_edge, .word_valid
    );

    // the known-answer check of this test plants one unknown bit
    wire planted = PLANTED_UNKNOWN ? 1'bx : 1'b0;
    wire [135:0] outputs = {pid_therm, pid_sign, pie_therm, pie_sign, trim_d0, trim_d1, trim_e0, trim_e1,
                            cal_en, cfg_rdata, lock, word_clk, word_data, word_edge, word_valid ^ planted};

    function automatic int unknown(input logic [135:0] value);
        int count = 0;
        for (int i = 0; i < 136; i++)
            count += (value[i] !== 1'b0 && value[i] !== 1'b1);
        return count;
    endfunction

    int in_reset, released;

    initial begin
        #1000 rst_n = 1'b0;
        #1000000 in_reset = unknown(outputs);
        rst_n = 1'b1;
        #2000000 released = unknown(outputs);
        $display("unknown in reset = %0d, after release = %0d", in_reset, released);
        $display("reset_unknown_bits = %0d", in_reset + released);
        $finish;
    end

endmodule

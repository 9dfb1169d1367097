// Top level of the cocotb bench: clocks, the register port and flat views of the lane side
`timescale 1ps/1ps
module logic_bench;

    // ck250 from the lane, held low while lane_clock_on is 0; clk_cfg runs on
    // a period a little off 20 ns so that its edges slide along ck250's
    logic ck250 = 1'b0;
    logic clk_cfg = 1'b0;
    logic lane_clock_on = 1'b1;
    logic rst_n = 1'b1;

    always #2000 ck250 = lane_clock_on ? ~ck250 : 1'b0;

    initial begin
        #3700;
        forever #10001 clk_cfg = ~clk_cfg;
    end

    // words from the testbench, {edges, data}
    logic [15:0] words = '0;

    // register port
    logic [5:0] cfg_addr = '0;
    logic [31:0] cfg_wdata = '0;
    logic cfg_write = 1'b0;
    wire [31:0] cfg_rdata;

    wire [15:0] pid_therm, pie_therm, word_data, word_edge;
    wire [1:0] pid_sign, pie_sign;
    wire [7:0] trim_d0, trim_d1, trim_e0, trim_e1;
    wire cal_en, lock, word_clk, word_valid;

    rx_digital dut (
        .ck250, .data(words[7:0]), .edges(words[15:8]),
        .pid_therm, .pid_sign, .pie_therm, .pie_sign,
        .trim_d0, .trim_d1, .trim_e0, .trim_e1, .cal_en,
        .clk_cfg, .rst_n, .cfg_addr, .cfg_wdata, .cfg_write, .cfg_rdata,
        .lock, .word_clk, .word_data, .word_edge, .word_valid
    );

    // lane side in one read: steering, trims, cal_en, lock and the sequencer state
    wire [3:0] state = dut.seq.state;
    wire [73:0] lane_drive = {state, lock, cal_en, trim_e1, trim_e0, trim_d1, trim_d0,
                              pie_sign, pie_therm, pid_sign, pid_therm};

endmodule

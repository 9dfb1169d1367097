// Offset calibration against four model samplers. Sampler s decides one while its offset
// (+offsetS, in half trim steps) lies above twice its trim, zero below, and alternates when
// equal, and its trim reaches the words three cycles late. Prints the trims, the rail flags
// and the cycles from the new search count to the finished one.
`timescale 1ns/1ps
module offset_tb;

    logic clock = 1'b0, reset_n = 1'b0;
    logic run = 1'b0;
    logic [1:0] count = '0;
    logic [7:0] cal_words, data_in = '0, edge_in = '0;
    wire cal_en;
    wire [1:0] done_count;
    wire [3:0] rail;
    wire [7:0] trim_d0, trim_d1, trim_e0, trim_e1;

    rx_offset_cal calibration (.clock, .reset_n, .run, .count, .cal_words, .data_in, .edge_in, .cal_en, .done_count,
                               .rail, .trim_d0, .trim_d1, .trim_e0, .trim_e1);

    always #2 clock = ~clock;

    int offset [4];
    int words, cycles;
    logic [3:0][7:0] trims [3];

    function automatic int trim_value(input logic [7:0] trim);
        return trim[7] ? -int'(trim[6:0]) : int'(trim[6:0]);
    endfunction

    // four decisions of one sampler
    function automatic logic [3:0] decisions(input int sampler_offset, input logic [7:0] trim);
        int twice;
        twice = 2 * trim_value(trim);
        return sampler_offset > twice ? 4'b1111 : sampler_offset < twice ? 4'b0000 : 4'b0011;
    endfunction

    always @(posedge clock) begin
        logic [3:0] d0, d1, e0, e1;
        trims[0] <= {trim_e1, trim_e0, trim_d1, trim_d0};
        trims[1] <= trims[0];
        trims[2] <= trims[1];
        d0 = decisions(offset[0], trims[2][0]);
        d1 = decisions(offset[1], trims[2][1]);
        e0 = decisions(offset[2], trims[2][2]);
        e1 = decisions(offset[3], trims[2][3]);
        data_in <= {d1[3], d0[3], d1[2], d0[2], d1[1], d0[1], d1[0], d0[0]};
        edge_in <= {e0[3], e1[3], e0[2], e1[2], e0[1], e1[1], e0[0], e1[0]};
    end

    initial begin
        if (!$value$plusargs("words=%d", words)) $fatal(1, "no +words");
        for (int s = 0; s < 4; s++) begin
            string name;
            int value;
            name = $sformatf("offset%0d=%%d", s);
            if (!$value$plusargs(name, value)) $fatal(1, "no +offset%0d", s);
            offset[s] = value;
        end
        cal_words = 8'(words);
        trims[0] = '0;
        trims[1] = '0;
        trims[2] = '0;
        #5 reset_n = 1'b1;
        @(posedge clock);
        #1 run = 1'b1;
        repeat (3) @(posedge clock);
        #1 count = 2'd1;
        cycles = 0;
        while (done_count != 2'd1 && cycles < 100000) begin
            @(posedge clock);
            cycles++;
            #1;
        end
        $display("trims %0d %0d %0d %0d", trim_d0, trim_d1, trim_e0, trim_e1);
        $display("rail %0d %0d %0d %0d", rail[0], rail[1], rail[2], rail[3]);
        $display("cycles %0d", cycles);
        $finish;
    end

endmodule

// PRBS7 checker on 16-bit words: one line in (word in hex, valid, clear), error count out
`timescale 1ns/1ps
module prbs_tb;

    logic clock = 1'b0, reset_n = 1'b0;
    logic [15:0] word = '0;
    logic valid = 1'b0, clear = 1'b0;
    wire [23:0] errors;

    rx_prbs_check check (.clock, .reset_n, .word, .valid, .clear, .errors);

    always #4 clock = ~clock;

    int file, next_valid, next_clear;
    string path;

    initial begin
        if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        #9 reset_n = 1'b1;
        while ($fscanf(file, "%h %d %d\n", word, next_valid, next_clear) == 3) begin
            valid = 1'(next_valid);
            clear = 1'(next_clear);
            @(posedge clock);
            #1 $display("errors %0d", errors);
        end
        $finish;
    end

endmodule

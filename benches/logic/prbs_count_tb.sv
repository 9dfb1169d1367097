// PRBS error count on all-ones words (16 errors each) from a start value, which is forced into
// the count's registers, through +words words, then a clear. The count may show its previous
// value for one word clock after a carry, never longer.
`timescale 1ns/1ps
module prbs_count_tb;

    localparam longint FULL = (longint'(1) << 24) - 1;

    logic clock = 1'b0, reset_n = 1'b0;
    logic [15:0] word = 16'hffff;
    logic valid = 1'b0, clear = 1'b0;
    wire [23:0] errors;

    rx_prbs_check check (.clock, .reset_n, .word, .valid, .clear, .errors);

    always #4 clock = ~clock;

    int words, mismatches = 0, after_clear;
    longint start = 0, counted, exact, previous;
    logic [17:0] high;
    logic [4:0] full;
    logic lagging = 1'b0;

    initial begin
        if (!$value$plusargs("words=%d", words)) $fatal(1, "no +words");
        void'($value$plusargs("start=%d", start));
        counted = start;
        exact = start;
        #9 reset_n = 1'b1;

        // start value, with the nibble flags it implies
        high = 18'(start >> 6);
        full = {high[17:16] == 2'h3, high[15:12] == 4'hf, high[11:8] == 4'hf, high[7:4] == 4'hf, high[3:0] == 4'hf};
        force check.count_low = 6'(start);
        force check.count_high = high;
        force check.held = 24'(start);
        force check.full = full;
        force check.below_full = {&full[3:0], &full[2:0], &full[1:0], full[0], 1'b1};
        #1;
        release check.count_low;
        release check.count_high;
        release check.held;
        release check.full;
        release check.below_full;

        // the first word only primes the history
        @(posedge clock);
        #1 valid = 1'b1;
        for (int n = 0; n < words + 2; n++) begin
            @(posedge clock);
            // a word's errors reach the count at the edge after the one that takes it
            previous = exact;
            exact = counted;
            if (n < words)
                counted = counted + 16 > FULL ? FULL : counted + 16;
            #1;
            if (errors == exact)
                lagging = 1'b0;
            else if (errors == previous && !lagging)
                lagging = 1'b1;
            else begin
                mismatches++;
                if (mismatches <= 5)
                    $display("word %0d: count %0d, expected %0d", n, errors, exact);
            end
            if (n == words - 1)
                valid = 1'b0;
        end
        $display("mismatches %0d", mismatches);
        $display("final %0d", errors);
        clear = 1'b1;
        @(posedge clock);
        #1 clear = 1'b0;
        after_clear = errors;
        valid = 1'b1;
        @(posedge clock);
        #1 valid = 1'b0;
        repeat (2) @(posedge clock);
        #1 $display("cleared %0d %0d", after_clear, errors);
        $finish;
    end

endmodule

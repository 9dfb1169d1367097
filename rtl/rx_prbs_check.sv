// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker on 16-bit words. Every bit is
// predicted from the seven received before it, so one wrong bit counts three
// times. Errors are counted only while the words are valid, a word clock after
// the word.
module rx_prbs_check (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [15:0] word,
    input  logic        valid,
    input  logic        clear,
    output logic [23:0] errors
);

    logic [6:0] last;
    logic [22:0] stream;
    logic [4:0] word_errors, counted;
    logic counted_valid;

    // bit n of the word is stream[n + 7]
    assign stream = {word, last};

    always_comb begin
        word_errors = '0;
        for (int n = 0; n < 16; n++)
            word_errors += 5'(stream[n + 7] ^ stream[n + 1] ^ stream[n]);
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            last <= '0;
            counted <= '0;
            counted_valid <= 1'b0;
            errors <= '0;
        end else begin
            last <= word[15:9];
            counted <= word_errors;
            counted_valid <= valid;
            if (clear)
                errors <= '0;
            else if (counted_valid && errors <= 24'hffffff - 24'(counted))
                errors <= errors + 24'(counted);
            else if (counted_valid)
                errors <= 24'hffffff;
        end

endmodule

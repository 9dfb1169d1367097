// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker on 16-bit words. Every bit is
// predicted from the seven received before it, so one wrong bit counts three
// times. Errors are counted only while the words are valid, a word clock after
// the word. The wrong bits of each half word are counted on the word's own
// clock, and the next one adds both halves into the low six bits of the count.
// Their carry out steps the upper bits a clock later, and for that one clock
// the count shows its previous value.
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
    logic [15:0] wrong;

    // bit n of the word is stream[n + 7]
    assign stream = {word, last};

    assign wrong = stream[22:7] ^ stream[16:1] ^ stream[15:0];

    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0][1:0] pairs;
        for (int n = 0; n < 4; n++)
            pairs[n] = 2'(bits[2*n]) + 2'(bits[2*n+1]);
        return (4'(pairs[0]) + 4'(pairs[1])) + (4'(pairs[2]) + 4'(pairs[3]));
    endfunction

    // wrong bits of each half word
    logic [1:0][3:0] halves, counts;
    logic halves_valid;

    assign counts = {ones(wrong[15:8]), ones(wrong[7:0])};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            last <= '0;
            halves <= '0;
            halves_valid <= 1'b0;
        end else begin
            last <= word[15:9];
            halves <= counts;
            halves_valid <= valid;
        end

    // Saturating count. A word adds at most 16, so after a carry out of the
    // low bits the next word cannot carry again, and the upper bits have a
    // clock to step. full[k] is set while upper nibble k holds all ones (the
    // top one has two bits), and below_full[k] while every nibble below k
    // does.
    logic [5:0] count_low;
    logic [17:0] count_high;
    logic [23:0] held;
    logic [6:0] low_sum;
    logic carry;
    logic [4:0] step, full, below_full, full_next;

    assign low_sum = 7'(count_low) + 7'(halves[0]) + 7'(halves[1]);
    assign step = {5{carry}} & below_full;
    assign errors = carry ? held : {count_high, count_low};

    assign full_next = (step & {count_high[17:16] == 2'h2, count_high[15:12] == 4'he, count_high[11:8] == 4'he,
                                count_high[7:4] == 4'he, count_high[3:0] == 4'he}) | (~step & full);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            count_low <= '0;
            count_high <= '0;
            carry <= 1'b0;
            held <= '0;
            full <= '0;
            below_full <= 5'b00001;
        end else if (clear) begin
            count_low <= '0;
            count_high <= '0;
            carry <= 1'b0;
            held <= '0;
            full <= '0;
            below_full <= 5'b00001;
        end else if (carry && below_full[4] && full[4]) begin
            count_low <= '1;
            count_high <= '1;
            carry <= 1'b0;
        end else begin
            held <= errors;
            if (halves_valid) begin
                count_low <= low_sum[5:0];
                carry <= low_sum[6];
            end else begin
                carry <= 1'b0;
            end
            if (step[0])
                count_high[3:0] <= count_high[3:0] + 1'b1;
            if (step[1])
                count_high[7:4] <= count_high[7:4] + 1'b1;
            if (step[2])
                count_high[11:8] <= count_high[11:8] + 1'b1;
            if (step[3])
                count_high[15:12] <= count_high[15:12] + 1'b1;
            if (step[4])
                count_high[17:16] <= count_high[17:16] + 1'b1;
            full <= full_next;
            below_full[4:1] <= {&full_next[3:0], &full_next[2:0], &full_next[1:0], full_next[0]};
        end

endmodule

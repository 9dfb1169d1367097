// Alexander phase detector on the demux words. Every bit's decision (early,
// late, bad edge) is taken with the words on the falling edge of ck250, half a
// cycle away from their change after the rising edge. The half cycle to the
// rising edge adds the decisions up in pairs, and the next cycle sums the pairs
// into the word's vote and counts, which are registered for the filter and the
// lock detector.
module rx_alexander (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [7:0] data_in,
    input  logic [7:0] edge_in,
    output logic [1:0] vote,
    output logic [3:0] transitions,
    output logic [3:0] bad_edges,
    output logic [7:0] data_word,
    output logic [7:0] edge_word,
    output logic [7:0] data_previous,
    output logic [7:0] edge_previous
);

    // per-bit decisions; bit 0's edge sits after the last bit of the word
    // still held in data_word
    logic [7:0] prior, transition;
    logic [7:0] early_fall, late_fall, transition_fall, bad_fall;

    assign prior = {data_in[6:0], data_word[7]};
    assign transition = prior ^ data_in;

    always_ff @(negedge clock or negedge reset_n)
        if (!reset_n) begin
            data_word <= '0;
            edge_word <= '0;
            data_previous <= '0;
            edge_previous <= '0;
            early_fall <= '0;
            late_fall <= '0;
            transition_fall <= '0;
            bad_fall <= '0;
        end else begin
            data_word <= data_in;
            edge_word <= edge_in;
            data_previous <= data_word;
            edge_previous <= edge_word;
            early_fall <= transition & ~(edge_in ^ prior);
            late_fall <= transition & (edge_in ^ prior);
            transition_fall <= transition;
            bad_fall <= ~transition & (edge_in ^ data_in);
        end

    // pair counts on the rising edge
    logic [3:0][1:0] early_pairs, late_pairs, transition_pairs, bad_pairs;

    function automatic logic [1:0] pair_count(input logic [1:0] value);
        return {value[1] & value[0], value[1] ^ value[0]};
    endfunction

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            early_pairs <= '0;
            late_pairs <= '0;
            transition_pairs <= '0;
            bad_pairs <= '0;
        end else begin
            for (int j = 0; j < 4; j++) begin
                early_pairs[j] <= pair_count(early_fall[2*j +: 2]);
                late_pairs[j] <= pair_count(late_fall[2*j +: 2]);
                transition_pairs[j] <= pair_count(transition_fall[2*j +: 2]);
                bad_pairs[j] <= pair_count(bad_fall[2*j +: 2]);
            end
        end

    // Word sums, registered. The counts are kept as levels (bit k set when the
    // count is at least k, bit 0 always), so that a sum needs no carries: it
    // reaches k when one part reaches i and the other k - i. The first part is
    // never above 4 here.
    function automatic logic [8:0] add_levels(input logic [8:0] a, input logic [8:0] b);
        return ({9{a[0]}} & b) | ({9{a[1]}} & (b << 1)) | ({9{a[2]}} & (b << 2)) | ({9{a[3]}} & (b << 3))
             | ({9{a[4]}} & (b << 4));
    endfunction

    function automatic logic [8:0] levels(input logic [1:0] pair);
        return {6'b0, pair[1], pair[1] | pair[0], 1'b1};
    endfunction

    function automatic logic [3:0] word_sum(input logic [3:0][1:0] pairs);
        logic [8:0] level;
        level = add_levels(add_levels(levels(pairs[0]), levels(pairs[1])),
                           add_levels(levels(pairs[2]), levels(pairs[3])));
        return {level[8], level[4] & !level[8], (level[2] & !level[4]) | (level[6] & !level[8]),
                (level[1] & !level[2]) | (level[3] & !level[4]) | (level[5] & !level[6]) | (level[7] & !level[8])};
    endfunction

    // The vote takes each pair's early less late count as levels from -2 (bit
    // k set when it is at least k - 2), so two pairs sum to levels from -4 and
    // the word votes early when its two halves reach 1 together.
    function automatic logic [8:0] margin(input logic [1:0] early, input logic [1:0] late);
        return {4'b0, early[1], early[1] | (early[0] & !late[0]), !(late[1] | (late[0] & !early[0])), !late[1], 1'b1};
    endfunction

    function automatic logic [1:0] word_vote(input logic [3:0][1:0] early, input logic [3:0][1:0] late);
        logic [8:0] low, high;
        logic early_more, late_more;
        low = add_levels(margin(early[0], late[0]), margin(early[1], late[1]));
        high = add_levels(margin(early[2], late[2]), margin(early[3], late[3]));
        early_more = |(low[8:1] & {high[1], high[2], high[3], high[4], high[5], high[6], high[7], high[8]});
        late_more = !(|(low & {high[0], high[1], high[2], high[3], high[4], high[5], high[6], high[7], high[8]}));
        return {late_more, early_more | late_more};
    endfunction

    logic [1:0] vote_next;
    logic [3:0] transitions_next, bad_edges_next;

    assign vote_next = word_vote(early_pairs, late_pairs);
    assign transitions_next = word_sum(transition_pairs);
    assign bad_edges_next = word_sum(bad_pairs);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            vote <= '0;
            transitions <= '0;
            bad_edges <= '0;
        end else begin
            vote <= vote_next;
            transitions <= transitions_next;
            bad_edges <= bad_edges_next;
        end

endmodule

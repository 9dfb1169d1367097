// Alexander phase detector on the demux words. Every bit's decision (early,
// late, bad edge) is taken with the words on the falling edge of ck250, half a
// cycle away from their change after the rising edge. The half cycle to the
// rising edge adds the decisions up in pairs, and the word's vote and counts
// are summed from the pairs in the filter's cycle.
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
    logic [7:0] early_fall, late_fall, bad_fall;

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
            bad_fall <= '0;
        end else begin
            data_word <= data_in;
            edge_word <= edge_in;
            data_previous <= data_word;
            edge_previous <= edge_word;
            early_fall <= transition & ~(edge_in ^ prior);
            late_fall <= transition & (edge_in ^ prior);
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
                transition_pairs[j] <= pair_count(early_fall[2*j +: 2] | late_fall[2*j +: 2]);
                bad_pairs[j] <= pair_count(bad_fall[2*j +: 2]);
            end
        end

    // word sums
    function automatic logic [3:0] word_sum(input logic [3:0][1:0] pairs);
        return (4'(pairs[0]) + 4'(pairs[1])) + (4'(pairs[2]) + 4'(pairs[3]));
    endfunction

    logic [3:0] early_count, late_count;

    assign early_count = word_sum(early_pairs);
    assign late_count = word_sum(late_pairs);
    assign vote = (early_count > late_count) ? 2'b01 : (early_count < late_count) ? 2'b11 : 2'b00;
    assign transitions = word_sum(transition_pairs);
    assign bad_edges = word_sum(bad_pairs);

endmodule

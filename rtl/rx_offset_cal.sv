// Offset calibration of the four samplers with the line cut off (cal_en).
// A search starts whenever the sequencer's calibration count changes while run
// is high. Each trim starts at zero and takes seven binary steps from 64 down
// to 1. Before a step the sampler's decisions are counted over cal_words words,
// and more ones than zeros moves the trim up (higher threshold, fewer ones). A
// trim that ends at +127 or -127 sets its rail flag, and the finished search
// returns its count to the sequencer.
module rx_offset_cal (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       run,
    input  logic [1:0] count,
    input  logic [7:0] cal_words,
    input  logic [7:0] data_in,
    input  logic [7:0] edge_in,
    output logic       cal_en,
    output logic [1:0] done_count,
    output logic [3:0] rail,
    output logic [7:0] trim_d0,
    output logic [7:0] trim_d1,
    output logic [7:0] trim_e0,
    output logic [7:0] trim_e1
);

    // words skipped after each trim change: the demux, the capture and the
    // count below still hold decisions taken with the old trim for about four
    // words
    localparam logic [7:0] SETTLE_WORDS = 8'd8;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, STEP, CHECK, FINISHED} state_t;
    state_t state;

    // ones of each sampler in a word (D0, D1, E0, E1), taken on the rising
    // edge and counted a cycle later, off the half-cycle path
    logic [7:0] data_word, edge_word;
    logic [3:0][2:0] word_ones;

    function automatic logic [2:0] ones(input logic [3:0] value);
        return (3'(value[0]) + 3'(value[1])) + (3'(value[2]) + 3'(value[3]));
    endfunction

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            data_word <= '0;
            edge_word <= '0;
            word_ones <= '0;
        end else begin
            data_word <= data_in;
            edge_word <= edge_in;
            word_ones[0] <= ones({data_word[6], data_word[4], data_word[2], data_word[0]});
            word_ones[1] <= ones({data_word[7], data_word[5], data_word[3], data_word[1]});
            word_ones[2] <= ones({edge_word[7], edge_word[5], edge_word[3], edge_word[1]});
            word_ones[3] <= ones({edge_word[6], edge_word[4], edge_word[2], edge_word[0]});
        end

    // search; balance counts ones minus zeros, so its sign is the decision
    logic signed [7:0] trim [4];
    logic signed [10:0] balance [4];
    logic [2:0] step_index;
    logic [7:0] word_count;
    logic [1:0] search_count;
    logic signed [7:0] step;

    assign step = 8'sd64 >>> step_index;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            cal_en <= 1'b0;
            done_count <= '0;
            search_count <= '0;
            rail <= '0;
            step_index <= '0;
            word_count <= '0;
            for (int s = 0; s < 4; s++) begin
                trim[s] <= '0;
                balance[s] <= '0;
            end
        end else if (!run) begin
            state <= IDLE;
            cal_en <= 1'b0;
        end else if (count != search_count) begin
            state <= SETTLE;
            search_count <= count;
            cal_en <= 1'b1;
            rail <= '0;
            step_index <= '0;
            word_count <= 8'd1;
            for (int s = 0; s < 4; s++)
                trim[s] <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    word_count <= word_count + 1'b1;
                    if (word_count == SETTLE_WORDS) begin
                        state <= COUNT;
                        word_count <= 8'd1;
                        for (int s = 0; s < 4; s++)
                            balance[s] <= '0;
                    end
                end
                COUNT: begin
                    word_count <= word_count + 1'b1;
                    for (int s = 0; s < 4; s++)
                        balance[s] <= balance[s] + 11'(signed'({1'b0, word_ones[s], 1'b0}) - 5'sd4);
                    if (word_count == cal_words)
                        state <= STEP;
                end
                STEP: begin
                    for (int s = 0; s < 4; s++)
                        trim[s] <= (balance[s] > 0) ? trim[s] + step : trim[s] - step;
                    word_count <= 8'd1;
                    if (step_index == 3'd6) begin
                        state <= CHECK;
                    end else begin
                        state <= SETTLE;
                        step_index <= step_index + 1'b1;
                    end
                end
                CHECK: begin
                    state <= FINISHED;
                    cal_en <= 1'b0;
                    done_count <= search_count;
                    for (int s = 0; s < 4; s++)
                        rail[s] <= trim[s] == 8'sd127 || trim[s] == -8'sd127;
                end
                default: ;
            endcase
        end

    // sign and magnitude, sign set below zero
    function automatic logic [7:0] sign_magnitude(input logic signed [7:0] value);
        return value[7] ? {1'b1, 7'(-value)} : {1'b0, value[6:0]};
    endfunction

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            {trim_e1, trim_e0, trim_d1, trim_d0} <= '0;
        else
            {trim_e1, trim_e0, trim_d1, trim_d0} <= {sign_magnitude(trim[3]), sign_magnitude(trim[2]),
                                                     sign_magnitude(trim[1]), sign_magnitude(trim[0])};

endmodule

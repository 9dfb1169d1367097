// Offset calibration of the four samplers with the line cut off (cal_en).
// A search starts whenever the sequencer's calibration count changes while run
// is high. Each trim starts at zero and takes seven binary steps from 64 down
// to 1. Before a step the sampler's decisions are counted over cal_words words,
// and more ones than zeros moves the trim up (higher threshold, fewer ones). A
// trim that ends at +127 or -127 sets its rail flag, and the finished search
// returns its count to the sequencer. While run is low the search registers
// have their clock gated, and only cal_en and the trims keep ck250.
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

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, GROUP, DECIDE, STEP, CHECK, FINISHED} state_t;
    state_t state;

    // Search clock, on while run is high and for four cycles after it falls.
    // From the third cycle the state, the trim writes and the trims hold still,
    // and the counters that run on outside a search are reloaded before use.
    logic [3:0] run_history;
    logic search_clock;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            run_history <= '0;
        else
            run_history <= {run_history[2:0], run};

    rx_clock_gate search_gate (.clock, .enable(run || run_history != '0), .gated_clock(search_clock));

    // ones minus two of each sampler in a word (D0, D1, E0, E1), taken on the
    // rising edge and worked out a cycle later, off the half-cycle path
    logic [7:0] data_word, edge_word;
    logic [3:0][2:0] word_excess;

    function automatic logic [2:0] excess(input logic [3:0] value);
        return (3'(value[0]) + 3'(value[1])) + (3'(value[2]) + 3'(value[3])) - 3'd2;
    endfunction

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            data_word <= '0;
            edge_word <= '0;
            word_excess <= '0;
        end else begin
            data_word <= data_in;
            edge_word <= edge_in;
            word_excess[0] <= cal_en ? excess({data_word[6], data_word[4], data_word[2], data_word[0]}) : 3'd0;
            word_excess[1] <= cal_en ? excess({data_word[7], data_word[5], data_word[3], data_word[1]}) : 3'd0;
            word_excess[2] <= cal_en ? excess({edge_word[7], edge_word[5], edge_word[3], edge_word[1]}) : 3'd0;
            word_excess[3] <= cal_en ? excess({edge_word[6], edge_word[4], edge_word[2], edge_word[0]}) : 3'd0;
        end

    // Words left in the settling or counting phase after this one, as two
    // Johnson-coded nibbles, so that a step is a shift and each value is told
    // by two adjacent bits. A count of 0 words wraps to 256. Outside those
    // phases the count runs on unused.
    function automatic logic [7:0] johnson(input logic [3:0] value);
        return value <= 4'd8 ? 8'hff >> (4'd8 - value) : 8'hff << (value - 4'd8);
    endfunction

    function automatic logic johnson_zero(input logic [7:0] code);
        return !code[7] && !code[0];
    endfunction

    function automatic logic [16:0] load_words(input logic [7:0] words);
        logic [7:0] less_one;
        less_one = words - 1'b1;
        return {johnson(less_one[7:4]), johnson(less_one[3:0]), less_one == 8'd0};
    endfunction

    logic [7:0] left_high, left_low;
    logic [16:0] settle_load, count_load;
    logic last_word, borrow, starting, stepped;

    assign settle_load = load_words(SETTLE_WORDS);
    assign count_load = load_words(cal_words);

    // The count reloads the settling words at the start of a search and
    // after each step, and cal_words after any last word; in COUNT that
    // reload is not used. borrow tells that the coming step borrows into the
    // high nibble.
    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            left_high <= '0;
            left_low <= '0;
            last_word <= 1'b0;
            borrow <= 1'b0;
        end else if (starting || stepped) begin
            {left_high, left_low, last_word} <= settle_load;
            borrow <= johnson_zero(settle_load[8:1]);
        end else if (last_word) begin
            {left_high, left_low, last_word} <= count_load;
            borrow <= johnson_zero(count_load[8:1]);
        end else begin
            left_low <= {~left_low[0], left_low[7:1]};
            if (borrow)
                left_high <= {~left_high[0], left_high[7:1]};
            last_word <= !left_low[1] && left_low[0] && !left_high[7] && !left_high[0];
            borrow <= !left_low[1] && left_low[0];
        end

    // Balance of ones against zeros in carry-save form, in ones minus two a
    // word. The first word of COUNT is added to -1, so that a positive balance
    // leaves the sign clear, and the sign is resolved over the GROUP and
    // DECIDE cycles. The balance runs on outside COUNT, because GROUP takes it
    // in the first cycle after. Outside calibration its words are zero, so it
    // settles and stops toggling.
    logic [3:0][10:0] balance_sum, balance_carry;
    logic [3:0][6:0] balance_groups;
    logic [3:0] up;
    logic balance_start;

    function automatic logic [21:0] carry_save(input logic [10:0] sum, carry, input logic [2:0] excess);
        logic [10:0] addend;
        addend = 11'(signed'(excess));
        return {sum ^ carry ^ addend, (sum[9:0] & carry[9:0]) | (sum[9:0] & addend[9:0]) | (carry[9:0] & addend[9:0]),
                1'b0};
    endfunction

    function automatic logic [6:0] carry_groups(input logic [10:0] a, b);
        logic [9:0] generate_bit, propagate_bit;
        logic [2:0] group_generate, group_propagate;
        generate_bit = a[9:0] & b[9:0];
        propagate_bit = a[9:0] | b[9:0];
        for (int g = 0; g < 2; g++) begin
            group_generate[g] = generate_bit[4*g+3]
                | propagate_bit[4*g+3] & generate_bit[4*g+2]
                | propagate_bit[4*g+3] & propagate_bit[4*g+2] & generate_bit[4*g+1]
                | propagate_bit[4*g+3] & propagate_bit[4*g+2] & propagate_bit[4*g+1] & generate_bit[4*g];
            group_propagate[g] = &propagate_bit[4*g +: 4];
        end
        group_generate[2] = generate_bit[9] | propagate_bit[9] & generate_bit[8];
        group_propagate[2] = &propagate_bit[9:8];
        return {a[10] ^ b[10], group_generate, group_propagate};
    endfunction

    function automatic logic sign_of(input logic [6:0] groups);
        logic [2:0] group_generate, group_propagate;
        {group_generate, group_propagate} = groups[5:0];
        return groups[6] ^ (group_generate[2] | group_propagate[2]
            & (group_generate[1] | group_propagate[1] & group_generate[0]));
    endfunction

    // The sign of every balance is worked out in every cycle, and GROUP and
    // DECIDE mark the cycles in which it is the finished one. The logic is
    // written as continuous assignments, so that a simulator evaluates it
    // only when a balance changes.
    logic [3:0][6:0] grouping;
    logic [3:0][21:0] balance_next;
    logic [3:0] signs;

    for (genvar s = 0; s < 4; s++) begin : balance_sign
        assign grouping[s] = carry_groups(balance_sum[s], balance_carry[s]);
        assign signs[s] = sign_of(balance_groups[s]);
        assign balance_next[s] = balance_start ? carry_save('1, '0, word_excess[s])
                                               : carry_save(balance_sum[s], balance_carry[s], word_excess[s]);
    end

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            balance_groups <= '0;
            up <= '0;
        end else begin
            balance_groups <= grouping;
            up <= ~signs;
        end

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            balance_sum <= '0;
            balance_carry <= '0;
        end else begin
            balance_sum <= {balance_next[3][21:11], balance_next[2][21:11], balance_next[1][21:11], balance_next[0][21:11]};
            balance_carry <= {balance_next[3][10:0], balance_next[2][10:0], balance_next[1][10:0], balance_next[0][10:0]};
        end

    // Trims as sign and magnitude. The first step sets the sign and a
    // magnitude of 64; every later step k keeps or clears bit k + 1 of the
    // magnitude and sets bit k, which is the binary search with no adder.
    // step_bits marks the magnitude bits that the coming step writes.
    logic [3:0] trim_sign;
    logic [3:0][6:0] trim_magnitude;
    logic [6:0] step, step_bits;
    logic [1:0] search_count;

    // a new count starts the search a cycle later, from a register
    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n)
            starting <= 1'b0;
        else
            starting <= run && count != search_count && !starting;

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            done_count <= '0;
            search_count <= '0;
            rail <= '0;
            step <= '0;
            step_bits <= '0;
            balance_start <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            balance_start <= 1'b0;
        end else if (starting) begin
            state <= SETTLE;
            search_count <= count;
            rail <= '0;
            step <= 7'b1000000;
            step_bits <= 7'b1111111;
            balance_start <= 1'b0;
        end else begin
            balance_start <= 1'b0;
            case (state)
                SETTLE:
                    if (last_word) begin
                        state <= COUNT;
                        balance_start <= 1'b1;
                    end
                COUNT:
                    if (last_word)
                        state <= GROUP;
                GROUP:
                    state <= DECIDE;
                DECIDE:
                    state <= STEP;
                STEP: begin
                    step <= step >> 1;
                    step_bits <= step | step >> 1;
                    if (step[0])
                        state <= CHECK;
                    else
                        state <= SETTLE;
                end
                CHECK: begin
                    state <= FINISHED;
                    done_count <= search_count;
                    for (int s = 0; s < 4; s++)
                        rail[s] <= &trim_magnitude[s];
                end
                default: ;
            endcase
        end

    // cal_en drives a port, so it stays on the lane clock, which keeps its
    // output timing as it was
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            cal_en <= 1'b0;
        else if (!run)
            cal_en <= 1'b0;
        else if (starting)
            cal_en <= 1'b1;
        else if (state == CHECK)
            cal_en <= 1'b0;

    // Trim writes: zero a cycle after a search starts, then one step a cycle
    // after each DECIDE. The write enable of each bit is registered a cycle
    // ahead.
    logic deciding, fresh;
    logic [6:0] stepping, write_magnitude;
    logic write_sign;

    assign deciding = state == DECIDE;

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            fresh <= 1'b0;
            stepped <= 1'b0;
            stepping <= '0;
            write_magnitude <= '0;
            write_sign <= 1'b0;
        end else begin
            fresh <= starting;
            stepped <= deciding;
            stepping <= deciding ? step : 7'b0;
            write_sign <= starting || (deciding && step[6]);
            write_magnitude <= {7{starting}} | ({7{deciding}} & step_bits);
        end

    logic [3:0] sign_next;
    logic [3:0][6:0] magnitude_next;

    // a step writes 1 into bit k and the decision into bit k + 1
    for (genvar s = 0; s < 4; s++) begin : trim_step
        logic [6:0] written;
        assign written = fresh ? 7'b0 : stepping[6] ? 7'b1000000 : stepping | {7{up[s] ^ trim_sign[s]}};
        assign sign_next[s] = write_sign ? !fresh && !up[s] : trim_sign[s];
        assign magnitude_next[s] = (write_magnitude & written) | (~write_magnitude & trim_magnitude[s]);
    end

    always_ff @(posedge search_clock or negedge reset_n)
        if (!reset_n) begin
            trim_sign <= '0;
            trim_magnitude <= '0;
        end else begin
            trim_sign <= sign_next;
            trim_magnitude <= magnitude_next;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            {trim_e1, trim_e0, trim_d1, trim_d0} <= '0;
        else
            {trim_e1, trim_e0, trim_d1, trim_d0} <= {trim_sign[3], trim_magnitude[3], trim_sign[2], trim_magnitude[2],
                                                     trim_sign[1], trim_magnitude[1], trim_sign[0], trim_magnitude[0]};

endmodule

// Proportional-integral loop filter of the CDR, one update per ck250 cycle.
// The data code is held as its interpolator steering and moves by at most one
// code an update. The proportional path keeps a fraction in quarter codes, and
// the integral path adds the frequency register into a fine accumulator of
// 2-bit slices whose top carry asks for a code step. The frequency register
// changes once every four updates from the summed votes of a batch, over a
// multicycle path. The loop note gives the arithmetic, which the model's
// fk_filter_update copies bit for bit.
module rx_cdr_filter (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [1:0]  vote,
    input  logic [3:0]  transitions,
    input  logic        updating,
    input  logic        clear,
    input  logic        forcing,
    input  logic [5:0]  forced_code,
    input  logic [15:0] forced_therm,
    input  logic [1:0]  forced_sign,
    input  logic [1:0]  kp,
    input  logic [7:0]  ki,
    input  logic [10:0] integ_limit,
    input  logic [7:0]  density_floor,
    output logic [15:0] pid_therm,
    output logic [1:0]  pid_sign,
    output logic [15:0] pie_therm,
    output logic [1:0]  pie_sign,
    output logic [5:0]  code,
    output logic [1:0]  fraction,
    output logic [1:0]  pending,
    output logic [11:0] fine,
    output logic [11:0] integral,
    output logic [11:0] mean_code
);

    logic vote_up, vote_down;

    assign vote_up = vote[0] && !vote[1];
    assign vote_down = vote[1];

    // A value one up or one down. Each bit flips when every bit below it is one
    // (up) or zero (down), which keeps counters free of carry chains.
    function automatic logic [6:0] count_by_one(input logic [6:0] value, input logic up, input logic down);
        logic [6:0] ones, zeros;
        ones = {&value[5:0], &value[4:0], &value[3:0], &value[2:0], &value[1:0], value[0], 1'b1};
        zeros = {~|value[5:0], ~|value[4:0], ~|value[3:0], ~|value[2:0], ~|value[1:0], ~value[0], 1'b1};
        return value ^ (({7{up}} & ones) | ({7{down}} & zeros));
    endfunction

    // Proportional path. The fraction counts quarter codes, and a vote steps
    // the code when it carries the fraction past a whole code.
    logic [1:0] fraction_next;

    assign fraction_next = kp[1] ? {fraction[1] ^ (vote_up || vote_down), fraction[0]}
                                 : 2'(count_by_one({5'b0, fraction}, vote_up, vote_down));

    // Integral path: the top carry of the fine accumulator less its sign, and
    // a step that waited. The two never ask the same way (loop note), so the
    // request is one code at most, and a request that meets a proportional
    // step the same way waits one update.
    //
    // The vote arrives with the filter's own registers, so the outcome of the
    // next update for each vote (early, none, late) is decoded one cycle
    // ahead from the next state and registered. The vote then only selects.
    logic carry_top, sign_top, pending_up, pending_down;

    function automatic logic [7:0] outcomes(input logic [1:0] fraction, input logic [1:0] waiting,
                                            input logic carry, input logic sign, input logic half_code);
        logic ready_up, ready_down, request_up, request_down;
        ready_up = fraction[1] && (half_code || fraction[0]);
        ready_down = !fraction[1] && (half_code || !fraction[0]);
        request_up = (carry && !sign && !waiting[1]) || (waiting[0] && !(!carry && sign));
        request_down = (!carry && sign && !waiting[0]) || (waiting[1] && !(carry && !sign));
        return {ready_up ? !request_down : request_up, request_up, !ready_down && request_up,
                !ready_up && request_down, request_down, ready_down ? !request_up : request_down,
                ready_up && request_up, ready_down && request_down};
    endfunction

    logic up_if_early, up_if_none, up_if_late, down_if_early, down_if_none, down_if_late;
    logic defer_if_early, defer_if_late, up, down;
    logic [1:0] fraction_d, pending_d;
    logic carry_top_d, sign_top_d;

    assign up = updating && (vote_down ? up_if_late : vote_up ? up_if_early : up_if_none);
    assign down = updating && (vote_down ? down_if_late : vote_up ? down_if_early : down_if_none);

    always_comb begin
        fraction_d = fraction;
        pending_d = {pending_down, pending_up};
        if (clear || forcing) begin
            fraction_d = '0;
            pending_d = '0;
        end else if (updating) begin
            fraction_d = fraction_next;
            pending_d = {vote_down && defer_if_late, vote_up && defer_if_early};
        end
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            fraction <= '0;
            {pending_down, pending_up} <= '0;
            {up_if_early, up_if_none, up_if_late, down_if_early, down_if_none, down_if_late,
             defer_if_early, defer_if_late} <= outcomes(2'b00, 2'b00, 1'b0, 1'b0, 1'b1);
        end else begin
            fraction <= fraction_d;
            {pending_down, pending_up} <= pending_d;
            {up_if_early, up_if_none, up_if_late, down_if_early, down_if_none, down_if_late,
             defer_if_early, defer_if_late} <= outcomes(fraction_d, pending_d, carry_top_d, sign_top_d, kp[1]);
        end

    assign pending = {pending_down, pending_up || pending_down};

    // Code state one code up and one code down, from registers. The sign pair
    // {sq, si} runs along 00, 01, 11, 10, and the thermometer fills in quadrants
    // with si == sq and empties in the others.
    logic rising, wrap_up, wrap_down;
    logic [1:0] sign_forward, sign_back;
    logic [15:0] therm_more, therm_less;
    logic [17:0] state_up, state_down;

    assign sign_forward = {pid_sign[0], ~pid_sign[1]};
    assign sign_back = {~pid_sign[0], pid_sign[1]};
    assign wrap_up = rising ? pid_therm[14] : !pid_therm[1];
    assign wrap_down = rising ? !pid_therm[0] : pid_therm[15];

    assign therm_more = {pid_therm[14:0], 1'b1};
    assign therm_less = {1'b0, pid_therm[15:1]};
    assign state_up = {wrap_up ? sign_forward : pid_sign, rising ? therm_more : therm_less};
    assign state_down = wrap_down ? {sign_back, rising ? 16'h0001 : 16'h7fff}
                                  : {pid_sign, rising ? therm_less : therm_more};

    // The next state for each vote is formed from registers, and the vote
    // selects last. The three are kept as nets, so that synthesis does not
    // pull the vote back into them. Whether the quadrant is a rising one
    // (si == sq) is kept in a register of its own beside the sign pair,
    // because every next-state bit depends on it.
    function automatic logic [17:0] next_state(input logic step_up, input logic step_down, input logic [17:0] up_state,
                                               input logic [17:0] down_state, input logic [17:0] held_state);
        return step_up ? up_state : step_down ? down_state : held_state;
    endfunction

    logic [17:0] state_held;
    (* keep *) logic [17:0] state_early, state_none, state_late;

    assign state_held = forcing ? {forced_sign, forced_therm} : {pid_sign, pid_therm};
    assign state_early = next_state(updating && up_if_early, updating && down_if_early, state_up, state_down, state_held);
    assign state_none = next_state(updating && up_if_none, updating && down_if_none, state_up, state_down, state_held);
    assign state_late = next_state(updating && up_if_late, updating && down_if_late, state_up, state_down, state_held);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            {pid_sign, pid_therm} <= '0;
            rising <= 1'b1;
        end else begin
            {pid_sign, pid_therm} <= vote_down ? state_late : vote_up ? state_early : state_none;
            rising <= forcing ? forced_sign[0] == forced_sign[1] : rising ^ ((up && wrap_up) || (down && wrap_down));
        end

    // the edge interpolator one quadrant on, by wiring
    always_comb
        for (int j = 0; j < 16; j++)
            pie_therm[j] = ~pid_therm[15 - j];
    assign pie_sign = sign_forward;

    // Fine accumulator of the integral in six 2-bit slices. Each carry is
    // registered into the next slice, and the top carry less the sign of the
    // integral asks for a code step in the next update.
    logic [5:0][1:0] fine_slice;
    logic [4:0] fine_carry;
    logic [5:0] carry_in, slice_carry;
    logic [5:0][1:0] slice_sum;
    logic signed [11:0] integ;

    assign carry_in = {fine_carry, 1'b0};
    for (genvar i = 0; i < 6; i++) begin : slices
        assign {slice_carry[i], slice_sum[i]} = 3'(fine_slice[i]) + 3'(integ[2*i +: 2]) + 3'(carry_in[i]);
    end

    assign carry_top_d = (clear || forcing) ? 1'b0 : updating ? slice_carry[5] : carry_top;
    assign sign_top_d = (clear || forcing) ? 1'b0 : updating ? integ[11] : sign_top;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            fine_slice <= '0;
            fine_carry <= '0;
            carry_top <= 1'b0;
            sign_top <= 1'b0;
        end else begin
            carry_top <= carry_top_d;
            sign_top <= sign_top_d;
            if (clear || forcing) begin
                fine_slice <= '0;
                fine_carry <= '0;
            end else if (updating) begin
                fine_slice <= slice_sum;
                fine_carry <= slice_carry[4:0];
            end
        end

    assign fine = fine_slice;

    // batches of four updates: their votes and transitions
    logic [1:0] slot;
    logic signed [2:0] vote_sum;
    logic signed [3:0] batch_votes;
    logic [2:0][3:0] word_transitions;
    logic [3:0][3:0] batch_transitions;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            slot <= '0;
            vote_sum <= '0;
            batch_votes <= '0;
            word_transitions <= '0;
            batch_transitions <= '0;
        end else if (clear) begin
            slot <= '0;
            vote_sum <= '0;
            batch_votes <= '0;
            word_transitions <= '0;
            batch_transitions <= '0;
        end else if (updating) begin
            slot <= slot + 1'b1;
            word_transitions <= {transitions, word_transitions[2:1]};
            if (slot == 2'd3) begin
                vote_sum <= '0;
                batch_votes <= 4'(count_by_one(7'(vote_sum), vote_up, vote_down));
                batch_transitions <= {transitions, word_transitions};
            end else begin
                vote_sum <= 3'(count_by_one(7'(vote_sum), vote_up, vote_down));
            end
        end

    // Frequency register, once a batch from the batch before. The integral,
    // the batch and the history change only at slot 3, so these paths have
    // four cycles (multicycle in flow/constraint.sdc).
    logic [2:0][5:0] history;
    logic [5:0] batch_sum;
    logic [7:0] recent;
    logic hold;
    logic signed [12:0] limit, batch_step, integ_sum, integ_clamped;

    // Kept as a net, so that synthesis leaves the four-cycle arithmetic ahead
    // of the one-cycle enable instead of folding the enable into it.
    (* keep *) logic signed [11:0] integ_next;

    assign batch_sum = (6'(batch_transitions[0]) + 6'(batch_transitions[1]))
                     + (6'(batch_transitions[2]) + 6'(batch_transitions[3]));
    assign recent = (8'(batch_sum) + 8'(history[0])) + (8'(history[1]) + 8'(history[2]));
    assign hold = recent < density_floor;
    assign limit = $signed({2'b00, integ_limit});
    assign batch_step = 13'(batch_votes) * $signed({5'b0, ki});
    assign integ_sum = 13'(integ) + batch_step;
    assign integ_clamped = (integ_sum > limit) ? limit : (integ_sum < -limit) ? -limit : integ_sum;
    assign integ_next = hold ? integ : integ_clamped[11:0];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            integ <= '0;
            history <= '0;
        end else if (clear) begin
            integ <= '0;
            history <= '0;
        end else if (updating && slot == 2'd3) begin
            integ <= integ_next;
            history <= {history[1:0], batch_sum};
        end

    assign integral = integ;

    // Binary code, one update behind the code state. It steps with the
    // registered step, and the state's quadrant crossing carries into q.
    logic moved_up, moved_down, crossed, loaded;
    logic [5:0] loaded_code;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            moved_up <= 1'b0;
            moved_down <= 1'b0;
            crossed <= 1'b0;
            loaded <= 1'b0;
            loaded_code <= '0;
            code <= '0;
        end else begin
            moved_up <= up;
            moved_down <= down;
            crossed <= (up && wrap_up) || (down && wrap_down);
            loaded <= forcing;
            loaded_code <= forced_code;
            if (loaded) begin
                code <= loaded_code;
            end else begin
                code[3:0] <= 4'(count_by_one({3'b0, code[3:0]}, moved_up, moved_down));
                code[5:4] <= 2'(count_by_one({5'b0, code[5:4]}, moved_up && crossed, moved_down && crossed));
            end
        end

    // Mean of the applied code over blocks of 64 updates, in 1/64 code, modulo
    // 64 codes. The offset from the block's first code follows the code up and
    // down, and the block sum is kept in carry-save form from that first code.
    // Once a block the sum is resolved by adding its carries back one bit a
    // cycle, which clears them within twelve cycles.
    logic [5:0] block_count;
    logic block_first, block_last;
    logic signed [6:0] offset;
    logic [11:0] offset_wide, sum_bits, sum_carries, sum_majority, block_bits, block_carries;

    assign offset_wide = 12'(offset);
    assign sum_majority = (sum_bits & sum_carries) | (sum_bits & offset_wide) | (sum_carries & offset_wide);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            block_count <= '0;
            block_first <= 1'b0;
            block_last <= 1'b0;
            offset <= '0;
            sum_bits <= '0;
            sum_carries <= '0;
        end else begin
            block_count <= 6'(count_by_one({1'b0, block_count}, 1'b1, 1'b0));
            block_first <= block_count == 6'd63;
            block_last <= block_count == 6'd62;
            offset <= block_last ? '0 : count_by_one(offset, moved_up, moved_down);

            if (block_first) begin
                sum_bits <= {code, 6'b0};
                sum_carries <= '0;
            end else begin
                sum_bits <= sum_bits ^ sum_carries ^ offset_wide;
                sum_carries <= {sum_majority[10:0], 1'b0};
            end
        end

    // The resolved block and the mean change only at the first update of a
    // block, while carries are left and at the copy, so their clock is gated
    // in every other cycle. The values stay exactly those of an open clock.
    logic block_clock;

    rx_clock_gate block_gate (.clock, .enable(block_first || block_carries != '0 || block_count == 6'd16),
                              .gated_clock(block_clock));

    always_ff @(posedge block_clock or negedge reset_n)
        if (!reset_n) begin
            block_bits <= '0;
            block_carries <= '0;
            mean_code <= '0;
        end else begin
            if (block_first) begin
                block_bits <= sum_bits;
                block_carries <= sum_carries;
            end else begin
                block_bits <= block_bits ^ block_carries;
                block_carries <= {block_bits[10:0] & block_carries[10:0], 1'b0};
            end
            if (block_count == 6'd16)
                mean_code <= block_bits;
        end

endmodule

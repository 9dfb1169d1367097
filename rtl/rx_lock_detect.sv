// Lock detector on windows of updates. A window passes with enough transitions,
// few edge samples that disagree with two equal neighbours, no run of equal
// votes past the slew limit, and at least a few words voting each way. No count
// carries further than a nibble in a ck250 cycle: the window sums are kept in
// carry-save form from minus their limits, and only their signs are resolved,
// in the two cycles after the window ends.
module rx_lock_detect (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [1:0]  word_vote,
    input  logic [3:0]  word_transitions,
    input  logic [3:0]  word_bad_edges,
    input  logic        word_track,
    input  logic        word_clear,
    input  logic [11:0] lock_window,
    input  logic [14:0] lock_min_transitions,
    input  logic [7:0]  run_limit,
    input  logic [14:0] lock_max_bad_edges,
    input  logic [7:0]  lock_min_votes,
    output logic        lock,
    output logic [7:0]  run_high_longest,
    output logic [7:0]  run_low_longest
);

    // Update inputs, with the vote already classified against the run before
    // it. A zero vote neither ends nor continues a run.
    logic word_restart, word_high, word_voted, run_seen, run_was_high;
    logic high, low, active, clear, track, opens, continues;
    logic [3:0] transitions, bad_edges;

    assign word_restart = word_clear || !word_track;
    assign word_high = word_vote == 2'b01;
    assign word_voted = word_vote == 2'b01 || word_vote == 2'b11;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_seen <= 1'b0;
            run_was_high <= 1'b0;
            high <= 1'b0;
            low <= 1'b0;
            active <= 1'b0;
            clear <= 1'b0;
            track <= 1'b0;
            opens <= 1'b0;
            continues <= 1'b0;
            transitions <= '0;
            bad_edges <= '0;
        end else begin
            if (word_restart) begin
                run_seen <= 1'b0;
                run_was_high <= 1'b0;
            end else if (word_voted) begin
                run_seen <= 1'b1;
                run_was_high <= word_high;
            end
            high <= word_high;
            low <= word_vote == 2'b11;
            active <= !word_restart;
            clear <= word_clear;
            track <= word_track;
            opens <= !word_restart && word_voted && (!run_seen || word_high != run_was_high);
            continues <= !word_restart && word_voted && run_seen && word_high == run_was_high;
            transitions <= word_transitions;
            bad_edges <= word_bad_edges;
        end

    // Run length, saturating at 255, in two nibbles. run_carry and run_full
    // are decided a cycle ahead, so no step looks past its own nibble.
    function automatic logic [3:0] increment(input logic [3:0] value);
        return {value[3] ^ (value[2] & value[1] & value[0]), value[2] ^ (value[1] & value[0]),
                value[1] ^ value[0], ~value[0]};
    endfunction

    logic [7:0] run_length;
    logic run_carry, run_full, advance;
    logic run_active, run_clear, run_track, run_high, run_low, run_started, run_extended;
    logic [3:0] run_transitions, run_bad_edges;

    assign advance = continues && !run_full;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_length <= '0;
            run_carry <= 1'b0;
            run_full <= 1'b0;
        end else if (!active) begin
            run_length <= '0;
            run_carry <= 1'b0;
            run_full <= 1'b0;
        end else if (opens) begin
            run_length <= 8'd1;
            run_carry <= 1'b0;
            run_full <= 1'b0;
        end else if (advance) begin
            run_length[3:0] <= increment(run_length[3:0]);
            if (run_carry)
                run_length[7:4] <= increment(run_length[7:4]);
            run_carry <= run_length[3:0] == 4'he;
            run_full <= run_length == 8'hfe;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_active <= 1'b0;
            run_clear <= 1'b0;
            run_track <= 1'b0;
            run_high <= 1'b0;
            run_low <= 1'b0;
            run_started <= 1'b0;
            run_extended <= 1'b0;
            run_transitions <= '0;
            run_bad_edges <= '0;
        end else begin
            run_active <= active;
            run_clear <= clear;
            run_track <= track;
            run_high <= high;
            run_low <= low;
            run_started <= opens;
            run_extended <= advance;
            run_transitions <= transitions;
            run_bad_edges <= bad_edges;
        end

    // Run limit. The comparison of each length is registered and taken by the
    // next update, which is the one that can pass the limit.
    logic at_limit, over;
    logic [7:0] update_run;
    logic update_active, update_clear, update_track, update_high, update_low, update_started, update_extended;
    logic [3:0] update_transitions, update_bad_edges;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            at_limit <= 1'b0;
            over <= 1'b0;
            update_run <= '0;
            update_active <= 1'b0;
            update_clear <= 1'b0;
            update_track <= 1'b0;
            update_high <= 1'b0;
            update_low <= 1'b0;
            update_started <= 1'b0;
            update_extended <= 1'b0;
            update_transitions <= '0;
            update_bad_edges <= '0;
        end else begin
            at_limit <= run_length == run_limit;
            if (!run_active)
                over <= 1'b0;
            else if (run_started)
                over <= run_limit == 8'd0;
            else if (run_extended)
                over <= over || at_limit;
            update_run <= run_length;
            update_active <= run_active;
            update_clear <= run_clear;
            update_track <= run_track;
            update_high <= run_high;
            update_low <= run_low;
            update_started <= run_started;
            update_extended <= run_extended;
            update_transitions <= run_transitions;
            update_bad_edges <= run_bad_edges;
        end

    // Window position: updates left after the coming one, as three
    // Johnson-coded nibbles, so that a step is a shift and each value is told
    // by two adjacent bits. A window of 0 updates wraps to 4096.
    function automatic logic [7:0] johnson(input logic [3:0] value);
        return value <= 4'd8 ? 8'hff >> (4'd8 - value) : 8'hff << (value - 4'd8);
    endfunction

    function automatic logic [7:0] johnson_down(input logic [7:0] code);
        return {~code[0], code[7:1]};
    endfunction

    function automatic logic johnson_zero(input logic [7:0] code);
        return !code[7] && !code[0];
    endfunction

    function automatic logic johnson_one(input logic [7:0] code);
        return !code[1] && code[0];
    endfunction

    logic [11:0] window_less_one;
    logic [2:0][7:0] left, window_code;
    logic borrow_middle, borrow_high, upper_zero, left_one, last, reload, ongoing, done;
    logic window_single, window_double, window_short, last_next;

    assign window_less_one = lock_window - 1'b1;
    assign window_code = {johnson(window_less_one[11:8]), johnson(window_less_one[7:4]), johnson(window_less_one[3:0])};
    assign last_next = reload ? window_single : left_one;

    // The setting does not change while the lane tracks. Its short windows
    // are flagged in registers, so that no comparison with it lies on the
    // reload path.
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            window_single <= 1'b0;
            window_double <= 1'b0;
            window_short <= 1'b0;
        end else begin
            window_single <= lock_window == 12'd1;
            window_double <= lock_window == 12'd2;
            window_short <= window_less_one[11:4] == 8'd0;
        end

    // reload is update_active low or last, a cycle ahead
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            reload <= 1'b0;
        else
            reload <= !run_active || last_next;

    // borrow_middle and borrow_high tell that the coming step borrows into
    // the middle and the high nibble, and upper_zero that both hold zero
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            left <= '0;
            borrow_middle <= 1'b0;
            borrow_high <= 1'b0;
            upper_zero <= 1'b0;
            left_one <= 1'b0;
            last <= 1'b0;
            ongoing <= 1'b0;
            done <= 1'b0;
        end else begin
            last <= last_next;
            ongoing <= !reload;
            done <= last && update_active;
            if (reload) begin
                left <= window_code;
                borrow_middle <= window_less_one[3:0] == 4'd0;
                borrow_high <= window_less_one[7:0] == 8'd0;
                upper_zero <= window_short;
                left_one <= window_double;
            end else begin
                left[0] <= johnson_down(left[0]);
                if (borrow_middle)
                    left[1] <= johnson_down(left[1]);
                if (borrow_high)
                    left[2] <= johnson_down(left[2]);
                borrow_middle <= johnson_one(left[0]);
                borrow_high <= johnson_one(left[0]) && johnson_zero(left[1]);
                upper_zero <= upper_zero || (borrow_middle && johnson_one(left[1]) && johnson_zero(left[2]));
                left_one <= left[0][2:1] == 2'b01 && upper_zero;
            end
        end

    // Window sums in carry-save form, each starting from minus its limit so
    // that the sign of the total is the verdict. Transitions and votes start at
    // -limit (the complement plus a carry of one), bad edges at -limit - 1. A
    // window holds at most 4096 words, so the vote counts need no saturation.
    // Nothing holds the sums through a restart, which starts a new window.
    function automatic logic [33:0] carry_save(input logic [16:0] a, b, c);
        return {a ^ b ^ c, (a[15:0] & b[15:0]) | (a[15:0] & c[15:0]) | (b[15:0] & c[15:0]), 1'b0};
    endfunction

    logic [16:0] transitions_sum, transitions_carry, bad_sum, bad_carry;
    logic [13:0] early_sum, early_carry, late_sum, late_carry;
    logic exceeded;
    logic [33:0] transitions_next, transitions_start, bad_next, bad_start;
    logic [33:0] early_next, early_start, late_next, late_start;

    assign transitions_next = carry_save(transitions_sum, transitions_carry, 17'(update_transitions));
    assign transitions_start = carry_save(~{2'b0, lock_min_transitions}, 17'd1, 17'(update_transitions));
    assign bad_next = carry_save(bad_sum, bad_carry, 17'(update_bad_edges));
    assign bad_start = carry_save(~{2'b0, lock_max_bad_edges}, 17'd0, 17'(update_bad_edges));
    assign early_next = carry_save(17'(early_sum), 17'(early_carry), 17'(update_high));
    assign early_start = carry_save(~{9'b0, lock_min_votes}, 17'd1, 17'(update_high));
    assign late_next = carry_save(17'(late_sum), 17'(late_carry), 17'(update_low));
    assign late_start = carry_save(~{9'b0, lock_min_votes}, 17'd1, 17'(update_low));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            {transitions_sum, transitions_carry} <= '0;
            {bad_sum, bad_carry} <= '0;
            {early_sum, early_carry} <= '0;
            {late_sum, late_carry} <= '0;
            exceeded <= 1'b0;
        end else begin
            {transitions_sum, transitions_carry} <= ongoing ? transitions_next : transitions_start;
            {bad_sum, bad_carry} <= ongoing ? bad_next : bad_start;
            {early_sum, early_carry} <= ongoing ? {early_next[30:17], early_next[13:0]}
                                                : {early_start[30:17], early_start[13:0]};
            {late_sum, late_carry} <= ongoing ? {late_next[30:17], late_next[13:0]}
                                              : {late_start[30:17], late_start[13:0]};
            exceeded <= (ongoing && exceeded) || over;
        end

    // Signs of the finished sums. The carry into the top bit is taken from
    // four nibble groups in one cycle and combined in the next. The 14-bit
    // sums are moved up by three bits to share the 17-bit form.
    function automatic logic [8:0] carry_groups(input logic [16:0] a, b);
        logic [15:0] generate_bit, propagate_bit;
        logic [3:0] group_generate, group_propagate;
        generate_bit = a[15:0] & b[15:0];
        propagate_bit = a[15:0] | b[15:0];
        for (int g = 0; g < 4; g++) begin
            group_generate[g] = generate_bit[4*g+3]
                | propagate_bit[4*g+3] & generate_bit[4*g+2]
                | propagate_bit[4*g+3] & propagate_bit[4*g+2] & generate_bit[4*g+1]
                | propagate_bit[4*g+3] & propagate_bit[4*g+2] & propagate_bit[4*g+1] & generate_bit[4*g];
            group_propagate[g] = &propagate_bit[4*g +: 4];
        end
        return {a[16] ^ b[16], group_generate, group_propagate};
    endfunction

    function automatic logic sign_of(input logic [8:0] groups);
        logic [3:0] group_generate, group_propagate;
        {group_generate, group_propagate} = groups[7:0];
        return groups[8] ^ (group_generate[3] | group_propagate[3] & (group_generate[2]
            | group_propagate[2] & (group_generate[1] | group_propagate[1] & group_generate[0])));
    endfunction

    // the group and sign logic is written as continuous assignments, so that
    // a simulator evaluates it only when a sum changes
    logic [8:0] transitions_groups, bad_groups, early_groups, late_groups;
    logic [8:0] transitions_grouping, bad_grouping, early_grouping, late_grouping;
    logic [3:0] signs;
    logic grouped, grouped_exceeded, signed_up;

    assign transitions_grouping = carry_groups(transitions_sum, transitions_carry);
    assign bad_grouping = carry_groups(bad_sum, bad_carry);
    assign early_grouping = carry_groups({early_sum, 3'b0}, {early_carry, 3'b0});
    assign late_grouping = carry_groups({late_sum, 3'b0}, {late_carry, 3'b0});
    assign signs = {sign_of(late_groups), sign_of(early_groups), sign_of(bad_groups), sign_of(transitions_groups)};
    logic enough_transitions, few_bad_edges, enough_early, enough_late, run_ok;
    logic passed, judged, cancel;

    assign cancel = !(active && run_active && update_active);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            transitions_groups <= '0;
            bad_groups <= '0;
            early_groups <= '0;
            late_groups <= '0;
            grouped_exceeded <= 1'b0;
            grouped <= 1'b0;
            enough_transitions <= 1'b0;
            few_bad_edges <= 1'b0;
            enough_early <= 1'b0;
            enough_late <= 1'b0;
            run_ok <= 1'b0;
            signed_up <= 1'b0;
            passed <= 1'b0;
            judged <= 1'b0;
        end else begin
            transitions_groups <= transitions_grouping;
            bad_groups <= bad_grouping;
            early_groups <= early_grouping;
            late_groups <= late_grouping;
            grouped_exceeded <= exceeded;
            grouped <= done && !cancel;

            enough_transitions <= !signs[0];
            few_bad_edges <= signs[1];
            enough_early <= !signs[2];
            enough_late <= !signs[3];
            run_ok <= !grouped_exceeded;
            signed_up <= grouped && !cancel;

            passed <= enough_transitions && few_bad_edges && enough_early && enough_late && run_ok;
            judged <= signed_up && !cancel;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            lock <= 1'b0;
        else if (cancel)
            lock <= 1'b0;
        else if (judged)
            lock <= passed;

    // Longest runs for the registers, since the last entry to acquisition or
    // the last rise of lock. After a clear the record is taken from
    // the run in progress, and from then a run can pass the record only by
    // growing one past it, so the record moves with the run while the run
    // holds it. Whether an extended run reaches the record is compared a cycle
    // ahead, on the run stage's length, against a record that can only have
    // moved if the run already held it.
    logic lock_rise;
    logic synced_high, synced_low, holds_high, holds_low, high_is_one, low_is_one, meets_high, meets_low;

    assign lock_rise = judged && passed && !lock && !cancel;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            meets_high <= 1'b0;
            meets_low <= 1'b0;
        end else begin
            meets_high <= run_length == run_high_longest;
            meets_low <= run_length == run_low_longest;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_high_longest <= '0;
            synced_high <= 1'b0;
            holds_high <= 1'b0;
            high_is_one <= 1'b0;
        end else if (update_clear || lock_rise) begin
            run_high_longest <= '0;
            synced_high <= 1'b0;
            holds_high <= 1'b0;
            high_is_one <= 1'b0;
        end else if (update_track && update_high) begin
            if (!synced_high || (update_extended && holds_high)) begin
                run_high_longest <= update_run;
                synced_high <= 1'b1;
                holds_high <= 1'b1;
                high_is_one <= update_run == 8'd1;
            end else if (update_started) begin
                holds_high <= high_is_one;
            end else if (update_extended) begin
                holds_high <= meets_high;
            end
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_low_longest <= '0;
            synced_low <= 1'b0;
            holds_low <= 1'b0;
            low_is_one <= 1'b0;
        end else if (update_clear || lock_rise) begin
            run_low_longest <= '0;
            synced_low <= 1'b0;
            holds_low <= 1'b0;
            low_is_one <= 1'b0;
        end else if (update_track && update_low) begin
            if (!synced_low || (update_extended && holds_low)) begin
                run_low_longest <= update_run;
                synced_low <= 1'b1;
                holds_low <= 1'b1;
                low_is_one <= update_run == 8'd1;
            end else if (update_started) begin
                holds_low <= low_is_one;
            end else if (update_extended) begin
                holds_low <= meets_low;
            end
        end

endmodule

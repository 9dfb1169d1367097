// Lock detector on windows of updates. A window passes with enough transitions,
// few edge samples that disagree with two equal neighbours, no run of equal
// votes past the slew limit, and at least a few words voting each way. The flag
// follows the last complete window. The longest runs since the last entry to
// acquisition or the last rise of lock are kept for the registers.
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

    // Vote runs come first. A zero vote neither ends nor extends a run. The
    // run after each update is registered before the window looks at it, so
    // the window takes every other input of that update a cycle late as well.
    logic [1:0] vote;
    logic [3:0] word_transitions_last, word_bad_last;
    logic track, clear, restart;
    logic [7:0] run_length;
    logic run_high;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            vote <= '0;
            word_transitions_last <= '0;
            word_bad_last <= '0;
            track <= 1'b0;
            clear <= 1'b0;
        end else begin
            vote <= word_vote;
            word_transitions_last <= word_transitions;
            word_bad_last <= word_bad_edges;
            track <= word_track;
            clear <= word_clear;
        end

    assign restart = clear || !track;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_length <= '0;
            run_high <= 1'b0;
        end else if (restart) begin
            run_length <= '0;
            run_high <= 1'b0;
        end else if (vote != 2'b00) begin
            run_high <= vote == 2'b01;
            if (run_length == 0 || (vote == 2'b01) != run_high)
                run_length <= 8'd1;
            else if (run_length != 8'hff)
                run_length <= run_length + 1'b1;
        end

    // the update's other inputs, aligned with its run
    logic [1:0] window_vote;
    logic [3:0] transitions, bad_edges;
    logic window_track, window_clear, window_restart;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            window_vote <= '0;
            transitions <= '0;
            bad_edges <= '0;
            window_track <= 1'b0;
            window_clear <= 1'b0;
        end else begin
            window_vote <= vote;
            transitions <= word_transitions_last;
            bad_edges <= word_bad_last;
            window_track <= track;
            window_clear <= clear;
        end

    assign window_restart = window_clear || !window_track;

    // window sums; the counter runs from 1 so that the end needs no subtraction
    logic [11:0] window_count;
    logic [14:0] window_transitions, window_bad;
    logic [7:0] early_words, late_words;
    logic run_exceeded, window_end;

    assign window_end = window_count == lock_window;

    // totals of the window that just ended, judged over the next two cycles
    logic [14:0] total_transitions, total_bad;
    logic [7:0] total_early, total_late;
    logic total_exceeded, judge;

    function automatic logic [7:0] count_word(input logic [7:0] count, input logic counted);
        return (counted && count != 8'hff) ? count + 1'b1 : count;
    endfunction

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            window_count <= 12'd1;
            window_transitions <= '0;
            window_bad <= '0;
            early_words <= '0;
            late_words <= '0;
            run_exceeded <= 1'b0;
            total_transitions <= '0;
            total_bad <= '0;
            total_early <= '0;
            total_late <= '0;
            total_exceeded <= 1'b0;
            judge <= 1'b0;
        end else if (window_restart) begin
            window_count <= 12'd1;
            window_transitions <= '0;
            window_bad <= '0;
            early_words <= '0;
            late_words <= '0;
            run_exceeded <= 1'b0;
            judge <= 1'b0;
        end else begin
            judge <= window_end;
            if (window_end) begin
                total_transitions <= window_transitions + 15'(transitions);
                total_bad <= window_bad + 15'(bad_edges);
                total_early <= count_word(early_words, window_vote == 2'b01);
                total_late <= count_word(late_words, window_vote == 2'b11);
                total_exceeded <= run_exceeded || run_length > run_limit;
                window_count <= 12'd1;
                window_transitions <= '0;
                window_bad <= '0;
                early_words <= '0;
                late_words <= '0;
                run_exceeded <= 1'b0;
            end else begin
                window_count <= window_count + 1'b1;
                window_transitions <= window_transitions + 15'(transitions);
                window_bad <= window_bad + 15'(bad_edges);
                early_words <= count_word(early_words, window_vote == 2'b01);
                late_words <= count_word(late_words, window_vote == 2'b11);
                run_exceeded <= run_exceeded || run_length > run_limit;
            end
        end

    // the verdict is registered before lock and the longest runs use it
    logic passed, judged;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            passed <= 1'b0;
            judged <= 1'b0;
        end else begin
            passed <= total_transitions >= lock_min_transitions
                   && total_bad <= lock_max_bad_edges
                   && !total_exceeded
                   && total_early >= lock_min_votes
                   && total_late >= lock_min_votes;
            judged <= judge && !window_restart;
        end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            lock <= 1'b0;
        else if (restart || window_restart)
            lock <= 1'b0;
        else if (judged)
            lock <= passed;

    // longest runs for the registers
    logic lock_rise;
    assign lock_rise = judged && passed && !lock;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            run_high_longest <= '0;
            run_low_longest <= '0;
        end else if (window_clear || lock_rise) begin
            run_high_longest <= '0;
            run_low_longest <= '0;
        end else if (window_track) begin
            if (window_vote == 2'b01 && run_length > run_high_longest)
                run_high_longest <= run_length;
            if (window_vote == 2'b11 && run_length > run_low_longest)
                run_low_longest <= run_length;
        end

endmodule

// Lock detector on an update stream: settings on the first line, then one update a line
// (vote, transitions, bad edges, track, clear); lock and the longest runs after every edge
`timescale 1ns/1ps
module lock_tb;

    logic clock = 1'b0, reset_n = 1'b0;
    logic [1:0] word_vote = '0;
    logic [3:0] word_transitions = '0, word_bad_edges = '0;
    logic word_track = 1'b0, word_clear = 1'b0;
    logic [11:0] lock_window;
    logic [14:0] lock_min_transitions, lock_max_bad_edges;
    logic [7:0] run_limit, lock_min_votes;
    wire lock;
    wire [7:0] run_high_longest, run_low_longest;

    rx_lock_detect detect (.clock, .reset_n, .word_vote, .word_transitions, .word_bad_edges, .word_track,
                           .word_clear, .lock_window, .lock_min_transitions, .run_limit, .lock_max_bad_edges,
                           .lock_min_votes, .lock, .run_high_longest, .run_low_longest);

    always #2 clock = ~clock;

    int file, window, transitions_needed, limit, bad_allowed, votes_needed;
    int vote, transitions, bad, track, clear;
    string path;

    initial begin
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d %d %d %d %d\n", window, transitions_needed, limit, bad_allowed, votes_needed) != 5)
            $fatal(1, "no settings line");
        lock_window = 12'(window);
        lock_min_transitions = 15'(transitions_needed);
        run_limit = 8'(limit);
        lock_max_bad_edges = 15'(bad_allowed);
        lock_min_votes = 8'(votes_needed);
        #5 reset_n = 1'b1;
        @(negedge clock);
        // inputs change after an edge, as the registers that drive them do
        while ($fscanf(file, "%d %d %d %d %d\n", vote, transitions, bad, track, clear) == 5) begin
            word_vote = vote > 0 ? 2'b01 : vote < 0 ? 2'b11 : 2'b00;
            word_transitions = 4'(transitions);
            word_bad_edges = 4'(bad);
            word_track = 1'(track);
            word_clear = 1'(clear);
            @(posedge clock);
            #1 $display("edge %0d %0d %0d", lock, run_high_longest, run_low_longest);
        end
        $finish;
    end

endmodule

// Loop filter on a vote stream: one line in (vote, transitions), phase, integral and mean code out
`timescale 1ns/1ps
module filter_tb;

    logic clock = 1'b0, reset_n = 1'b0;
    logic [1:0] vote = '0;
    logic [3:0] transitions = '0;
    logic track = 1'b0, clear = 1'b0, force_code = 1'b0;
    logic [5:0] forced_code = '0;
    logic [7:0] kp, ki, density_floor;
    logic [15:0] integ_limit;
    logic [5:0] code_next;
    logic [17:0] phase;
    logic [15:0] integral;
    logic [11:0] mean_code;
    wire [15:0] pid_therm, pie_therm;
    wire [1:0] pid_sign, pie_sign;

    rx_cdr_filter filter (.clock, .reset_n, .vote, .transitions, .track, .clear, .force_code, .forced_code,
                          .kp, .ki, .integ_limit, .density_floor, .code_next, .phase, .integral,
                          .mean_code);
    rx_pi_decode decode (.clock, .reset_n, .code(code_next), .pid_therm, .pid_sign, .pie_therm, .pie_sign);

    always #2 clock = ~clock;

    int file, count, value, words;
    string path;

    task automatic step(input int signed next_vote, input int next_transitions);
        @(negedge clock);
        vote = 2'(next_vote);
        transitions = 4'(next_transitions);
        @(posedge clock);
        #1 $display("update %0d %0d %0d %0d %0d", phase, $signed(integral), mean_code, pid_therm, pid_sign);
    endtask

    initial begin
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d %d %d %d %d\n", kp, ki, integ_limit, density_floor, value) != 5)
            $fatal(1, "bad settings line");
        forced_code = 6'(value);

        // reset, then hold the starting code and settle the derived limits
        #5 reset_n = 1'b1;
        force_code = 1'b1;
        repeat (4) @(posedge clock);
        @(negedge clock) force_code = 1'b0;

        // entry to acquisition: clear, then track
        @(negedge clock) begin clear = 1'b1; track = 1'b1; end
        @(negedge clock) clear = 1'b0;

        words = 0;
        while ($fscanf(file, "%d %d\n", value, count) == 2) begin
            step(value, count);
            words++;
        end
        $display("updates %0d", words);
        $finish;
    end

endmodule

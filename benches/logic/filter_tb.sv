// Loop filter on a vote stream: one line in (vote, transitions), the filter's registers out
`timescale 1ns/1ps
module filter_tb;

    logic clock = 1'b0, reset_n = 1'b0;
    logic [1:0] vote = '0;
    logic [3:0] transitions = '0;
    logic track = 1'b0, clear = 1'b0, force_code = 1'b0;
    logic [5:0] code_in = '0;
    logic [1:0] kp;
    logic [7:0] ki, density_floor;
    logic [10:0] integ_limit;
    wire forcing;
    wire [5:0] forced_code, code;
    wire [15:0] forced_therm, pid_therm, pie_therm;
    wire [1:0] forced_sign, pid_sign, pie_sign, fraction, pending;
    wire [11:0] fine, integral, mean_code;

    rx_pi_decode decode (.clock, .reset_n, .force_code, .code(code_in), .forcing, .forced_code,
                         .therm(forced_therm), .sign(forced_sign));
    // the update enable as rx_digital registers it
    wire updating = track && !clear && !forcing;

    rx_cdr_filter filter (.clock, .reset_n, .vote, .transitions, .updating, .clear, .forcing, .forced_code,
                          .forced_therm, .forced_sign, .kp, .ki, .integ_limit, .density_floor,
                          .pid_therm, .pid_sign, .pie_therm, .pie_sign, .code, .fraction, .pending,
                          .fine, .integral, .mean_code);

    always #2 clock = ~clock;

    int file, count, value, words;
    logic [2:0] step_taken;
    string path;

    // from a falling edge to the next; the step is read just before the edge that takes it
    task automatic step(input int signed next_vote, input int next_transitions);
        vote = 2'(next_vote);
        transitions = 4'(next_transitions);
        #1.5 step_taken = filter.up ? 3'sd1 : filter.down ? -3'sd1 : 3'sd0;
        @(posedge clock);
        #1 $display("update %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                    code, pid_therm, pid_sign, pie_therm, pie_sign, fraction, $signed(pending),
                    fine, filter.fine_carry, filter.carry_top, filter.sign_top, $signed(integral),
                    filter.slot, $signed(filter.vote_sum), $signed(filter.batch_votes),
                    filter.word_transitions, filter.batch_transitions, filter.history,
                    $signed(step_taken), mean_code);
        @(negedge clock);
    endtask

    initial begin
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d %d %d %d %d\n", kp, ki, integ_limit, density_floor, value) != 5)
            $fatal(1, "bad settings line");
        code_in = 6'(value);

        // reset, then hold the starting code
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

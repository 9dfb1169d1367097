// Proportional-integral loop filter of the CDR, one update per ck250 cycle.
// The phase is 6 code bits over 12 fractional bits and wraps modulo 64 codes.
// A vote first moves the integral, unless the transition density of the last
// 16 words is below the floor, then the phase takes the proportional step and
// the new integral. The vote comes late in the cycle, so the integral one step
// up and one step down are kept in registers and the phase of every outcome is
// formed beside the vote, which then only selects one.
module rx_cdr_filter (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [1:0]  vote,
    input  logic [3:0]  transitions,
    input  logic        track,
    input  logic        clear,
    input  logic        force_code,
    input  logic [5:0]  forced_code,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [15:0] integ_limit,
    input  logic [7:0]  density_floor,
    output logic [5:0]  code_next,
    output logic [17:0] phase,
    output logic [15:0] integral,
    output logic [11:0] mean_code
);

    // Transition density over the last 16 words, this one included. The sum
    // of the older 14 is kept with the floor taken off, so that the margin
    // left for this word needs only the word before it, which is a register.
    logic [3:0] history [15];
    logic [6:0] older_sum, older_next;
    logic signed [8:0] older_margin, margin;
    logic hold;

    assign older_next = older_sum + 7'(history[0]) - 7'(history[14]);
    assign margin = older_margin - $signed({5'b0, history[0]});
    assign hold = $signed({5'b0, transitions}) < margin;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            for (int i = 0; i < 15; i++)
                history[i] <= '0;
            older_sum <= '0;
            older_margin <= '0;
        end else begin
            history[0] <= transitions;
            for (int i = 1; i < 15; i++)
                history[i] <= history[i-1];
            older_sum <= older_next;
            older_margin <= $signed({1'b0, density_floor}) - $signed({2'b0, older_next});
        end

    // Clamp of the integral. The settings cannot change while the loop tracks
    // and every acquisition starts from zero, so the integral never leaves
    // the clamp and each step can only run into the side it moves towards.
    logic signed [17:0] limit, step_ki, step_kp, up_high, below_limit, above_floor;

    assign limit = integ_limit[15] ? 18'sd32767 : $signed({2'b00, integ_limit});
    assign step_ki = $signed({10'b0, ki});
    assign step_kp = $signed({6'b0, kp, 4'b0});
    assign up_high = limit - step_ki;
    assign below_limit = (up_high < -limit) ? -limit : up_high;
    assign above_floor = -below_limit;

    function automatic logic signed [17:0] step_up(input logic signed [17:0] value);
        return (value > up_high) ? limit : value + step_ki;
    endfunction

    function automatic logic signed [17:0] step_down(input logic signed [17:0] value);
        return (value < -up_high) ? -limit : value - step_ki;
    endfunction

    // the integral and its neighbours one step up and one step down; a step
    // back from a neighbour returns to the integral unless the neighbour sits
    // on the clamp
    logic signed [17:0] integ, integ_up, integ_down, back_from_up, back_from_down;

    assign back_from_up = (integ_up == limit) ? below_limit : integ;
    assign back_from_down = (integ_down == -limit) ? above_floor : integ;

    // outcomes
    logic updating, up, down;
    logic choose_zero, choose_up_held, choose_up, choose_down_held, choose_down;

    assign updating = track && !clear && !force_code;
    assign up = updating && vote == 2'b01;
    assign down = updating && vote == 2'b11;
    assign choose_zero = updating && vote == 2'b00;
    assign choose_up_held = up && hold;
    assign choose_up = up && !hold;
    assign choose_down_held = down && hold;
    assign choose_down = down && !hold;

    logic [17:0] phase_zero, phase_up_held, phase_up, phase_down_held, phase_down, phase_next;

    assign phase_zero = phase + 18'(integ);
    assign phase_up_held = phase + 18'(integ) + 18'(step_kp);
    assign phase_up = phase + 18'(integ_up) + 18'(step_kp);
    assign phase_down_held = phase + 18'(integ) - 18'(step_kp);
    assign phase_down = phase + 18'(integ_down) - 18'(step_kp);

    always_comb
        if (force_code)
            phase_next = {forced_code, 12'b0};
        else
            phase_next = ({18{choose_zero}} & phase_zero)
                       | ({18{choose_up_held}} & phase_up_held) | ({18{choose_up}} & phase_up)
                       | ({18{choose_down_held}} & phase_down_held) | ({18{choose_down}} & phase_down)
                       | ({18{!updating}} & phase);

    assign code_next = phase_next[17:12];

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase <= '0;
            integ <= '0;
            integ_up <= '0;
            integ_down <= '0;
        end else begin
            phase <= phase_next;
            if (clear) begin
                integ <= '0;
                integ_up <= step_up('0);
                integ_down <= step_down('0);
            end else if (choose_up) begin
                integ <= integ_up;
                integ_up <= step_up(integ_up);
                integ_down <= back_from_up;
            end else if (choose_down) begin
                integ <= integ_down;
                integ_up <= back_from_down;
                integ_down <= step_down(integ_down);
            end else begin
                integ_up <= step_up(integ);
                integ_down <= step_down(integ);
            end
        end

    assign integral = integ[15:0];

    // Mean of the applied code over blocks of 64 updates, in 1/64 code, modulo
    // 64 codes. Each code is unwrapped against the block's first one, and the
    // sums run one add a cycle behind the phase register.
    logic [5:0] code_last, code_step, block_count, reference, reference_sum;
    logic [11:0] offset, offset_sum, block_sum;
    logic step_first, step_last, offset_first, offset_last, sum_ready;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            code_last <= '0;
            code_step <= '0;
            block_count <= '0;
            step_first <= 1'b0;
            step_last <= 1'b0;
            offset <= '0;
            reference <= '0;
            offset_first <= 1'b0;
            offset_last <= 1'b0;
            offset_sum <= '0;
            block_sum <= '0;
            reference_sum <= '0;
            sum_ready <= 1'b0;
            mean_code <= '0;
        end else begin
            // step from the code before
            code_last <= phase[17:12];
            code_step <= phase[17:12] - code_last;
            block_count <= block_count + 1'b1;
            step_first <= block_count == 0;
            step_last <= block_count == 63;

            // position against the block's first code
            offset <= step_first ? '0 : offset + {{6{code_step[5]}}, code_step};
            if (step_first)
                reference <= code_last;
            offset_first <= step_first;
            offset_last <= step_last;

            // block sum
            offset_sum <= offset_first ? offset : offset_sum + offset;
            if (offset_last) begin
                block_sum <= offset_sum + offset;
                reference_sum <= reference;
            end
            sum_ready <= offset_last;

            if (sum_ready)
                mean_code <= {reference_sum, 6'b0} + block_sum;
        end

endmodule

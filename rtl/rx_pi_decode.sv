// Interpolator steering of a forced code, registered together with the force
// and the code, so that the filter loads its code state from registers.
module rx_pi_decode (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        force_code,
    input  logic [5:0]  code,
    output logic        forcing,
    output logic [5:0]  forced_code,
    output logic [15:0] therm,
    output logic [1:0]  sign
);

    // quadrant q = code[5:4] picks the signs {sq, si}, and odd quadrants count
    // the thermometer down so that each side changes sign only with no current
    function automatic logic [17:0] steering(input logic [5:0] value);
        logic [1:0] quadrant;
        logic [4:0] cells;
        logic [15:0] cell_on;
        quadrant = value[5:4];
        cells = quadrant[0] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
        for (int j = 0; j < 16; j++)
            cell_on[j] = 5'(j) < cells;
        return {quadrant[1], quadrant[1] ^ quadrant[0], cell_on};
    endfunction

    // The steering always belongs to forced_code, so the code and steering
    // registers need the clock only when a new code arrives. forcing stays on
    // the lane clock, because it lies on the filter's longest paths.
    logic code_clock;

    rx_clock_gate code_gate (.clock, .enable(code != forced_code), .gated_clock(code_clock));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            forcing <= 1'b0;
        else
            forcing <= force_code;

    always_ff @(posedge code_clock or negedge reset_n)
        if (!reset_n) begin
            forced_code <= '0;
            {sign, therm} <= steering(6'd0);
        end else begin
            forced_code <= code;
            {sign, therm} <= steering(code);
        end

endmodule

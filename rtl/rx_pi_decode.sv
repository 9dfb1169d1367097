// Interpolator steering for the data code and for the edge code 16 steps later,
// registered.
module rx_pi_decode (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [5:0]  code,
    output logic [15:0] pid_therm,
    output logic [1:0]  pid_sign,
    output logic [15:0] pie_therm,
    output logic [1:0]  pie_sign
);

    // quadrant q = code[5:4] picks the signs {sq, si}, and odd quadrants count
    // the thermometer down so that each side changes sign only with no current
    function automatic logic [17:0] steering(input logic [5:0] value);
        logic [1:0] quadrant;
        logic [4:0] cells;
        logic [15:0] therm;
        quadrant = value[5:4];
        cells = quadrant[0] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
        for (int j = 0; j < 16; j++)
            therm[j] = 5'(j) < cells;
        return {quadrant[1], quadrant[1] ^ quadrant[0], therm};
    endfunction

    // 16 codes on is the next quadrant: the sign pair steps along its Gray
    // sequence and the thermometer is reversed and inverted
    function automatic logic [17:0] next_quadrant(input logic [17:0] value);
        logic [15:0] therm;
        for (int j = 0; j < 16; j++)
            therm[j] = ~value[15 - j];
        return {value[16], ~value[17], therm};
    endfunction

    logic [17:0] decoded;
    assign decoded = steering(code);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            {pid_sign, pid_therm} <= steering(6'd0);
            {pie_sign, pie_therm} <= steering(6'd16);
        end else begin
            {pid_sign, pid_therm} <= decoded;
            {pie_sign, pie_therm} <= next_quadrant(decoded);
        end

endmodule

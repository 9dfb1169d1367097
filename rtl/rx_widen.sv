// Two 250 MHz words into one 16-bit word on the 125 MHz word clock, bit 0 the earliest
module rx_widen (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [7:0]  data_word,
    input  logic [7:0]  data_previous,
    input  logic [7:0]  edge_word,
    input  logic [7:0]  edge_previous,
    input  logic        locked,
    output logic [15:0] word_data,
    output logic [15:0] word_edge,
    output logic        word_valid
);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            word_data <= '0;
            word_edge <= '0;
            word_valid <= 1'b0;
        end else begin
            word_data <= {data_word, data_previous};
            word_edge <= {edge_word, edge_previous};
            word_valid <= locked;
        end

endmodule

// Reset that asserts at once and releases on the second clock edge
module rx_reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic sync_reset_n
);

    logic meta;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            meta <= 1'b0;
            sync_reset_n <= 1'b0;
        end else begin
            meta <= 1'b1;
            sync_reset_n <= meta;
        end

endmodule

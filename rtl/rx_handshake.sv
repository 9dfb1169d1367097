// Multi-bit value between clock domains, refreshed continuously.
// The source holds a copy and toggles a request; the destination takes the
// copy once the request has passed its synchroniser and answers with a toggle.
// The copy changes only after that answer returns, so it is stable whenever
// the destination reads it. With GATED set the destination's copy takes its
// clock only when a new value has arrived.
module rx_handshake #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0,
    parameter bit GATED = 1'b0
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_value,
    input  logic             dest_clock,
    input  logic             dest_reset_n,
    output logic [WIDTH-1:0] dest_value
);

    logic [WIDTH-1:0] held;
    logic request, request_sync;
    logic acknowledge, acknowledge_sync;

    // source side
    always_ff @(posedge source_clock or negedge source_reset_n)
        if (!source_reset_n) begin
            held <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_sync) begin
            held <= source_value;
            request <= ~request;
        end

    rx_sync request_sync_stage (
        .clock(dest_clock), .reset_n(dest_reset_n),
        .async_in(request), .sync_out(request_sync)
    );

    // destination side
    logic copy_clock;

    if (GATED) begin : gate
        rx_clock_gate copy_gate (.clock(dest_clock), .enable(request_sync != acknowledge), .gated_clock(copy_clock));
    end else begin : direct
        assign copy_clock = dest_clock;
    end

    always_ff @(posedge copy_clock or negedge dest_reset_n)
        if (!dest_reset_n) begin
            dest_value <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            dest_value <= held;
            acknowledge <= request_sync;
        end

    rx_sync acknowledge_sync_stage (
        .clock(source_clock), .reset_n(source_reset_n),
        .async_in(acknowledge), .sync_out(acknowledge_sync)
    );

endmodule

// Read-only status of one clock domain, sampled on request for another. A
// toggle of request takes a copy on the source side, and the destination reads
// that copy in place once the answer has come back, because it does not change
// until the next request. With GATED set the copy takes its clock only when a
// request is pending.
module rx_sample #(
    parameter int WIDTH = 8,
    parameter bit GATED = 1'b0
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_value,
    input  logic             dest_clock,
    input  logic             dest_reset_n,
    input  logic             request,
    output logic [WIDTH-1:0] sample,
    output logic             busy
);

    logic request_sync, taken, taken_sync;

    rx_sync request_sync_stage (
        .clock(source_clock), .reset_n(source_reset_n),
        .async_in(request), .sync_out(request_sync)
    );

    logic copy_clock;

    if (GATED) begin : gate
        rx_clock_gate copy_gate (.clock(source_clock), .enable(request_sync != taken), .gated_clock(copy_clock));
    end else begin : direct
        assign copy_clock = source_clock;
    end

    always_ff @(posedge copy_clock or negedge source_reset_n)
        if (!source_reset_n) begin
            sample <= '0;
            taken <= 1'b0;
        end else if (request_sync != taken) begin
            sample <= source_value;
            taken <= request_sync;
        end

    rx_sync taken_sync_stage (
        .clock(dest_clock), .reset_n(dest_reset_n),
        .async_in(taken), .sync_out(taken_sync)
    );

    assign busy = request != taken_sync;

endmodule

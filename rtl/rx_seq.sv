// Bring-up sequencer on the register clock. It checks that the lane clock runs,
// waits for the bias and the line's coupling caps to settle, calibrates the
// sampler offsets and then acquires lock, with a time-out in every state.
// Commands to the lane domain are levels plus entry counters, so that an entry
// is never lost however quickly the states follow each other, and lock counts
// only once the lane has seen the latest entry to acquisition.
module rx_seq (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        run,
    input  logic        restart,
    input  logic        lane_toggle,
    input  logic        lock,
    input  logic [1:0]  lock_count,
    input  logic [1:0]  cal_done_count,
    input  logic [3:0]  cal_rail,
    input  logic [15:0] clock_timeout,
    input  logic [23:0] line_wait,
    input  logic [15:0] cal_timeout,
    input  logic [23:0] acq_timeout,
    output logic [3:0]  state,
    output logic        locked,
    output logic        cal_run,
    output logic [1:0]  cal_count,
    output logic        track,
    output logic [1:0]  acq_count,
    output logic [3:0]  rail,
    output logic [7:0]  retries
);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] CLOCK_CHECK = 4'd1;
    localparam logic [3:0] LINE_WAIT   = 4'd2;
    localparam logic [3:0] CALIBRATE   = 4'd3;
    localparam logic [3:0] ACQUIRE     = 4'd4;
    localparam logic [3:0] LOCKED      = 4'd5;
    localparam logic [3:0] NO_CLOCK    = 4'd8;
    localparam logic [3:0] CAL_RAIL    = 4'd9;
    localparam logic [3:0] CAL_TIMEOUT = 4'd10;

    logic active, lock_current;
    assign lock_current = lock && lock_count == acq_count;
    assign active = state >= CLOCK_CHECK && state <= LOCKED;
    assign locked = state == LOCKED;
    assign cal_run = state == CALIBRATE;
    assign track = state == ACQUIRE || state == LOCKED;

    // lane clock watchdog, counting cycles since the divided lane clock toggled
    logic toggle_last, toggled;
    logic [15:0] quiet;
    logic [2:0] toggles;

    assign toggled = lane_toggle != toggle_last;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            toggle_last <= 1'b0;
            quiet <= '0;
        end else begin
            toggle_last <= lane_toggle;
            if (toggled || !active)
                quiet <= '0;
            else if (quiet != 16'hffff)
                quiet <= quiet + 1'b1;
        end

    // states
    logic [23:0] timer;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            toggles <= '0;
            cal_count <= '0;
            acq_count <= '0;
            rail <= '0;
            retries <= '0;
        end else if (restart || !run) begin
            state <= IDLE;
        end else if (active && quiet >= clock_timeout) begin
            state <= NO_CLOCK;
        end else begin
            timer <= timer + 1'b1;
            case (state)
                IDLE: begin
                    state <= CLOCK_CHECK;
                    timer <= '0;
                    toggles <= '0;
                    rail <= '0;
                    retries <= '0;
                end
                CLOCK_CHECK:
                    if (toggles == 3'd4) begin
                        state <= LINE_WAIT;
                        timer <= '0;
                    end else if (toggled) begin
                        toggles <= toggles + 1'b1;
                    end
                LINE_WAIT:
                    if (timer >= line_wait) begin
                        state <= CALIBRATE;
                        timer <= '0;
                        cal_count <= cal_count + 1'b1;
                    end
                CALIBRATE:
                    if (cal_done_count == cal_count) begin
                        rail <= cal_rail;
                        timer <= '0;
                        if (cal_rail != 4'b0000) begin
                            state <= CAL_RAIL;
                        end else begin
                            state <= ACQUIRE;
                            acq_count <= acq_count + 1'b1;
                        end
                    end else if (timer >= {8'b0, cal_timeout}) begin
                        state <= CAL_TIMEOUT;
                    end
                ACQUIRE:
                    if (lock_current) begin
                        state <= LOCKED;
                    end else if (timer >= acq_timeout) begin
                        timer <= '0;
                        acq_count <= acq_count + 1'b1;
                        if (retries != 8'hff)
                            retries <= retries + 1'b1;
                    end
                LOCKED:
                    if (!lock_current) begin
                        state <= ACQUIRE;
                        timer <= '0;
                        acq_count <= acq_count + 1'b1;
                    end
                default: ;
            endcase
        end

endmodule

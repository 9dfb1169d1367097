// Logic of the receiver lane. The CDR loop, the offset calibration and the
// interpolator steering run on the lane's ck250, the 16-bit words and the PRBS
// checker on ck125 divided from it, and the sequencer and registers on clk_cfg.
// Commands cross to the lane through a small handshake, settings are read in
// place while they cannot change, and the lane's status is sampled on request.
module rx_digital (
    // lane
    input  logic        ck250,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    output logic [15:0] pid_therm,
    output logic [1:0]  pid_sign,
    output logic [15:0] pie_therm,
    output logic [1:0]  pie_sign,
    output logic [7:0]  trim_d0,
    output logic [7:0]  trim_d1,
    output logic [7:0]  trim_e0,
    output logic [7:0]  trim_e1,
    output logic        cal_en,

    // host
    input  logic        clk_cfg,
    input  logic        rst_n,
    input  logic [5:0]  cfg_addr,
    input  logic [31:0] cfg_wdata,
    input  logic        cfg_write,
    output logic [31:0] cfg_rdata,
    output logic        lock,
    output logic        word_clk,
    output logic [15:0] word_data,
    output logic [15:0] word_edge,
    output logic        word_valid
);

    // resets
    logic cfg_reset_n, lane_reset_n, word_reset_n;
    logic ck125;

    rx_reset_sync cfg_reset_sync (.clock(clk_cfg), .reset_n(rst_n), .sync_reset_n(cfg_reset_n));
    rx_reset_sync lane_reset_sync (.clock(ck250), .reset_n(rst_n), .sync_reset_n(lane_reset_n));
    rx_reset_sync word_reset_sync (.clock(ck125), .reset_n(rst_n), .sync_reset_n(word_reset_n));

    // word clock, and the lane clock divided by 16 for the watchdog
    logic [3:0] lane_divider;

    always_ff @(posedge ck250 or negedge lane_reset_n)
        if (!lane_reset_n)
            lane_divider <= '0;
        else
            lane_divider <= lane_divider + 1'b1;

    assign ck125 = lane_divider[0];
    assign word_clk = ck125;

    // registers and sequencer (clk_cfg)
    logic run, restart, prbs_clear, sample, force_code;
    logic [5:0] forced_code;
    logic [1:0] kp;
    logic [7:0] ki, density_floor, run_limit, lock_min_votes, cal_words;
    logic [10:0] integ_limit;
    logic [11:0] lock_window;
    logic [14:0] lock_min_transitions, lock_max_bad_edges;
    logic [15:0] clock_timeout, cal_timeout;
    logic [23:0] line_wait, acq_timeout;
    logic [3:0] state, rail;
    logic [7:0] retries;
    logic seq_locked, seq_cal_run, seq_track, settings_locked, sampling;
    logic [1:0] cal_count, acq_count, cal_done_seen, acq_seen_back;
    logic lane_toggle, lane_lock;
    logic [3:0] lane_rail;

    logic [21:0] status_phase;
    logic [11:0] status_integral;
    logic [7:0] status_run_high, status_run_low;
    logic [11:0] status_mean;
    logic [23:0] status_errors;

    rx_regs regs (
        .clock(clk_cfg), .reset_n(cfg_reset_n),
        .cfg_addr, .cfg_wdata, .cfg_write, .cfg_rdata,
        .settings_locked, .sampling, .state, .lock, .rail, .retries,
        .phase(status_phase), .integral(status_integral), .mean_code(status_mean),
        .trims({trim_e1, trim_e0, trim_d1, trim_d0}),
        .run_high_longest(status_run_high), .run_low_longest(status_run_low),
        .prbs_errors(status_errors),
        .run, .restart, .prbs_clear, .sample, .force_code, .forced_code,
        .kp, .ki, .integ_limit, .density_floor,
        .lock_window, .lock_min_transitions, .run_limit, .lock_max_bad_edges, .lock_min_votes,
        .cal_words, .clock_timeout, .line_wait, .cal_timeout, .acq_timeout
    );

    logic lane_lock_sync;

    rx_sync #(.WIDTH(2)) lane_flags_sync (
        .clock(clk_cfg), .reset_n(cfg_reset_n),
        .async_in({lane_divider[3], lane_lock}), .sync_out({lane_toggle, lane_lock_sync})
    );

    // the rail flags are read in place: they settle in the same lane cycle as
    // the calibration count, which reaches the sequencer through a handshake
    rx_seq seq (
        .clock(clk_cfg), .reset_n(cfg_reset_n),
        .run, .restart, .lane_toggle, .lock(lane_lock_sync), .lock_count(acq_seen_back),
        .cal_done_count(cal_done_seen), .cal_rail(lane_rail),
        .clock_timeout, .line_wait, .cal_timeout, .acq_timeout,
        .state, .locked(seq_locked), .cal_run(seq_cal_run), .cal_count, .track(seq_track), .acq_count,
        .rail, .retries
    );

    // the host sees lock only in the locked state, so a lane clock that
    // stops with the lane's own flag up does not leave lock asserted
    always_ff @(posedge clk_cfg or negedge cfg_reset_n)
        if (!cfg_reset_n)
            lock <= 1'b0;
        else
            lock <= seq_locked;

    // The lane uses the loop, lock and calibration settings straight from
    // their registers, which take no writes from the start of calibration
    // until 16 cycles after calibration or tracking ends. The commands need
    // less than half of that to reach the lane, so it never sees a setting
    // change while it uses it.
    logic [3:0] settings_wait;

    always_ff @(posedge clk_cfg or negedge cfg_reset_n)
        if (!cfg_reset_n)
            settings_wait <= '0;
        else if (seq_cal_run || seq_track)
            settings_wait <= 4'd15;
        else if (settings_wait != 0)
            settings_wait <= settings_wait - 1'b1;

    assign settings_locked = seq_cal_run || seq_track || settings_wait != 0;

    // commands into the lane domain
    logic lane_force, lane_cal_run, lane_track;
    logic [5:0] lane_forced_code;
    logic [1:0] lane_cal_count, lane_acq_count;

    rx_handshake #(.WIDTH(13), .GATED(1'b1)) command_crossing (
        .source_clock(clk_cfg), .source_reset_n(cfg_reset_n),
        .source_value({force_code, forced_code, seq_cal_run, cal_count, seq_track, acq_count}),
        .dest_clock(ck250), .dest_reset_n(lane_reset_n),
        .dest_value({lane_force, lane_forced_code, lane_cal_run, lane_cal_count, lane_track, lane_acq_count})
    );

    // Entry to acquisition and tracking. The filter's update enable is
    // registered from the same inputs as tracking, the clear and the force,
    // because it gates every step of the loop.
    logic [1:0] acq_seen;
    logic clear, tracking, updating;

    always_ff @(posedge ck250 or negedge lane_reset_n)
        if (!lane_reset_n) begin
            acq_seen <= '0;
            clear <= 1'b0;
            tracking <= 1'b0;
            updating <= 1'b0;
        end else begin
            acq_seen <= lane_acq_count;
            clear <= lane_acq_count != acq_seen;
            tracking <= lane_track;
            updating <= lane_track && lane_acq_count == acq_seen && !lane_force;
        end

    // CDR loop (ck250)
    logic [7:0] data_word, edge_word, data_previous, edge_previous;
    logic [1:0] vote;
    logic [3:0] transitions, bad_edges;
    logic forcing;
    logic [5:0] forcing_code, code;
    logic [15:0] forcing_therm;
    logic [1:0] forcing_sign, fraction, pending;
    logic [11:0] fine, integral;
    logic [7:0] run_high_longest, run_low_longest;
    logic [11:0] mean_code;

    rx_alexander alexander (
        .clock(ck250), .reset_n(lane_reset_n),
        .data_in(data), .edge_in(edges),
        .vote, .transitions, .bad_edges,
        .data_word, .edge_word, .data_previous, .edge_previous
    );

    rx_pi_decode pi_decode (
        .clock(ck250), .reset_n(lane_reset_n),
        .force_code(lane_force), .code(lane_forced_code),
        .forcing, .forced_code(forcing_code), .therm(forcing_therm), .sign(forcing_sign)
    );

    rx_cdr_filter filter (
        .clock(ck250), .reset_n(lane_reset_n),
        .vote, .transitions, .updating, .clear,
        .forcing, .forced_code(forcing_code), .forced_therm(forcing_therm), .forced_sign(forcing_sign),
        .kp, .ki, .integ_limit, .density_floor,
        .pid_therm, .pid_sign, .pie_therm, .pie_sign,
        .code, .fraction, .pending, .fine, .integral, .mean_code
    );

    rx_lock_detect lock_detect (
        .clock(ck250), .reset_n(lane_reset_n),
        .word_vote(vote), .word_transitions(transitions), .word_bad_edges(bad_edges),
        .word_track(tracking), .word_clear(clear),
        .lock_window, .lock_min_transitions, .run_limit, .lock_max_bad_edges, .lock_min_votes,
        .lock(lane_lock), .run_high_longest, .run_low_longest
    );

    // offset calibration (ck250)
    logic [1:0] lane_cal_done;

    rx_offset_cal offset_cal (
        .clock(ck250), .reset_n(lane_reset_n),
        .run(lane_cal_run), .count(lane_cal_count), .cal_words,
        .data_in(data_word), .edge_in(edge_word),
        .cal_en, .done_count(lane_cal_done), .rail(lane_rail),
        .trim_d0, .trim_d1, .trim_e0, .trim_e1
    );

    // counts back to the sequencer
    rx_handshake #(.WIDTH(4)) count_crossing (
        .source_clock(ck250), .source_reset_n(lane_reset_n),
        .source_value({lane_cal_done, acq_seen}),
        .dest_clock(clk_cfg), .dest_reset_n(cfg_reset_n),
        .dest_value({cal_done_seen, acq_seen_back})
    );

    // read-only status, sampled on the host's request
    logic sample_request;
    logic [23:0] errors;

    always_ff @(posedge clk_cfg or negedge cfg_reset_n)
        if (!cfg_reset_n)
            sample_request <= 1'b0;
        else if (sample && !sampling)
            sample_request <= ~sample_request;

    // The PRBS count lives on ck125, whose tree starts behind the divider, so
    // a copy taken on ck250 would have under half a cycle. Each domain takes
    // its own copy on the same request.
    logic lane_sampling, word_sampling;

    rx_sample #(.WIDTH(62), .GATED(1'b1)) status_sample (
        .source_clock(ck250), .source_reset_n(lane_reset_n),
        .source_value({fine, pending, fraction, code, integral, mean_code, run_high_longest, run_low_longest}),
        .dest_clock(clk_cfg), .dest_reset_n(cfg_reset_n), .request(sample_request),
        .sample({status_phase, status_integral, status_mean, status_run_high, status_run_low}),
        .busy(lane_sampling)
    );

    rx_sample #(.WIDTH(24)) errors_sample (
        .source_clock(ck125), .source_reset_n(word_reset_n),
        .source_value(errors),
        .dest_clock(clk_cfg), .dest_reset_n(cfg_reset_n), .request(sample_request),
        .sample(status_errors),
        .busy(word_sampling)
    );

    assign sampling = lane_sampling || word_sampling;

    // 16-bit words and PRBS check (ck125)
    logic prbs_clear_toggle, prbs_clear_sync, prbs_clear_seen;

    always_ff @(posedge clk_cfg or negedge cfg_reset_n)
        if (!cfg_reset_n)
            prbs_clear_toggle <= 1'b0;
        else if (prbs_clear)
            prbs_clear_toggle <= ~prbs_clear_toggle;

    rx_sync prbs_clear_crossing (
        .clock(ck125), .reset_n(word_reset_n),
        .async_in(prbs_clear_toggle), .sync_out(prbs_clear_sync)
    );

    always_ff @(posedge ck125 or negedge word_reset_n)
        if (!word_reset_n)
            prbs_clear_seen <= 1'b0;
        else
            prbs_clear_seen <= prbs_clear_sync;

    // The word clock reaches its registers through the divider and its own
    // tree, well after ck250, so the lock flag crosses from the falling edge
    // like the words do. Launched on the rising edge it breaks hold.
    logic lane_lock_fall;

    always_ff @(negedge ck250 or negedge lane_reset_n)
        if (!lane_reset_n)
            lane_lock_fall <= 1'b0;
        else
            lane_lock_fall <= lane_lock;

    rx_widen widen (
        .clock(ck125), .reset_n(word_reset_n),
        .data_word, .data_previous, .edge_word, .edge_previous, .locked(lane_lock_fall),
        .word_data, .word_edge, .word_valid
    );

    rx_prbs_check prbs_check (
        .clock(ck125), .reset_n(word_reset_n),
        .word(word_data), .valid(word_valid), .clear(prbs_clear_sync != prbs_clear_seen),
        .errors
    );

endmodule

// Register block on the register clock. Writes take effect on the clock edge
// that sees cfg_write, and read data follow the address one cycle later. The
// lane reads its settings in place, so they take writes only while
// settings_locked is low.
module rx_regs (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [5:0]  cfg_addr,
    input  logic [31:0] cfg_wdata,
    input  logic        cfg_write,
    output logic [31:0] cfg_rdata,

    // status
    input  logic        settings_locked,
    input  logic        sampling,
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic [3:0]  rail,
    input  logic [7:0]  retries,
    input  logic [21:0] phase,
    input  logic [11:0] integral,
    input  logic [11:0] mean_code,
    input  logic [31:0] trims,
    input  logic [7:0]  run_high_longest,
    input  logic [7:0]  run_low_longest,
    input  logic [23:0] prbs_errors,

    // control
    output logic        run,
    output logic        restart,
    output logic        prbs_clear,
    output logic        sample,
    output logic        force_code,
    output logic [5:0]  forced_code,
    output logic [1:0]  kp,
    output logic [7:0]  ki,
    output logic [10:0] integ_limit,
    output logic [7:0]  density_floor,
    output logic [11:0] lock_window,
    output logic [14:0] lock_min_transitions,
    output logic [7:0]  run_limit,
    output logic [14:0] lock_max_bad_edges,
    output logic [7:0]  lock_min_votes,
    output logic [7:0]  cal_words,
    output logic [15:0] clock_timeout,
    output logic [23:0] line_wait,
    output logic [15:0] cal_timeout,
    output logic [23:0] acq_timeout
);

    localparam logic [5:0] ID                   = 6'h00;
    localparam logic [5:0] CONTROL              = 6'h01;
    localparam logic [5:0] STATUS               = 6'h02;
    localparam logic [5:0] PHASE                = 6'h03;
    localparam logic [5:0] INTEGRAL             = 6'h04;
    localparam logic [5:0] MEAN_CODE            = 6'h05;
    localparam logic [5:0] TRIMS                = 6'h06;
    localparam logic [5:0] VOTE_RUNS            = 6'h07;
    localparam logic [5:0] PRBS_ERRORS          = 6'h08;
    localparam logic [5:0] KP                   = 6'h10;
    localparam logic [5:0] KI                   = 6'h11;
    localparam logic [5:0] INTEG_LIMIT          = 6'h12;
    localparam logic [5:0] DENSITY_FLOOR        = 6'h13;
    localparam logic [5:0] LOCK_WINDOW          = 6'h14;
    localparam logic [5:0] LOCK_MIN_TRANSITIONS = 6'h15;
    localparam logic [5:0] RUN_LIMIT            = 6'h16;
    localparam logic [5:0] LOCK_MAX_BAD_EDGES   = 6'h17;
    localparam logic [5:0] LOCK_MIN_VOTES       = 6'h18;
    localparam logic [5:0] CAL_WORDS            = 6'h19;
    localparam logic [5:0] CLOCK_TIMEOUT        = 6'h1a;
    localparam logic [5:0] LINE_WAIT            = 6'h1b;
    localparam logic [5:0] CAL_TIMEOUT          = 6'h1c;
    localparam logic [5:0] ACQ_TIMEOUT          = 6'h1d;

    localparam logic [31:0] IDENTITY = 32'h464b_0001;

    // command pulses
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            restart <= 1'b0;
            prbs_clear <= 1'b0;
            sample <= 1'b0;
        end else begin
            restart <= cfg_write && cfg_addr == CONTROL && cfg_wdata[1];
            prbs_clear <= cfg_write && cfg_addr == CONTROL && cfg_wdata[2];
            sample <= cfg_write && cfg_addr == CONTROL && cfg_wdata[4];
        end

    // The settings change only on a write, so they take the clock only in a
    // cycle with cfg_write.
    logic write_clock;

    rx_clock_gate write_gate (.clock, .enable(cfg_write), .gated_clock(write_clock));

    always_ff @(posedge write_clock or negedge reset_n)
        if (!reset_n) begin
            run <= 1'b1;
            force_code <= 1'b0;
            forced_code <= '0;
            kp <= 2'd2;
            ki <= 8'd16;
            integ_limit <= 11'd630;
            density_floor <= 8'd16;
            lock_window <= 12'd256;
            lock_min_transitions <= 15'd256;
            run_limit <= 8'd16;
            lock_max_bad_edges <= 15'd8;
            lock_min_votes <= 8'd1;
            cal_words <= 8'd16;
            clock_timeout <= 16'd64;
            line_wait <= 24'd300000;
            cal_timeout <= 16'd1000;
            acq_timeout <= 24'd5000;
        end else begin
            // A write of 0 or 3 leaves KP as it is. Three quarter codes could step
            // the code in two updates running, which the filter relies on never
            // doing (loop note).
            if (cfg_write && !settings_locked)
                case (cfg_addr)
                    KP:                   if (cfg_wdata[1] ^ cfg_wdata[0]) kp <= cfg_wdata[1:0];
                    KI:                   ki <= cfg_wdata[7:0];
                    INTEG_LIMIT:          integ_limit <= cfg_wdata[10:0];
                    DENSITY_FLOOR:        density_floor <= cfg_wdata[7:0];
                    LOCK_WINDOW:          lock_window <= cfg_wdata[11:0];
                    LOCK_MIN_TRANSITIONS: lock_min_transitions <= cfg_wdata[14:0];
                    RUN_LIMIT:            run_limit <= cfg_wdata[7:0];
                    LOCK_MAX_BAD_EDGES:   lock_max_bad_edges <= cfg_wdata[14:0];
                    LOCK_MIN_VOTES:       lock_min_votes <= cfg_wdata[7:0];
                    CAL_WORDS:            cal_words <= cfg_wdata[7:0];
                    default: ;
                endcase
            if (cfg_write)
                case (cfg_addr)
                    CONTROL: begin
                        run <= cfg_wdata[0];
                        force_code <= cfg_wdata[3];
                        forced_code <= cfg_wdata[13:8];
                    end
                    CLOCK_TIMEOUT:        clock_timeout <= cfg_wdata[15:0];
                    LINE_WAIT:            line_wait <= cfg_wdata[23:0];
                    CAL_TIMEOUT:          cal_timeout <= cfg_wdata[15:0];
                    ACQ_TIMEOUT:          acq_timeout <= cfg_wdata[23:0];
                    default: ;
                endcase
        end

    // rounded mean code, still modulo 64, and the edge code 16 steps on
    logic [11:0] mean_rounded;
    logic [5:0] edge_code;
    assign mean_rounded = mean_code + 12'd32;
    assign edge_code = phase[5:0] + 6'd16;

    // reads
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            cfg_rdata <= '0;
        else
            case (cfg_addr)
                ID:                   cfg_rdata <= IDENTITY;
                CONTROL:              cfg_rdata <= {18'b0, forced_code, 4'b0, force_code, 2'b0, run};
                STATUS:               cfg_rdata <= {8'b0, retries, 4'b0, rail, 2'b0, sampling, lock, state};
                PHASE:                cfg_rdata <= {2'b0, edge_code, 2'b0, phase};
                INTEGRAL:             cfg_rdata <= {{20{integral[11]}}, integral};
                MEAN_CODE:            cfg_rdata <= {4'b0, mean_code, 10'b0, mean_rounded[11:6]};
                TRIMS:                cfg_rdata <= trims;
                VOTE_RUNS:            cfg_rdata <= {16'b0, run_low_longest, run_high_longest};
                PRBS_ERRORS:          cfg_rdata <= {8'b0, prbs_errors};
                KP:                   cfg_rdata <= {30'b0, kp};
                KI:                   cfg_rdata <= {24'b0, ki};
                INTEG_LIMIT:          cfg_rdata <= {21'b0, integ_limit};
                DENSITY_FLOOR:        cfg_rdata <= {24'b0, density_floor};
                LOCK_WINDOW:          cfg_rdata <= {20'b0, lock_window};
                LOCK_MIN_TRANSITIONS: cfg_rdata <= {17'b0, lock_min_transitions};
                RUN_LIMIT:            cfg_rdata <= {24'b0, run_limit};
                LOCK_MAX_BAD_EDGES:   cfg_rdata <= {17'b0, lock_max_bad_edges};
                LOCK_MIN_VOTES:       cfg_rdata <= {24'b0, lock_min_votes};
                CAL_WORDS:            cfg_rdata <= {24'b0, cal_words};
                CLOCK_TIMEOUT:        cfg_rdata <= {16'b0, clock_timeout};
                LINE_WAIT:            cfg_rdata <= {8'b0, line_wait};
                CAL_TIMEOUT:          cfg_rdata <= {16'b0, cal_timeout};
                ACQ_TIMEOUT:          cfg_rdata <= {8'b0, acq_timeout};
                default:              cfg_rdata <= '0;
            endcase

endmodule

// Flam's sequencer calibrates the loop and keeps it in band. With the loop open at vmid and the
// divider at N, a binary search over the 32 bands counts the divided clock against the target
// (32-cycle windows for the first three steps, 64 for the rest, and a sixth count at band 0 when
// the search ends there) and takes the closer of the two bands that straddle it. The pump trim
// then divides by 13, counts 160 reference cycles with vtune at vlo and at vhi, and sets t so
// that (8 + t) times the count difference is nearest the design gain for this ratio; the same
// counts show whether the target lies inside the band. The loop is then closed from vmid. While
// locked, vmon reports move the band by one, and vmon is ignored until the loop has resettled.
// Steps that touch band HOP_BAND or above go through the filter's calibration drive, because a
// direct step there can slip a cycle at the slow corner. A loop that has not locked 64 windows
// after closing is reported as lost, like a loss of lock.
module flam_seq #(
    parameter int HOP_BAND = 30
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cfg_rst_n,

    input  logic        auto_recal,
    input  logic        cfg_frac,
    input  logic [4:0]  cfg_n,
    input  logic [19:0] cfg_k,
    input  logic [20:0] cfg_m,
    input  logic [7:0]  cfg_q,
    input  logic        cfg_band_force,
    input  logic [4:0]  cfg_band,
    input  logic        cfg_trim_force,
    input  logic [2:0]  cfg_trim,
    input  logic        cfg_req,
    output logic        cfg_ack,

    input  logic        low,
    input  logic        high,

    output logic        measure,
    output logic [1:0]  length,
    input  logic        done,
    input  logic [9:0]  count,
    output logic        run,
    input  logic        tick,
    input  logic        locked,
    input  logic        lost,

    output logic        mash_apply,
    output logic        mash_frac,
    output logic [4:0]  mash_n,
    output logic [19:0] mash_k,
    output logic [20:0] mash_m,

    output logic        en_pfd,
    output logic        close,
    output logic [4:0]  band,
    output logic [2:0]  trim,
    output logic        cal_lo,
    output logic        cal_mid,
    output logic        cal_hi,

    output logic        calibrated,
    output logic        cal_failed,
    output logic        lost_lock
);

    localparam logic [1:0] WINDOW_32 = 2'd0, WINDOW_64 = 2'd1, WINDOW_160 = 2'd2;
    localparam logic [4:0] TRIM_RATIO = 5'd13;

    // Design gain: (8 + t) times the trim's count difference, over N + K/M, is 284/16 at the
    // mid trim for a ring whose gain is 0.4 of its frequency per volt
    localparam logic [8:0] DESIGN_GAIN = 9'd284;

    localparam int RESETTLE_WINDOWS = 16;
    localparam int LOCK_WINDOWS = 64;
    localparam int CLOSE_WAIT = 15;

    // Configuration in force. It is reset only with the whole block, since the divided clock's
    // logic is reset by every start and dead clock while the setting must survive them.
    logic        cur_frac, cur_band_force, cur_trim_force;
    logic [4:0]  cur_n, cur_band;
    logic [19:0] cur_k;
    logic [20:0] cur_m;
    logic [7:0]  cur_q;
    logic [2:0]  cur_trim;
    logic        req_seen, take, changed;

    flam_sync req_sync (.clk, .rst_n(cfg_rst_n), .in(cfg_req), .out(req_seen));

    assign changed = {cfg_frac, cfg_n, cfg_k, cfg_m, cfg_band_force, cfg_band, cfg_trim_force,
                      cfg_trim}
                  != {cur_frac, cur_n, cur_k, cur_m, cur_band_force, cur_band, cur_trim_force,
                      cur_trim};

    always_ff @(posedge clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n) begin
            cfg_ack        <= 1'b0;
            cur_frac       <= 1'b0;
            cur_n          <= 5'd20;
            cur_k          <= '0;
            cur_m          <= 21'd2;
            cur_q          <= '0;
            cur_band_force <= 1'b0;
            cur_band       <= 5'd16;
            cur_trim_force <= 1'b0;
            cur_trim       <= 3'd4;
        end else if (take) begin
            cfg_ack        <= req_seen;
            cur_frac       <= cfg_frac;
            cur_n          <= cfg_n;
            cur_k          <= cfg_k;
            cur_m          <= cfg_m;
            cur_q          <= cfg_q;
            cur_band_force <= cfg_band_force;
            cur_band       <= cfg_band;
            cur_trim_force <= cfg_trim_force;
            cur_trim       <= cfg_trim;
        end
    end

    assign mash_k = cur_k;
    assign mash_m = cur_m;

    // Window comparators and auto-recalibration, slow levels
    logic low_seen, high_seen, auto_seen;

    flam_sync low_sync (.clk, .rst_n, .in(low), .out(low_seen));
    flam_sync high_sync (.clk, .rst_n, .in(high), .out(high_seen));
    flam_sync auto_sync (.clk, .rst_n, .in(auto_recal), .out(auto_seen));

    typedef enum logic [4:0] {
        START, BEGIN, SEARCH_COUNT, SEARCH_WAIT, SEARCH_PRODUCT, SEARCH_ERROR, SEARCH_STEP,
        SEARCH_PICK, TRIM_LOW, TRIM_LOW_WAIT, TRIM_HIGH, TRIM_HIGH_WAIT, TRIM_CHECK, TRIM_SWEEP,
        TRIM_PICK, CLOSE_WAIT_STATE, WATCH, HOP, FAILED
    } state_t;

    state_t state;

    // Target of a count: (256 N + Q) is 256 (N + K/M) to within one
    logic [12:0] target;

    assign target = {cur_n, 8'b0} + {5'b0, cur_q};

    // Search
    logic [2:0]         index;
    logic [3:0]         step;
    logic [9:0]         measured;
    logic [14:0]        product;
    logic signed [24:0] error;
    logic               slow_found, fast_found;
    logic [4:0]         slow_band, fast_band;
    logic [23:0]        slow_error, fast_error;

    // Trim
    logic [9:0]  count_low, count_high;
    logic [9:0]  spread;
    logic [2:0]  candidate;
    logic [3:0]  weight;
    logic [27:0] gain, best_miss;
    logic [2:0]  best_trim;
    logic [20:0] aim;

    assign aim = DESIGN_GAIN * target;
    assign gain   = 28'(weight) * 28'(spread) * 28'd4096;

    // Watch and band steps
    logic [4:0] ignore;
    logic [6:0] unlocked;
    logic [3:0] wait_cycles;

    logic [27:0] miss;

    assign miss = gain > 28'(aim) ? gain - 28'(aim) : 28'(aim) - gain;

    // Count as a scaled error: 256 N count - W (256 N + Q), for 32 windows doubled to 64
    logic signed [24:0] scaled_error;

    logic [18:0] target_window;

    assign target_window = (index < 3) ? {1'b0, target, 5'b0} : {target, 6'b0};
    assign scaled_error  = $signed({2'b0, product, 8'b0}) - $signed({6'b0, target_window});

    assign take = req_seen != cfg_ack
               && (state == START || state == WATCH || state == FAILED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= START;
            measure     <= 1'b0;
            length      <= WINDOW_32;
            run         <= 1'b0;
            mash_apply  <= 1'b0;
            mash_frac   <= 1'b0;
            mash_n      <= 5'd16;
            en_pfd      <= 1'b0;
            close       <= 1'b0;
            band        <= 5'd16;
            trim        <= 3'd4;
            cal_lo      <= 1'b0;
            cal_mid     <= 1'b1;
            cal_hi      <= 1'b0;
            calibrated  <= 1'b0;
            cal_failed  <= 1'b0;
            lost_lock   <= 1'b0;
            index       <= '0;
            step        <= '0;
            measured    <= '0;
            product     <= '0;
            error       <= '0;
            slow_found  <= 1'b0;
            fast_found  <= 1'b0;
            slow_band   <= '0;
            fast_band   <= '0;
            slow_error  <= '0;
            fast_error  <= '0;
            count_low   <= '0;
            count_high  <= '0;
            spread      <= '0;
            candidate   <= '0;
            weight      <= '0;
            best_miss   <= '1;
            best_trim   <= '0;
            ignore      <= '0;
            unlocked    <= '0;
            wait_cycles <= '0;
        end else begin
            mash_apply <= 1'b0;

            case (state)
                START: state <= BEGIN;

                // Open the loop at vmid and divide by N with the modulator off
                BEGIN: begin
                    run        <= 1'b0;
                    en_pfd     <= 1'b0;
                    close      <= 1'b0;
                    cal_lo     <= 1'b0;
                    cal_mid    <= 1'b1;
                    cal_hi     <= 1'b0;
                    calibrated <= 1'b0;
                    cal_failed <= 1'b0;
                    lost_lock  <= 1'b0;
                    mash_apply <= 1'b1;
                    mash_frac  <= 1'b0;
                    mash_n     <= cur_n;
                    slow_found <= 1'b0;
                    fast_found <= 1'b0;
                    index      <= '0;
                    step       <= 4'd8;
                    if (cur_band_force) begin
                        band  <= cur_band;
                        state <= TRIM_LOW;
                    end else begin
                        band  <= 5'd16;
                        state <= SEARCH_COUNT;
                    end
                end

                // Band search
                SEARCH_COUNT: begin
                    measure <= !measure;
                    length  <= (index < 3) ? WINDOW_32 : WINDOW_64;
                    state   <= SEARCH_WAIT;
                end

                SEARCH_WAIT: begin
                    if (done) begin
                        measured <= count;
                        state    <= SEARCH_PRODUCT;
                    end
                end

                SEARCH_PRODUCT: begin
                    product <= measured * cur_n;
                    state   <= SEARCH_ERROR;
                end

                SEARCH_ERROR: begin
                    error <= (index < 3) ? scaled_error <<< 1 : scaled_error;
                    state <= SEARCH_STEP;
                end

                // A positive error is a ring too fast for the target, so the band goes down
                SEARCH_STEP: begin
                    if (error > 0) begin
                        fast_found <= 1'b1;
                        fast_band  <= band;
                        fast_error <= error[23:0];
                    end else begin
                        slow_found <= 1'b1;
                        slow_band  <= band;
                        slow_error <= 24'(-error);
                    end

                    if (index < 4) begin
                        band  <= (error > 0) ? band - 5'(step) : band + 5'(step);
                        step  <= step >> 1;
                        index <= index + 3'd1;
                        state <= SEARCH_COUNT;
                    end else if (index == 4 && error > 0 && !slow_found) begin
                        band  <= 5'd0;
                        index <= index + 3'd1;
                        state <= SEARCH_COUNT;
                    end else begin
                        state <= SEARCH_PICK;
                    end
                end

                SEARCH_PICK: begin
                    if (slow_found && fast_found)
                        band <= (slow_error <= fast_error) ? slow_band : fast_band;
                    else if (slow_found)
                        band <= slow_band;
                    else
                        band <= fast_band;
                    state <= TRIM_LOW;
                end

                // Pump trim: divide by 13, count at vlo and at vhi
                TRIM_LOW: begin
                    mash_apply <= 1'b1;
                    mash_frac  <= 1'b0;
                    mash_n     <= TRIM_RATIO;
                    cal_mid    <= 1'b0;
                    cal_lo     <= 1'b1;
                    measure    <= !measure;
                    length     <= WINDOW_160;
                    state      <= TRIM_LOW_WAIT;
                end

                TRIM_LOW_WAIT: begin
                    if (done) begin
                        count_low <= count;
                        state     <= TRIM_HIGH;
                    end
                end

                TRIM_HIGH: begin
                    cal_lo  <= 1'b0;
                    cal_hi  <= 1'b1;
                    measure <= !measure;
                    state   <= TRIM_HIGH_WAIT;
                end

                TRIM_HIGH_WAIT: begin
                    if (done) begin
                        count_high <= count;
                        spread     <= count - count_low;
                        state      <= TRIM_CHECK;
                    end
                end

                // The target must lie between the counts at vlo and vhi: 13 x 256 count
                // against 160 (256 N + Q), and the ring must speed up with vtune
                TRIM_CHECK: begin
                    cal_hi    <= 1'b0;
                    cal_mid   <= 1'b1;
                    candidate <= '0;
                    weight    <= 4'd8;
                    best_miss <= '1;
                    if (count_high <= count_low
                        || 22'(count_low) * 22'd3328 > 22'(target) * 22'd160
                        || 22'(count_high) * 22'd3328 < 22'(target) * 22'd160)
                        state <= FAILED;
                    else
                        state <= TRIM_SWEEP;
                end

                TRIM_SWEEP: begin
                    if (miss < best_miss) begin
                        best_miss <= miss;
                        best_trim <= candidate;
                    end
                    candidate <= candidate + 3'd1;
                    weight    <= weight + 4'd1;
                    if (candidate == 3'd7)
                        state <= TRIM_PICK;
                end

                // A gain more than 1/12 away from the design gain at the best trim is out of reach
                TRIM_PICK: begin
                    if (cur_trim_force) begin
                        trim <= cur_trim;
                    end else begin
                        trim <= best_trim;
                    end
                    if (!cur_trim_force && best_miss * 28'd12 > 28'(aim)) begin
                        state <= FAILED;
                    end else begin
                        mash_apply  <= 1'b1;
                        mash_frac   <= cur_frac;
                        mash_n      <= cur_n;
                        wait_cycles <= 4'(CLOSE_WAIT);
                        state       <= CLOSE_WAIT_STATE;
                    end
                end

                // C1 and vtune settle at vmid, then the loop closes
                CLOSE_WAIT_STATE: begin
                    if (wait_cycles == 0) begin
                        cal_mid    <= 1'b0;
                        en_pfd     <= 1'b1;
                        close      <= 1'b1;
                        run        <= 1'b1;
                        calibrated <= 1'b1;
                        ignore     <= 5'(RESETTLE_WINDOWS);
                        unlocked   <= '0;
                        state      <= WATCH;
                    end else begin
                        wait_cycles <= wait_cycles - 4'd1;
                    end
                end

                WATCH: begin
                    if (tick && ignore != 0)
                        ignore <= ignore - 5'd1;

                    // A loop that has not locked within 64 windows counts as lost
                    if (locked)
                        unlocked <= '0;
                    else if (tick && unlocked != 7'(LOCK_WINDOWS))
                        unlocked <= unlocked + 7'd1;

                    if (take) begin
                        if (changed)
                            state <= BEGIN;
                    end else if (lost || (tick && !locked && unlocked == 7'(LOCK_WINDOWS - 1))) begin
                        lost_lock <= 1'b1;
                        if (auto_seen)
                            state <= BEGIN;
                    end else if (locked && ignore == 0
                                 && ((high_seen && band != 5'd31) || (low_seen && band != 5'd0))) begin
                        ignore <= 5'(RESETTLE_WINDOWS);
                        band   <= high_seen ? band + 5'd1 : band - 5'd1;
                        if (band >= 5'(HOP_BAND - 1) && (high_seen || band >= 5'(HOP_BAND))) begin
                            run         <= 1'b0;
                            en_pfd      <= 1'b0;
                            close       <= 1'b0;
                            cal_mid     <= 1'b1;
                            wait_cycles <= 4'(CLOSE_WAIT);
                            state       <= HOP;
                        end
                    end
                end

                // Band step through the calibration drive
                HOP: begin
                    if (wait_cycles == 0) begin
                        cal_mid  <= 1'b0;
                        en_pfd   <= 1'b1;
                        close    <= 1'b1;
                        run      <= 1'b1;
                        unlocked <= '0;
                        state    <= WATCH;
                    end else begin
                        wait_cycles <= wait_cycles - 4'd1;
                    end
                end

                // Failed: loop open at vmid until the next apply
                FAILED: begin
                    run        <= 1'b0;
                    en_pfd     <= 1'b0;
                    close      <= 1'b0;
                    cal_lo     <= 1'b0;
                    cal_hi     <= 1'b0;
                    cal_mid    <= 1'b1;
                    calibrated <= 1'b0;
                    cal_failed <= 1'b1;
                    if (take)
                        state <= BEGIN;
                end

                default: state <= START;
            endcase
        end
    end

endmodule

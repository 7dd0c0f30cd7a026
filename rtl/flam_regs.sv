// Flam's APB register block. Channel and override fields are staged by writes and take effect
// only through an apply, which is checked first: N outside 16..24, M outside 2..2^20 or K >= M
// is rejected and the last good setting kept. An accepted setting gets its fraction K/M in
// eighths of a 32nd (Q = floor(256 K / M), by a serial divide) and is then handed to the divided
// clock's domain with a toggle handshake, so the setting registers only change while no
// handshake is open. One apply can wait behind an open handshake; a later one replaces it.
module flam_regs (
    input  logic        pclk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        auto_recal,

    output logic        cfg_frac,
    output logic [4:0]  cfg_n,
    output logic [19:0] cfg_k,
    output logic [20:0] cfg_m,
    output logic [7:0]  cfg_q,
    output logic        cfg_band_force,
    output logic [4:0]  cfg_band,
    output logic        cfg_trim_force,
    output logic [2:0]  cfg_trim,
    output logic        cfg_req,
    input  logic        cfg_ack,

    input  logic        calibrated,
    input  logic        locked,
    input  logic        lost_lock,
    input  logic        cal_failed,
    input  logic        no_div_clock,
    input  logic [4:0]  band,
    input  logic [2:0]  trim
);

    localparam logic [4:0] ADDR_CTRL     = 5'h00;
    localparam logic [4:0] ADDR_CHANNEL  = 5'h04;
    localparam logic [4:0] ADDR_K        = 5'h08;
    localparam logic [4:0] ADDR_M        = 5'h0c;
    localparam logic [4:0] ADDR_OVERRIDE = 5'h10;
    localparam logic [4:0] ADDR_APPLY    = 5'h14;
    localparam logic [4:0] ADDR_STATUS   = 5'h18;

    localparam logic [20:0] FULL_SCALE = 21'h100000;

    assign pready  = 1'b1;
    assign pslverr = 1'b0;

    logic write;

    assign write = psel && penable && pwrite;

    // Staged fields
    logic        staged_frac;
    logic [4:0]  staged_n;
    logic [19:0] staged_k;
    logic [20:0] staged_m;
    logic        staged_band_force;
    logic [4:0]  staged_band;
    logic        staged_trim_force;
    logic [2:0]  staged_trim;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b0;
            auto_recal        <= 1'b0;
            staged_frac       <= 1'b0;
            staged_n          <= 5'd20;
            staged_k          <= '0;
            staged_m          <= 21'd2;
            staged_band_force <= 1'b0;
            staged_band       <= 5'd16;
            staged_trim_force <= 1'b0;
            staged_trim       <= 3'd4;
        end else if (write) begin
            case (paddr)
                ADDR_CTRL: {auto_recal, enable} <= pwdata[1:0];
                ADDR_CHANNEL: begin
                    staged_n    <= pwdata[4:0];
                    staged_frac <= pwdata[8];
                end
                ADDR_K: staged_k <= pwdata[19:0];
                ADDR_M: staged_m <= pwdata[20:0];
                ADDR_OVERRIDE: begin
                    staged_band       <= pwdata[4:0];
                    staged_band_force <= pwdata[8];
                    staged_trim       <= pwdata[18:16];
                    staged_trim_force <= pwdata[24];
                end
                default: ;
            endcase
        end
    end

    // Apply check
    logic apply, valid;

    assign apply = write && paddr == ADDR_APPLY && pwdata[0];
    assign valid = staged_n >= 5'd16 && staged_n <= 5'd24
                && staged_m >= 21'd2 && staged_m <= FULL_SCALE
                && {1'b0, staged_k} < staged_m;

    // Accepted setting and its fraction, divided one bit a clock
    logic        next_frac;
    logic [4:0]  next_n;
    logic [19:0] next_k;
    logic [20:0] next_m;
    logic        next_band_force;
    logic [4:0]  next_band;
    logic        next_trim_force;
    logic [2:0]  next_trim;
    logic [21:0] remainder;
    logic [21:0] doubled;
    logic [7:0]  quotient;
    logic [3:0]  steps;
    logic        queued;
    logic        rejected;

    assign doubled = {remainder[20:0], 1'b0};

    logic ack_seen, busy;

    flam_sync ack_sync (.clk(pclk), .rst_n, .in(cfg_ack), .out(ack_seen));

    assign busy = cfg_req != ack_seen;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            next_frac       <= 1'b0;
            next_n          <= 5'd20;
            next_k          <= '0;
            next_m          <= 21'd2;
            next_band_force <= 1'b0;
            next_band       <= 5'd16;
            next_trim_force <= 1'b0;
            next_trim       <= 3'd4;
            remainder       <= '0;
            quotient        <= '0;
            steps           <= '0;
            queued          <= 1'b0;
            rejected        <= 1'b0;
        end else if (apply) begin
            rejected <= !valid;
            if (valid) begin
                next_frac       <= staged_frac;
                next_n          <= staged_n;
                next_k          <= staged_k;
                next_m          <= staged_m;
                next_band_force <= staged_band_force;
                next_band       <= staged_band;
                next_trim_force <= staged_trim_force;
                next_trim       <= staged_trim;
                remainder       <= {2'b0, staged_k};
                quotient        <= '0;
                steps           <= 4'd8;
                queued          <= 1'b1;
            end
        end else if (steps != 0) begin
            steps <= steps - 4'd1;
            if (doubled >= {1'b0, next_m}) begin
                remainder <= doubled - {1'b0, next_m};
                quotient  <= {quotient[6:0], 1'b1};
            end else begin
                remainder <= doubled;
                quotient  <= {quotient[6:0], 1'b0};
            end
        end else if (queued && !busy) begin
            queued <= 1'b0;
        end
    end

    // Setting handed over, changed only while the handshake is closed
    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_frac       <= 1'b0;
            cfg_n          <= 5'd20;
            cfg_k          <= '0;
            cfg_m          <= 21'd2;
            cfg_q          <= '0;
            cfg_band_force <= 1'b0;
            cfg_band       <= 5'd16;
            cfg_trim_force <= 1'b0;
            cfg_trim       <= 3'd4;
            cfg_req        <= 1'b0;
        end else if (!apply && steps == 0 && queued && !busy) begin
            cfg_frac       <= next_frac;
            cfg_n          <= next_n;
            cfg_k          <= next_k;
            cfg_m          <= next_m;
            cfg_q          <= quotient;
            cfg_band_force <= next_band_force;
            cfg_band       <= next_band;
            cfg_trim_force <= next_trim_force;
            cfg_trim       <= next_trim;
            cfg_req        <= !cfg_req;
        end
    end

    // Status from the other domains
    logic       calibrated_seen, locked_seen, lost_seen, failed_seen, dead_seen;
    logic [4:0] band_seen;
    logic [2:0] trim_seen;

    flam_sync calibrated_sync (.clk(pclk), .rst_n, .in(calibrated), .out(calibrated_seen));
    flam_sync locked_sync (.clk(pclk), .rst_n, .in(locked), .out(locked_seen));
    flam_sync lost_sync (.clk(pclk), .rst_n, .in(lost_lock), .out(lost_seen));
    flam_sync failed_sync (.clk(pclk), .rst_n, .in(cal_failed), .out(failed_seen));
    flam_sync dead_sync (.clk(pclk), .rst_n, .in(no_div_clock), .out(dead_seen));

    // Band and trim are read back for information only and may tear while they change
    for (genvar i = 0; i < 5; i++) begin : band_bits
        flam_sync bit_sync (.clk(pclk), .rst_n, .in(band[i]), .out(band_seen[i]));
    end
    for (genvar i = 0; i < 3; i++) begin : trim_bits
        flam_sync bit_sync (.clk(pclk), .rst_n, .in(trim[i]), .out(trim_seen[i]));
    end

    // Read mux
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                ADDR_CTRL:     prdata[1:0] = {auto_recal, enable};
                ADDR_CHANNEL:  prdata = {23'b0, cfg_frac, 3'b0, cfg_n};
                ADDR_K:        prdata[19:0] = cfg_k;
                ADDR_M:        prdata[20:0] = cfg_m;
                ADDR_OVERRIDE: prdata = {7'b0, cfg_trim_force, 5'b0, cfg_trim,
                                         7'b0, cfg_band_force, 3'b0, cfg_band};
                ADDR_STATUS:   prdata = {7'b0, queued || busy, 5'b0, trim_seen,
                                         3'b0, band_seen,
                                         2'b0, dead_seen, rejected, failed_seen || dead_seen,
                                         lost_seen, locked_seen, calibrated_seen};
                default: ;
            endcase
        end
    end

endmodule

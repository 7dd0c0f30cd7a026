// Flam's control logic. The register block runs on pclk, start-up on the reference clock, and
// the sequencer, modulator, counter and lock detector on the divided clock, whose logic stays in
// reset until flam_start has seen the divided clock run. The setting crosses from pclk by a
// toggle handshake and every single bit or slow level by a two-flop synchroniser.
module flam_ctrl #(
    parameter int HOP_BAND = 30
) (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        clk_div,

    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        low,
    input  logic        high,

    output logic        en,
    output logic        en_pfd,
    output logic        close,
    output logic [2:0]  t,
    output logic [4:0]  b,
    output logic        cal_lo,
    output logic        cal_mid,
    output logic        cal_hi,
    output logic [4:0]  d
);

    // Resets
    logic pclk_rst_n, ref_rst_n, cfg_rst_n, div_rst_n, div_run;

    flam_reset_sync pclk_reset (.clk(pclk), .rst_n_in(rst_n), .rst_n_out(pclk_rst_n));
    flam_reset_sync ref_reset (.clk(ref_clk), .rst_n_in(rst_n), .rst_n_out(ref_rst_n));
    flam_reset_sync cfg_reset (.clk(clk_div), .rst_n_in(rst_n), .rst_n_out(cfg_rst_n));

    // The divided clock's reset is asserted at once from either source and released on its own
    // clock. div_run is a flop, so the gate does not glitch.
    logic div_reset_in;

    assign div_reset_in = rst_n && div_run;

    flam_reset_sync div_reset (.clk(clk_div), .rst_n_in(div_reset_in), .rst_n_out(div_rst_n));

    // Heartbeat for flam_start, running whenever the divided clock does
    logic [3:0] beat_count;

    always_ff @(posedge clk_div or negedge cfg_rst_n) begin
        if (!cfg_rst_n)
            beat_count <= '0;
        else
            beat_count <= beat_count + 4'd1;
    end

    // Registers
    logic        enable, auto_recal;
    logic        cfg_frac, cfg_band_force, cfg_trim_force, cfg_req, cfg_ack;
    logic [4:0]  cfg_n, cfg_band;
    logic [19:0] cfg_k;
    logic [20:0] cfg_m;
    logic [7:0]  cfg_q;
    logic [2:0]  cfg_trim;
    logic        calibrated, locked, lost_lock, cal_failed, no_div_clock;

    flam_regs regs (
        .pclk, .rst_n(pclk_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .auto_recal,
        .cfg_frac, .cfg_n, .cfg_k, .cfg_m, .cfg_q, .cfg_band_force, .cfg_band,
        .cfg_trim_force, .cfg_trim, .cfg_req, .cfg_ack,
        .calibrated, .locked, .lost_lock, .cal_failed, .no_div_clock, .band(b), .trim(t)
    );

    // Start-up
    flam_start start (
        .ref_clk, .rst_n(ref_rst_n), .enable, .heartbeat(beat_count[3]),
        .en, .div_run, .no_div_clock
    );

    // Sequencer, counter, lock detector, modulator
    logic        measure, done, run, tick, lost, mash_apply, mash_frac;
    logic [1:0]  length;
    logic [9:0]  count, tick_count;
    logic [4:0]  mash_n;
    logic [19:0] mash_k;
    logic [20:0] mash_m;

    flam_seq #(.HOP_BAND(HOP_BAND)) seq (
        .clk(clk_div), .rst_n(div_rst_n), .cfg_rst_n,
        .auto_recal,
        .cfg_frac, .cfg_n, .cfg_k, .cfg_m, .cfg_q, .cfg_band_force, .cfg_band,
        .cfg_trim_force, .cfg_trim, .cfg_req, .cfg_ack,
        .low, .high,
        .measure, .length, .done, .count, .run, .tick, .locked, .lost,
        .mash_apply, .mash_frac, .mash_n, .mash_k, .mash_m,
        .en_pfd, .close, .band(b), .trim(t), .cal_lo, .cal_mid, .cal_hi,
        .calibrated, .cal_failed, .lost_lock
    );

    flam_count counter (
        .clk_div, .div_rst_n, .ref_clk, .ref_rst_n,
        .measure, .length, .done, .count,
        .run, .tick, .tick_count
    );

    flam_lock lock (
        .clk(clk_div), .rst_n(div_rst_n), .run, .tick, .tick_count, .locked, .lost
    );

    flam_mash mash (
        .clk(clk_div), .rst_n(div_rst_n), .apply(mash_apply), .frac(mash_frac), .n(mash_n),
        .k(mash_k), .m(mash_m), .d
    );

endmodule

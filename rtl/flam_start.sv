// Flam's start-up controller runs on the reference clock, since the divided clock does not exist
// until the ring runs. On enable it turns the analog blocks on, waits 50 cycles for the bias, and
// then watches the divided clock through a heartbeat that toggles every 8 divided cycles. Once
// 16 divided cycles are seen it releases the divided clock's reset. If the heartbeat then stops
// for 64 reference cycles, the divided clock's logic is put back into reset, which opens the loop
// at vmid. The dead clock stays reported until enable is cleared, and the logic is released
// again if 16 divided cycles are seen once more.
module flam_start (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic enable,
    input  logic heartbeat,
    output logic en,
    output logic div_run,
    output logic no_div_clock
);

    localparam int BIAS_CYCLES = 50;
    localparam int DEAD_CYCLES = 64;

    typedef enum logic [1:0] {OFF, BIAS, WAKE, RUN} state_t;

    state_t     state;
    logic [6:0] timer;
    logic       enabled, beat, beat_last, beat_changed;
    logic [1:0] beats;

    flam_sync enable_sync (.clk(ref_clk), .rst_n, .in(enable), .out(enabled));
    flam_sync beat_sync (.clk(ref_clk), .rst_n, .in(heartbeat), .out(beat));

    assign beat_changed = beat != beat_last;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            beat_last    <= 1'b0;
            beats        <= '0;
            en           <= 1'b0;
            div_run      <= 1'b0;
            no_div_clock <= 1'b0;
        end else begin
            beat_last <= beat;

            if (!enabled) begin
                state        <= OFF;
                en           <= 1'b0;
                div_run      <= 1'b0;
                no_div_clock <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        en    <= 1'b1;
                        timer <= 7'(BIAS_CYCLES - 1);
                    end

                    BIAS: begin
                        if (timer == 0) begin
                            state <= WAKE;
                            timer <= 7'(DEAD_CYCLES - 1);
                            beats <= '0;
                        end else begin
                            timer <= timer - 7'd1;
                        end
                    end

                    // Two heartbeat changes are 16 divided cycles
                    WAKE: begin
                        if (beat_changed) begin
                            timer <= 7'(DEAD_CYCLES - 1);
                            beats <= beats + 2'd1;
                            if (beats == 2'd1) begin
                                state   <= RUN;
                                div_run <= 1'b1;
                            end
                        end else if (timer == 0) begin
                            no_div_clock <= 1'b1;
                        end else begin
                            timer <= timer - 7'd1;
                        end
                    end

                    RUN: begin
                        if (beat_changed) begin
                            timer <= 7'(DEAD_CYCLES - 1);
                        end else if (timer == 0) begin
                            state        <= WAKE;
                            timer        <= 7'(DEAD_CYCLES - 1);
                            beats        <= '0;
                            div_run      <= 1'b0;
                            no_div_clock <= 1'b1;
                        end else begin
                            timer <= timer - 7'd1;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule

// Flam's frequency counter counts divided cycles in windows of reference cycles. The window
// edges are launched on ref's falling edge, half a period away from the divided edges of a
// locked loop, and reach the divided clock through a two-flop synchroniser, so both edges of a
// window see the same delay and a count is off by less than one. A measurement is asked for by
// toggling measure: after 4 reference cycles for settling, a gate opens for 32, 64 or 160
// cycles, and the divided edges that see it open are counted. While run is high a second
// engine marks back-to-back windows of 32 cycles for the lock detector.
module flam_count (
    input  logic       clk_div,
    input  logic       div_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,

    input  logic       measure,
    input  logic [1:0] length,
    output logic       done,
    output logic [9:0] count,

    input  logic       run,
    output logic       tick,
    output logic [9:0] tick_count
);

    localparam int SETTLE_CYCLES = 4;
    localparam int LOCK_WINDOW = 32;

    // Window lengths, less one
    function automatic logic [7:0] cycles(input logic [1:0] code);
        case (code)
            2'd0:    return 8'd31;
            2'd1:    return 8'd63;
            default: return 8'd159;
        endcase
    endfunction

    // Reference side, on the falling edge
    logic [1:0] measure_meta, run_meta;
    logic       measure_seen, run_seen, measure_taken;
    logic       gate, mark;
    logic [1:0] phase;
    logic [7:0] timer;
    logic [4:0] mark_timer;

    assign measure_seen = measure_meta[1];
    assign run_seen     = run_meta[1];

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            measure_meta <= '0;
            run_meta     <= '0;
        end else begin
            measure_meta <= {measure_meta[0], measure};
            run_meta     <= {run_meta[0], run};
        end
    end

    localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, OPEN = 2'd2;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            measure_taken <= 1'b0;
            phase         <= IDLE;
            timer         <= '0;
            gate          <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    if (measure_seen != measure_taken) begin
                        measure_taken <= measure_seen;
                        phase         <= SETTLE;
                        timer         <= 8'(SETTLE_CYCLES - 1);
                    end
                end
                SETTLE: begin
                    if (timer == 0) begin
                        phase <= OPEN;
                        gate  <= 1'b1;
                        timer <= cycles(length);
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end
                default: begin
                    if (timer == 0) begin
                        phase <= IDLE;
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end
            endcase
        end
    end

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            mark       <= 1'b0;
            mark_timer <= '0;
        end else if (!run_seen) begin
            mark_timer <= 5'(LOCK_WINDOW - 1);
        end else if (mark_timer == 0) begin
            mark       <= !mark;
            mark_timer <= 5'(LOCK_WINDOW - 1);
        end else begin
            mark_timer <= mark_timer - 5'd1;
        end
    end

    // Divided side
    logic gate_seen, gate_last, mark_seen, mark_last;
    logic armed, counting;
    logic [9:0] edges, window_edges;

    flam_sync gate_sync (.clk(clk_div), .rst_n(div_rst_n), .in(gate), .out(gate_seen));
    flam_sync mark_sync (.clk(clk_div), .rst_n(div_rst_n), .in(mark), .out(mark_seen));

    // A gate counts only if it opened after the request, since one left over from before a
    // reset of the divided clock's logic can still be open when a new request goes out.
    logic measure_last;

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            measure_last <= 1'b0;
            gate_last    <= 1'b0;
            armed        <= 1'b0;
            counting     <= 1'b0;
            edges        <= '0;
            done         <= 1'b0;
            count        <= '0;
        end else begin
            measure_last <= measure;
            gate_last    <= gate_seen;
            done         <= 1'b0;

            if (measure != measure_last) begin
                armed    <= 1'b1;
                counting <= 1'b0;
            end else if (armed && gate_seen && !gate_last) begin
                armed    <= 1'b0;
                counting <= 1'b1;
                edges    <= 10'd1;
            end else if (counting && gate_seen) begin
                if (edges != '1)
                    edges <= edges + 10'd1;
            end else if (counting) begin
                counting <= 1'b0;
                done     <= 1'b1;
                count    <= edges;
            end
        end
    end

    // Lock windows; the first mark after run rises ends a partial window and is not reported
    logic started;

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            mark_last    <= 1'b0;
            started      <= 1'b0;
            window_edges <= '0;
            tick         <= 1'b0;
            tick_count   <= '0;
        end else begin
            mark_last <= mark_seen;
            tick      <= 1'b0;

            if (!run) begin
                started <= 1'b0;
            end else if (mark_seen != mark_last) begin
                started      <= 1'b1;
                tick         <= started;
                tick_count   <= window_edges;
                window_edges <= 10'd1;
            end else if (window_edges != '1) begin
                window_edges <= window_edges + 10'd1;
            end
        end
    end

endmodule

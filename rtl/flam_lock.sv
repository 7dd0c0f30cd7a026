// Flam's lock detector declares lock after 8 windows of 32 reference cycles that each hold
// exactly 32 divided cycles. From then on it keeps the running count error, and lock is lost
// (a one-cycle pulse on lost) once that error reaches two divided cycles either way.
module flam_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       tick,
    input  logic [9:0] tick_count,
    output logic       locked,
    output logic       lost
);

    localparam logic [9:0] WINDOW = 10'd32;
    localparam int CLEAN_WINDOWS = 8;

    logic [2:0]        clean;
    logic signed [5:0] error, error_next;
    logic signed [10:0] difference;

    assign difference = $signed({1'b0, tick_count}) - $signed({1'b0, WINDOW});

    // Saturated running error
    always_comb begin
        if (difference > 11'sd15)
            error_next = error + 6'sd15;
        else if (difference < -11'sd15)
            error_next = error - 6'sd15;
        else
            error_next = error + 6'(difference);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean  <= '0;
            error  <= '0;
            locked <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!run) begin
                clean  <= '0;
                error  <= '0;
                locked <= 1'b0;
            end else if (tick && !locked) begin
                if (tick_count == WINDOW) begin
                    clean <= clean + 3'd1;
                    if (clean == 3'(CLEAN_WINDOWS - 1)) begin
                        locked <= 1'b1;
                        error  <= '0;
                    end
                end else begin
                    clean <= '0;
                end
            end else if (tick) begin
                error <= error_next;
                if (error_next >= 6'sd2 || error_next <= -6'sd2) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                    clean  <= '0;
                end
            end
        end
    end

endmodule

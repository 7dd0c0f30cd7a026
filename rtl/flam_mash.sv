// Flam's MASH 1-1-1 sets the divide ratio d = N + y, whose mean over every period is exactly
// N + K/M. Each stage is an accumulator with the single-bit variable-modulus quantizer of
// Borkowski, "Digital Delta-Sigma Modulation: Variable Modulus and Tonal Behaviour in a
// Fixed-Point Digital Environment" (section 4.3.1), wrapping at M' = M 2^s with input K' = K 2^s,
// where s is the largest shift that keeps M' within 2^20. An apply seeds the first accumulator
// with 1 and clears the others, so that small moduli still give long periods and no strong
// tones. Every stage takes its input, and that input less M', from registers, so each wrap is
// one adder deep, and the carries are realigned before y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3.
//
// The setting is sampled at the rising edge that sees apply high and is scaled and loaded at
// the next edge. d shows the new N from the second edge after the apply edge and the new
// modulated sequence from the fifth. Settings must be valid (N 16..24, 2 <= M <= 2^20, K < M).

module flam_mash (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        apply,
    input  logic        frac,
    input  logic [4:0]  n,
    input  logic [19:0] k,
    input  logic [20:0] m,
    output logic [4:0]  d
);

    localparam logic [4:0]  N_RESET = 5'd16;
    localparam logic [20:0] FULL_SCALE = 21'h100000;

    // A cleared stage input pairs 0 with -2^20, a wrapped sum that is never taken
    localparam logic [21:0] NEVER_WRAPS = -22'sd1048576;

    // 22-bit adder with its Kogge-Stone carry tree written out, so that synthesis keeps it
    // log-depth. A plain + is mapped to a ripple chain of full adders, which alone takes
    // longer than the 1.25 ns cycle at the slow corner.
    function automatic logic [21:0] add22(input logic [21:0] a, input logic [21:0] b,
                                          input logic carry_in);
        logic [21:0] g, p;
        g = (a & b) | {21'b0, (a[0] | b[0]) & carry_in};
        p = a | b;
        g = g | (p & {g[20:0], 1'b0});
        p = p & {p[20:0], 1'b0};
        g = g | (p & {g[19:0], 2'b0});
        p = p & {p[19:0], 2'b0};
        g = g | (p & {g[17:0], 4'b0});
        p = p & {p[17:0], 4'b0};
        g = g | (p & {g[13:0], 8'b0});
        p = p & {p[13:0], 8'b0};
        g = g | (p & {g[5:0], 16'b0});
        return a ^ b ^ {g[20:0], carry_in};
    endfunction

    // Variable-modulus quantizer: {carry, residue}, wrapping once acc + x - M' is not negative
    function automatic logic [20:0] quantize(input logic [19:0] acc, input logic [19:0] x,
                                             input logic [21:0] x_less_m);
        logic [21:0] total, wrapped;
        total = add22({2'b0, acc}, {2'b0, x}, 1'b0);
        wrapped = add22({2'b0, acc}, x_less_m, 1'b0);
        return wrapped[21] ? {1'b0, total[19:0]} : {1'b1, wrapped[19:0]};
    endfunction

    function automatic logic [21:0] less_m(input logic [19:0] value, input logic [20:0] modulus);
        return add22({2'b0, value}, ~{1'b0, modulus}, 1'b1);
    endfunction

    // Leading zeros of m in 21 bits
    logic [4:0] lead;

    always_comb begin
        lead = 5'd0;
        for (int i = 0; i < 21; i++)
            if (m[i]) lead = 5'(20 - i);
    end

    // Setting sampled at apply
    logic        pending;
    logic        frac_taken;
    logic [4:0]  n_taken;
    logic [19:0] k_taken;
    logic [20:0] m_taken;
    logic [4:0]  lead_taken;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending    <= 1'b0;
            frac_taken <= 1'b0;
            n_taken    <= N_RESET;
            k_taken    <= '0;
            m_taken    <= FULL_SCALE;
            lead_taken <= '0;
        end else begin
            pending <= apply;
            if (apply) begin
                frac_taken <= frac;
                n_taken    <= n;
                k_taken    <= k;
                m_taken    <= m;
                lead_taken <= lead;
            end
        end
    end

    // Scaling: shift M up to bit 20, then halve both unless M' came out exactly 2^20
    logic [20:0] m_up, k_up;
    logic        exact;

    assign m_up  = m_taken << lead_taken;
    assign k_up  = {1'b0, k_taken} << lead_taken;
    assign exact = (m_up[19:0] == '0);

    logic        frac_now;
    logic [4:0]  n_now;
    logic [19:0] k_scaled;
    logic [20:0] m_scaled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac_now <= 1'b0;
            n_now    <= N_RESET;
            k_scaled <= '0;
            m_scaled <= FULL_SCALE;
        end else if (pending) begin
            frac_now <= frac_taken;
            n_now    <= n_taken;
            k_scaled <= exact ? k_up[19:0] : k_up[20:1];
            m_scaled <= exact ? m_up : {1'b0, m_up[20:1]};
        end
    end

    // K' - M' for stage 1 settles during the cycle after a load, while the stages wait
    logic [21:0] k_less_m;
    logic        starting;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k_less_m <= NEVER_WRAPS;
            starting <= 1'b0;
        end else begin
            k_less_m <= less_m(k_scaled, m_scaled);
            starting <= pending;
        end
    end

    // Stages, the registered inputs of stages 2 and 3, and the carry lines
    // (c1 is the newest carry of stage 1 and c1_line[i] is c1 z^-(i+1))
    logic [19:0] acc1, acc2, acc3;
    logic [19:0] in2, in3;
    logic [21:0] in2_less_m, in3_less_m;
    logic        c1, c2, c3;
    logic [3:0]  c1_line;
    logic [2:0]  c2_line;
    logic [1:0]  c3_line;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1       <= 20'd1;
            acc2       <= '0;
            acc3       <= '0;
            in2        <= '0;
            in3        <= '0;
            in2_less_m <= NEVER_WRAPS;
            in3_less_m <= NEVER_WRAPS;
            {c1, c2, c3} <= '0;
            c1_line    <= '0;
            c2_line    <= '0;
            c3_line    <= '0;
        end else if (pending) begin
            acc1       <= 20'd1;
            acc2       <= '0;
            acc3       <= '0;
            in2        <= '0;
            in3        <= '0;
            in2_less_m <= NEVER_WRAPS;
            in3_less_m <= NEVER_WRAPS;
            {c1, c2, c3} <= '0;
            c1_line    <= '0;
            c2_line    <= '0;
            c3_line    <= '0;
        end else if (frac_now && !starting) begin
            {c1, acc1} <= quantize(acc1, k_scaled, k_less_m);
            {c2, acc2} <= quantize(acc2, in2, in2_less_m);
            {c3, acc3} <= quantize(acc3, in3, in3_less_m);
            in2        <= acc1;
            in3        <= acc2;
            in2_less_m <= less_m(acc1, m_scaled);
            in3_less_m <= less_m(acc2, m_scaled);
            c1_line    <= {c1_line[2:0], c1};
            c2_line    <= {c2_line[1:0], c2};
            c3_line    <= {c3_line[0], c3};
        end
    end

    // y = c1 z^-4 + (1 - z^-1) c2 z^-2 + (1 - z^-1)^2 c3, -3..+4 in two's complement
    logic [3:0] y;

    assign y = 4'(c1_line[3]) + 4'(c2_line[1]) - 4'(c2_line[2])
             + 4'(c3) - {2'b0, c3_line[0], 1'b0} + 4'(c3_line[1]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            d <= N_RESET;
        else
            d <= frac_now ? n_now + {y[3], y} : n_now;
    end

endmodule

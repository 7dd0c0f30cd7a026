// Reset test of flam_ctrl: the ring is off, so clk_div never moves, while ref and pclk run
`timescale 1ns / 1ps

module flam_ctrl_reset_tb;

    logic        rst_n = 1'b1;
    logic        ref_clk = 1'b0;
    logic        pclk = 1'b0;
    logic        clk_div = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        low = 1'b0, high = 1'b0;

    logic [31:0] prdata;
    logic        pready, pslverr, en, en_pfd, close, cal_lo, cal_mid, cal_hi;
    logic [2:0]  t;
    logic [4:0]  b, d;

    flam_ctrl dut (.*);

    always #2 ref_clk = ~ref_clk;
    always #5 pclk = ~pclk;

    // Every output bit, in one vector
    wire [54:0] outputs = {prdata, pready, pslverr, en, en_pfd, close, t, b, cal_lo, cal_mid,
                           cal_hi, d};

    integer unknown = 0;

    task automatic check(input string when);
        integer bits;
        bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        $display("%s: %0d unknown output bits (%b)", when, bits, outputs);
        unknown += bits;
    endtask

    initial begin
        #13 rst_n = 1'b0;
        #40 check("in reset");

        // Enable through the register port with the divided clock still stopped
        rst_n = 1'b1;
        repeat (4) @(posedge pclk);
        #1 psel = 1'b1; pwrite = 1'b1; paddr = 5'h00; pwdata = 32'd1;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        #1000 check("enabled, no divided clock");

        // Reset again in the middle
        rst_n = 1'b0;
        #20 check("reset while enabled");

        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule

`timescale 1ps/1ps
// Logic of the loop decks. The modulator runs on the divided clock and sets the divider's ratio
// through d. Its setting is applied by a short burst of clocks in the first 0.4 ns, before any
// divided edge, so the loop starts with the modulator already running, as the sequencer leaves
// it after calibration. In the behavioural loop the divider is modelled here too
// (DIVIDER_MODEL = 1): it counts the oscillator's rising edges and takes a new ratio at each
// wrap, which is the rule of the transistor divider (d presented after feedback edge k sets the
// cycle from edge k+1 to edge k+2). Ngspice's Icarus bridge runs one engine a process, so both
// live in this one module.
module flam_loop_logic #(
    parameter int N = 20,
    parameter int K = 1,
    parameter int M = 3,
    parameter bit FRAC = 1,
    parameter bit DIVIDER_MODEL = 0,
    parameter int D_DELAY_PS = 500
) (
    input  logic       vco,
    input  logic       fb_in,
    output logic       fb_out,
    output logic [4:0] d
);

    logic [4:0] ratio_now, d_next;
    logic [4:0] count;
    logic       rst_n, apply, boot_clk;
    logic       clk_div;

    assign clk_div = (DIVIDER_MODEL ? fb_out : fb_in) | boot_clk;

    // reset, then apply the setting and clock it through
    initial begin
        rst_n    = 1'b1;
        apply    = 1'b0;
        boot_clk = 1'b0;
        #5 rst_n = 1'b0;
        #15 rst_n = 1'b1;
        apply = 1'b1;
        repeat (8) begin
            #20 boot_clk = 1'b1;
            #20 boot_clk = 1'b0;
            apply = 1'b0;
        end
    end

    flam_mash modulator (
        .clk  (clk_div),
        .rst_n(rst_n),
        .apply(apply),
        .frac (FRAC[0]),
        .n    (N[4:0]),
        .k    (K[19:0]),
        .m    (M[20:0]),
        .d    (d_next)
    );

    // the logic's output flops launch d a fixed time after the divided edge
    assign #(D_DELAY_PS) d = d_next;

    // divider model, high for the first half of each cycle
    initial begin
        count     = 5'd0;
        ratio_now = N[4:0];
        fb_out    = 1'b0;
    end

    always @(posedge vco)
        if (DIVIDER_MODEL) begin
            if (count >= ratio_now - 5'd1) begin
                count     <= 5'd0;
                ratio_now <= d;
                fb_out    <= 1'b1;
            end else begin
                count <= count + 5'd1;
                if (count + 5'd1 >= ratio_now[4:1]) fb_out <= 1'b0;
            end
        end

endmodule

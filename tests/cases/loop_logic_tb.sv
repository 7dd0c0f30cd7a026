`timescale 1ps/1ps
// The loop decks' logic started with the divided clock high, as a run from a saved state can
// find it, and started low, as a run from power-up does: both must put N on the pins.
module loop_logic_tb;
    logic       vco = 1'b0;
    logic       fb_in;
    logic       fb_out;
    logic [4:0] d;

    flam_loop_logic #(.N(24), .K(0), .M(2), .FRAC(0), .DIVIDER_MODEL(0)) logic_under_test (
        .vco(vco), .fb_in(fb_in), .fb_out(fb_out), .d(d));

    initial begin
        fb_in = `START_HIGH;
        #2000 fb_in = 1'b0;
        repeat (4) begin
            #2000 fb_in = 1'b1;
            #2000 fb_in = 1'b0;
        end
        $display("d=%0d", d);
        $finish;
    end
endmodule

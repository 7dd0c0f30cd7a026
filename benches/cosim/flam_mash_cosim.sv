// flam_mash for ngspice's d_cosim (Icarus), with the channel fixed at compile time
//
// d_cosim lists the ports in declaration order, inputs first and every vector MSB first:
// inputs [clk rst], outputs [d4 d3 d2 d1 d0]. The top module needs a timescale, since d_cosim
// takes its time step from it. Compile with, for example,
//   iverilog -g2012 -s flam_mash_cosim -P flam_mash_cosim.N=16 -o flam_mash_cosim.vvp \
//       benches/cosim/flam_mash_cosim.sv rtl/flam_mash.sv
`timescale 1ps / 1ps

module flam_mash_cosim #(
    parameter int N = 20,
    parameter int K = 1,
    parameter int M = 3,
    parameter bit FRAC = 1'b1
) (
    input  logic       clk,
    input  logic       rst,
    output logic [4:0] d
);

    logic apply, applied;

    // One apply, sampled by flam_mash at the second rising edge after reset
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            apply   <= 1'b0;
            applied <= 1'b0;
        end else begin
            apply   <= !applied;
            applied <= 1'b1;
        end
    end

    flam_mash mash (
        .clk,
        .rst_n(!rst),
        .apply,
        .frac(FRAC),
        .n(5'(N)),
        .k(20'(K)),
        .m(21'(M)),
        .d
    );

endmodule

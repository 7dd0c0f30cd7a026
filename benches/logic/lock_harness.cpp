// flam_ctrl stepped by the lock model, one command a line on stdin, outputs a line on stdout
#include <cstdio>
#include <cstring>
#include <memory>

#include "Vflam_ctrl.h"
#include "verilated.h"

static void report(const Vflam_ctrl& ctrl) {
    std::printf("%u %u %u %u %u %u %u %u %u %u\n", ctrl.en, ctrl.en_pfd, ctrl.close, ctrl.t,
                ctrl.b, ctrl.cal_lo, ctrl.cal_mid, ctrl.cal_hi, ctrl.d, ctrl.prdata);
    std::fflush(stdout);
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    Vflam_ctrl ctrl(context.get());

    ctrl.rst_n = 1;
    ctrl.ref_clk = 0;
    ctrl.clk_div = 0;
    ctrl.pclk = 0;
    ctrl.psel = 0;
    ctrl.penable = 0;
    ctrl.pwrite = 0;
    ctrl.paddr = 0;
    ctrl.pwdata = 0;
    ctrl.low = 0;
    ctrl.high = 0;
    ctrl.eval();

    char name[32];
    unsigned long value;
    while (std::scanf("%31s %lu", name, &value) == 2) {
        // divided clock: one whole cycle, since the logic uses its rising edge only
        if (!std::strcmp(name, "div")) {
            ctrl.clk_div = 0;
            ctrl.eval();
            ctrl.clk_div = 1;
        } else if (!std::strcmp(name, "ref")) {
            ctrl.ref_clk = value;
        } else if (!std::strcmp(name, "pclk")) {
            ctrl.pclk = value;
        } else if (!std::strcmp(name, "rst_n")) {
            ctrl.rst_n = value;
        } else if (!std::strcmp(name, "psel")) {
            ctrl.psel = value;
        } else if (!std::strcmp(name, "penable")) {
            ctrl.penable = value;
        } else if (!std::strcmp(name, "pwrite")) {
            ctrl.pwrite = value;
        } else if (!std::strcmp(name, "paddr")) {
            ctrl.paddr = value;
        } else if (!std::strcmp(name, "pwdata")) {
            ctrl.pwdata = value;
        } else if (!std::strcmp(name, "low")) {
            ctrl.low = value;
        } else if (!std::strcmp(name, "high")) {
            ctrl.high = value;
        } else {
            std::fprintf(stderr, "unknown input %s\n", name);
            return 2;
        }
        ctrl.eval();
        report(ctrl);
    }
    ctrl.final();
    return 0;
}

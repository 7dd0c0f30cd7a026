// Sums flam_mash's d over whole periods, one case a line on stdin: N K M skip cycles
#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vflam_mash.h"
#include "verilated.h"

static void edge(Vflam_mash& mash) {
    mash.clk = 1;
    mash.eval();
    mash.clk = 0;
    mash.eval();
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    Vflam_mash mash(context.get());

    mash.clk = 0;
    mash.rst_n = 0;
    mash.apply = 0;
    mash.eval();
    mash.rst_n = 1;
    mash.eval();
    edge(mash);

    unsigned long n, k, m, skip, cycles;
    while (std::scanf("%lu %lu %lu %lu %lu", &n, &k, &m, &skip, &cycles) == 5) {
        mash.apply = 1;
        mash.frac = 1;
        mash.n = n;
        mash.k = k;
        mash.m = m;
        edge(mash);

        // Scramble the inputs, which flam_mash must ignore until the next apply
        mash.apply = 0;
        mash.n = 31;
        mash.k = 0xfffff;
        mash.m = 3;
        for (unsigned long i = 1; i < skip; i++)
            edge(mash);

        uint64_t sum = 0;
        for (unsigned long i = 0; i < cycles; i++) {
            edge(mash);
            sum += mash.d;
        }
        std::printf("%lu %lu %lu %lu %llu\n", n, k, m, cycles, (unsigned long long)sum);
        std::fflush(stdout);
    }
    mash.final();
    return 0;
}

// Harness of the real-number model: reset, then a toggle of tick for every clock edge

#include <memory>

#include "Vkorsense_model.h"
#include "verilated.h"

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vkorsense_model>(context.get());

    // the initial block reads the parameter file on the first evaluation
    model->tick = 0;
    model->rst_n = 1;
    model->eval();
    model->rst_n = 0;
    model->eval();
    model->rst_n = 1;
    model->eval();

    while (!context->gotFinish()) {
        model->tick = !model->tick;
        model->eval();
    }
    model->final();
    return 0;
}

// d_cosim interface to the Verilated sar_ctrl_cosim model.

#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vsar_ctrl_cosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// WIDTHS OF sar_ctrl_cosim
constexpr unsigned input_width = 3;
constexpr unsigned output_width = 27;

// The context is declared first, so it is destroyed after the model.
struct Instance {
    VerilatedContext context;
    Vsar_ctrl_cosim model{&context, "sar_ctrl_cosim"};
    uint32_t reported = 0;
    bool first_step = true;
};

Instance *instance_of(struct co_info *info)
{
    return static_cast<Instance *>(info->handle);
}

// PORT ORDER
// Port n of the A element is bit (width - 1 - n) of the vector, so the
// element's port lists read in the order of the wrapper's concatenation.
void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    Instance *instance = instance_of(info);

    if (!instance || index >= input_width)
        return;

    // Verilator is two-state, so an unknown input keeps the last level.
    if (value->state == UNKNOWN)
        return;

    const uint32_t mask = 1u << (input_width - 1 - index);

    if (value->state == ONE)
        instance->model.inputs |= mask;
    else
        instance->model.inputs &= ~mask;
}

void step(struct co_info *info)
{
    Instance *instance = instance_of(info);

    if (!instance)
        return;

    instance->model.eval();

    // Report every bit at the first step, because XSPICE starts each output
    // at ZERO and an output that comes up high would otherwise never be sent.
    const uint32_t outputs = instance->model.outputs;
    const uint32_t changed = instance->first_step ? ~0u : outputs ^ instance->reported;

    for (unsigned index = 0; index < output_width; ++index) {
        const uint32_t mask = 1u << (output_width - 1 - index);

        if (!(changed & mask))
            continue;

        Digital_t value = {(outputs & mask) ? ONE : ZERO, STRONG};
        (*info->out_fn)(info, index, &value);
    }

    instance->reported = outputs;
    instance->first_step = false;
}

void cleanup(struct co_info *info)
{
    Instance *instance = instance_of(info);

    if (!instance)
        return;

    instance->model.final();
    delete instance;
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    info->handle = new Instance;
    info->in_count = input_width;
    info->out_count = output_width;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;

    // A model without delays only moves when an input changes.
    info->method = After_input;
}

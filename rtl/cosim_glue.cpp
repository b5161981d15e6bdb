// ============================================================================
// cosim_glue.cpp : d_cosim glue for the Verilated sequencer
// ============================================================================
#include <algorithm>
#include <cstdio>

#include "verilated.h"
#include "Vsequencer.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// ----------------------------------------------------------------------------
// Ports and state
// ----------------------------------------------------------------------------
// d_cosim numbers the bits of each vector from its most significant bit.
constexpr unsigned INPUT_BITS  = 7;    // clk rst_n pk a_ok b_ok zh zl
constexpr unsigned OUTPUT_BITS = 16;   // en1..en5 p4 arms ramps phase[2:0]

const char *const RECORD_FILE = "cosim_glue.txt";

// A report this close before the time that ngspice backs up to may still
// have its event taken back, because events leave after the model's delay.
constexpr double TAKEN_BACK = 1e-9;

struct Glue {
    VerilatedContext context;
    Vsequencer      *model = nullptr;
    unsigned char    reported[OUTPUT_BITS];
    double           last_call = 0.0;     // time handed in at the last step
    double           last_input = 0.0;    // time of the last input taken
    double           last_report = -1.0;  // time of the last output reported
    double           resend_at = -1.0;    // report every output once time reaches this
    bool             input_taken = false;
    unsigned long    steps = 0;
    unsigned long    backups = 0;         // steps that arrived earlier than the last
    unsigned long    resends = 0;         // outputs reported again after a backup
};

void write_record(const Glue &glue)
{
    FILE *file = std::fopen(RECORD_FILE, "w");
    if (!file)
        return;
    std::fprintf(file, "cosim_steps = %lu\ncosim_backups = %lu\ncosim_resends = %lu\n",
                 glue.steps, glue.backups, glue.resends);
    std::fclose(file);
}

// ----------------------------------------------------------------------------
// Input
// ----------------------------------------------------------------------------
void take_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    Glue *glue = static_cast<Glue *>(info->handle);
    if (index >= INPUT_BITS || value->state == UNKNOWN)
        return;
    const unsigned bit = INPUT_BITS - 1 - index;
    if (value->state == ONE)
        glue->model->in = glue->model->in | (1u << bit);
    else
        glue->model->in = glue->model->in & ~(1u << bit);
    glue->input_taken = true;
}

// ----------------------------------------------------------------------------
// Step
// ----------------------------------------------------------------------------
// When ngspice rejects a step after the glue has reported an output, XSPICE
// takes back the output's event and restores its own record of the old value,
// while the model keeps its new state. The time handed in then moves
// backwards, and every output is reported again once time reaches the report
// that was taken back. d_cosim compares the reports with its own record and
// schedules only the outputs that differ.
//
// The sequencer has no delays of its own, so its state is that of the last
// input taken. A step without input or output hands back that time as the
// co-simulation time, so that d_cosim refuses no input which ngspice finds
// again, or finds anew, after a rejected step.
void step(struct co_info *info)
{
    Glue *glue = static_cast<Glue *>(info->handle);
    const double now = info->vtime;

    // A step handed in again at the time of the last one is a repeat too,
    // because d_cosim takes every input of one time in a single step.
    ++glue->steps;
    if (glue->steps > 1 && now <= glue->last_call) {
        ++glue->backups;
        if (glue->last_report > now - TAKEN_BACK) {
            const double report = glue->last_report;
            glue->resend_at = glue->resend_at < 0.0 ? report : std::min(glue->resend_at, report);
        }
        glue->last_input = std::min(glue->last_input, now);
        write_record(*glue);
    }
    glue->last_call = now;
    if (glue->input_taken)
        glue->last_input = now;

    glue->model->eval();

    const bool resend = glue->resend_at >= 0.0 && now >= glue->resend_at;
    bool reported = false;
    for (unsigned index = 0; index < OUTPUT_BITS; ++index) {
        const unsigned bit = OUTPUT_BITS - 1 - index;
        const unsigned char level = (glue->model->out >> bit) & 1u;
        if (resend || level != glue->reported[index]) {
            glue->reported[index] = level;
            Digital_t value = {level ? ONE : ZERO, STRONG};
            (*info->out_fn)(info, index, &value);
            reported = true;
        }
    }
    if (resend) {
        ++glue->resends;
        glue->resend_at = -1.0;
    }
    if (reported)
        glue->last_report = now;

    if (!glue->input_taken && !reported && glue->last_input > 0.0 && glue->last_input < now)
        info->vtime = glue->last_input;
    glue->input_taken = false;
}

void cleanup(struct co_info *info)
{
    Glue *glue = static_cast<Glue *>(info->handle);
    if (!glue)
        return;
    write_record(*glue);
    std::printf("cosim_backups = %lu\n", glue->backups);
    glue->model->final();
    delete glue->model;
    delete glue;
    info->handle = nullptr;
}

}  // namespace

// ----------------------------------------------------------------------------
// Set-up
// ----------------------------------------------------------------------------
extern "C" void Cosim_setup(struct co_info *info)
{
    Glue *glue = new Glue;
    glue->model = new Vsequencer{&glue->context};
    for (unsigned index = 0; index < OUTPUT_BITS; ++index)
        glue->reported[index] = 0;
    write_record(*glue);

    info->handle      = glue;
    info->in_count    = INPUT_BITS;
    info->out_count   = OUTPUT_BITS;
    info->inout_count = 0;
    info->step        = step;
    info->in_fn       = take_input;
    info->cleanup     = cleanup;
    info->method      = After_input;
}

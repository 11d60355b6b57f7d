#include <stdio.h>
#include <stdlib.h>
#include <ucontext.h>

#include "bus.h"
#include "training.h"

#define PROGRAM_STACK_BYTES (256 * 1024)

static ucontext_t bench_context;
static ucontext_t program_context;
static char program_stack[PROGRAM_STACK_BYTES];

static int program_started;
static int program_running;
static int program_status;
static int request_pending;
static int request_write;
static uint32_t request_address;
static uint32_t request_wdata;
static uint32_t response_rdata;

static void program_entry(void)
{
    program_status = training_run();
    program_running = 0;
}

static uint32_t hand_over(int write, uint32_t address, uint32_t wdata)
{
    if (!program_running) {
        fprintf(stderr, "training: register access outside the training program\n");
        abort();
    }
    request_write = write;
    request_address = address;
    request_wdata = wdata;
    request_pending = 1;
    swapcontext(&program_context, &bench_context);
    return response_rdata;
}

uint32_t reg_read(uint32_t address)
{
    return hand_over(0, address, 0);
}

void reg_write(uint32_t address, uint32_t value)
{
    hand_over(1, address, value);
}

// the program starts on the first call, so training_setup and training_level must come before it
int bus_next(int *write, int *address, int *wdata)
{
    if (!program_started) {
        program_started = 1;
        program_running = 1;
        getcontext(&program_context);
        program_context.uc_stack.ss_sp = program_stack;
        program_context.uc_stack.ss_size = sizeof program_stack;
        program_context.uc_link = &bench_context;
        makecontext(&program_context, program_entry, 0);
        swapcontext(&bench_context, &program_context);
    }

    if (request_pending) {
        *write = request_write;
        *address = (int)request_address;
        *wdata = (int)request_wdata;
        return 1;
    }
    return program_status == 0 ? 0 : -1;
}

void bus_complete(int rdata)
{
    if (!request_pending) {
        printf("training: refused = bus completion with no access pending\n");
        fflush(stdout);
        program_status = 1;
        return;
    }
    request_pending = 0;
    response_rdata = (uint32_t)rdata;
    swapcontext(&bench_context, &program_context);
}

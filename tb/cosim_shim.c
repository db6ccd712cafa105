// Icarus Verilog (libvvp) under ngspice's d_cosim, run as a coroutine of ngspice's own thread

#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"
#include "vpi_user.h"

// d_cosim steps the co-simulation at every accepted analog time point. ngspice's own ivlng shim
// keeps vvp in a second thread and hands over with a condition variable, which cost about 50 us of
// CPU a time point on these machines. We keep the same handshake but switch stacks in one thread.
// Each step runs vvp up to SPICE's time and stops early at the first output, as ivlng does, so the
// logic sees the same times.

#define STACK_BYTES (16 << 20)

struct port {
    vpiHandle handle;
    unsigned first;
    unsigned bits;
    int32_t aval, bval;
    int32_t new_aval, new_bval;
    bool pending;
    struct shim *shim;
};

struct shim {
    ucontext_t spice;
    ucontext_t verilog;
    void *stack;
    struct co_info *info;
    void *vvp;
    struct port *ports;
    unsigned inputs;
    unsigned outputs;
    unsigned input_bits;
    unsigned output_bits;
    bool inputs_pending;
    bool outputs_pending;
    bool stopping;
    bool finished;
    double tick;
    double base_time;
    vpiHandle stop_callback;
};

// libvvp's entry points and the VPI calls we make, all looked up in the library d_cosim loaded
static struct {
    void (*add_module_path)(const char *path);
    void (*init)(const char *log, int argc, char *argv[]);
    void (*no_signals)(void);
    void (*load_module)(const char *name);
    int (*run)(const char *design);
    vpiHandle (*register_cb)(p_cb_data data);
    PLI_INT32 (*remove_cb)(vpiHandle handle);
    void (*get_time)(vpiHandle object, p_vpi_time time);
    PLI_INT32 (*get)(PLI_INT32 property, vpiHandle object);
    PLI_BYTE8 *(*get_str)(PLI_INT32 property, vpiHandle object);
    vpiHandle (*iterate)(PLI_INT32 type, vpiHandle reference);
    vpiHandle (*scan)(vpiHandle iterator);
    PLI_INT32 (*free_object)(vpiHandle object);
    vpiHandle (*handle_by_name)(PLI_BYTE8 *name, vpiHandle scope);
    vpiHandle (*put_value)(vpiHandle object, p_vpi_value value, p_vpi_time time, PLI_INT32 flags);
    PLI_INT32 (*control)(PLI_INT32 operation, ...);
} vvp;

// The instance being set up, for the VPI start routine that vvp calls on our stack
static struct shim *starting;

static void fail(const char *message, const char *detail)
{
    fprintf(stderr, "cosim_shim: %s%s%s\n", message, detail ? ": " : "", detail ? detail : "");
    abort();
}

static void to_verilog(struct shim *shim) { swapcontext(&shim->spice, &shim->verilog); }
static void to_spice(struct shim *shim) { swapcontext(&shim->verilog, &shim->spice); }

static double now(struct shim *shim)
{
    s_vpi_time time = { .type = vpiSimTime };

    vvp.get_time(NULL, &time);
    return (double)(((uint64_t)time.high << 32) + time.low) * shim->tick;
}

// Callbacks

static PLI_INT32 advance(p_cb_data data);

// A callback after ticks of vvp time, or at the end of this time step's events when ticks is 0
static vpiHandle schedule(struct shim *shim, uint64_t ticks)
{
    s_vpi_time time = { .type = vpiSimTime, .high = (PLI_UINT32)(ticks >> 32), .low = (PLI_UINT32)ticks };
    s_cb_data data = {
        .reason = ticks ? cbAfterDelay : cbReadWriteSynch, .cb_rtn = advance, .time = &time,
        .user_data = (PLI_BYTE8 *)shim
    };

    return vvp.register_cb(&data);
}

static void apply_inputs(struct shim *shim)
{
    s_vpi_value value = { .format = vpiVectorVal };
    s_vpi_vecval vector;

    if (!shim->inputs_pending)
        return;
    shim->inputs_pending = false;
    for (unsigned index = 0; index < shim->inputs; ++index) {
        struct port *port = shim->ports + index;

        if (!port->pending)
            continue;
        port->pending = false;
        vector.aval = port->aval;
        vector.bval = port->bval;
        value.value.vector = &vector;
        vvp.put_value(port->handle, &value, NULL, vpiNoDelay);
    }
}

// End of an advance: ngspice runs until it wants vvp at a later time. A later time within one vvp
// tick of this one needs no vvp run, so control goes straight back.
static PLI_INT32 advance(p_cb_data data)
{
    struct shim *shim = (struct shim *)data->user_data;
    double time;
    uint64_t ticks;

    shim->stop_callback = NULL;
    for (;;) {
        if (shim->stopping) {
            vvp.control(vpiFinish, 0);
            return 0;
        }
        shim->base_time = shim->info->vtime;
        to_spice(shim);
        apply_inputs(shim);

        time = now(shim);
        if (shim->info->vtime < time)
            continue;
        ticks = (uint64_t)((shim->info->vtime - time) / shim->tick);
        if (ticks > 0) {
            shim->stop_callback = schedule(shim, ticks);
            return 0;
        }
    }
}

// An output changed. The first change in an advance stops vvp at the end of this time step and
// moves ngspice's view of the co-simulation back to now, so d_cosim cuts the analog step there.
static PLI_INT32 output_changed(p_cb_data data)
{
    struct port *port = (struct port *)data->user_data;
    struct shim *shim = port->shim;

    if (shim->stop_callback) {
        vvp.remove_cb(shim->stop_callback);
        shim->stop_callback = NULL;
        schedule(shim, 0);
        shim->info->vtime = now(shim);
        if (shim->info->vtime < shim->base_time)
            shim->info->vtime = shim->base_time;
    }
    port->new_aval = data->value->value.vector->aval;
    port->new_bval = data->value->value.vector->bval;
    port->pending = true;
    shim->outputs_pending = true;
    return 0;
}

// Ports of the top module: inputs start at 0 and every output is watched
static PLI_INT32 start_of_simulation(p_cb_data data)
{
    struct shim *shim = starting;
    static s_vpi_time suppressed = { .type = vpiSuppressTime };
    static s_vpi_value vector = { .format = vpiVectorVal };
    s_vpi_value zero = { .format = vpiIntVal };
    vpiHandle iterator, top, item;
    unsigned count = 0, input = 0, output = 0;

    (void)data;
    shim->tick = pow(10.0, vvp.get(vpiTimePrecision, NULL));
    iterator = vvp.iterate(vpiModule, NULL);
    top = iterator ? vvp.scan(iterator) : NULL;
    if (!top)
        fail("the design has no top module", NULL);
    vvp.free_object(iterator);

    iterator = vvp.iterate(vpiPort, top);
    if (!iterator)
        fail("the top module has no ports", NULL);
    while ((item = vvp.scan(iterator))) {
        PLI_INT32 direction = vvp.get(vpiDirection, item);

        if (direction == vpiInput)
            ++shim->inputs;
        else if (direction == vpiOutput)
            ++shim->outputs;
        else
            fail("only input and output ports are bridged, not", vvp.get_str(vpiName, item));
        ++count;
    }
    shim->ports = calloc(count, sizeof *shim->ports);
    if (!shim->ports)
        fail("no memory for the ports", NULL);

    iterator = vvp.iterate(vpiPort, top);
    while ((item = vvp.scan(iterator))) {
        bool is_input = vvp.get(vpiDirection, item) == vpiInput;
        struct port *port = shim->ports + (is_input ? input++ : shim->inputs + output++);
        PLI_BYTE8 *name = vvp.get_str(vpiName, item);

        port->handle = vvp.handle_by_name(name, top);
        if (!port->handle)
            fail("no variable behind port", name);
        port->bits = (unsigned)vvp.get(vpiSize, item);
        if (port->bits < 1 || port->bits > 32)
            fail("a port is wider than 32 bits", name);
        port->shim = shim;
        if (is_input) {
            port->first = shim->input_bits;
            shim->input_bits += port->bits;
            vvp.put_value(port->handle, &zero, NULL, vpiNoDelay);
        } else {
            s_cb_data watch = {
                .reason = cbValueChange, .cb_rtn = output_changed, .obj = port->handle,
                .time = &suppressed, .value = &vector, .user_data = (PLI_BYTE8 *)port
            };

            port->first = shim->output_bits;
            shim->output_bits += port->bits;
            vvp.register_cb(&watch);
        }
    }

    s_cb_data first = { .user_data = (PLI_BYTE8 *)shim };
    return advance(&first);
}

static void start(void)
{
    static s_vpi_time time = { .type = vpiSimTime };
    s_cb_data data = { .reason = cbStartOfSimulation, .cb_rtn = start_of_simulation, .time = &time };

    vvp.register_cb(&data);
}

void (*vlog_startup_routines[])(void) = { start, NULL };

// d_cosim interface

static void input(struct co_info *info, unsigned bit, Digital_t *value)
{
    struct shim *shim = (struct shim *)info->handle;
    struct port *port = NULL;
    int32_t a, b, mask;

    if (bit >= shim->input_bits)
        return;
    for (unsigned index = shim->inputs; index-- > 0;) {
        if (shim->ports[index].first <= bit) {
            port = shim->ports + index;
            break;
        }
    }

    if (value->state == UNKNOWN) {
        a = 1;
        b = 1;
    } else if (value->strength == HI_IMPEDANCE) {
        a = 0;
        b = 1;
    } else {
        a = value->state == ONE;
        b = 0;
    }

    // d_cosim numbers a vector's bits from its MSB
    mask = (int32_t)(1u << (port->bits - 1 - (bit - port->first)));
    a = a ? port->aval | mask : port->aval & ~mask;
    b = b ? port->bval | mask : port->bval & ~mask;
    if (a != port->aval || b != port->bval) {
        port->aval = a;
        port->bval = b;
        port->pending = true;
        shim->inputs_pending = true;
    }
}

static void step(struct co_info *info)
{
    static Digital_t levels[] = { { ZERO, STRONG }, { ONE, STRONG }, { ZERO, HI_IMPEDANCE }, { UNKNOWN, STRONG } };
    struct shim *shim = (struct shim *)info->handle;

    if (shim->finished)
        return;
    to_verilog(shim);
    if (!shim->outputs_pending)
        return;
    shim->outputs_pending = false;

    for (unsigned index = shim->inputs; index < shim->inputs + shim->outputs; ++index) {
        struct port *port = shim->ports + index;
        uint32_t changed;

        if (!port->pending)
            continue;
        port->pending = false;
        changed = (uint32_t)((port->new_aval ^ port->aval) | (port->new_bval ^ port->bval));
        for (unsigned offset = 0; offset < port->bits; ++offset) {
            uint32_t mask = 1u << (port->bits - 1 - offset);

            if (changed & mask) {
                unsigned level = ((uint32_t)port->new_aval & mask ? 1 : 0) + ((uint32_t)port->new_bval & mask ? 2 : 0);

                info->out_fn(info, port->first + offset, levels + level);
            }
        }
        port->aval = port->new_aval;
        port->bval = port->new_bval;
    }
}

static void cleanup(struct co_info *info)
{
    struct shim *shim = (struct shim *)info->handle;

    if (!shim)
        return;
    shim->stopping = true;
    if (!shim->finished)
        to_verilog(shim);
    free(shim->ports);
    free(shim);
    info->handle = NULL;
}

// vvp on its own stack. vvp_run returns only once the design finishes, and the stack then parks.
static void run(void)
{
    struct shim *shim = starting;
    struct co_info *info = shim->info;
    Dl_info self;
    char module[4096];
    char *dot;

    if (!dladdr((void *)start, &self) || !self.dli_fname)
        fail("cannot find the shim's own file", NULL);
    snprintf(module, sizeof module, "%s", self.dli_fname);
    dot = strrchr(module, '.');
    if (dot && !strcmp(dot, ".vpi"))
        *dot = '\0';

    vvp.add_module_path(".");
    vvp.init(NULL, (int)info->sim_argc, (char **)info->sim_argv);
    vvp.no_signals();
    vvp.load_module(module);
    vvp.run(info->sim_argv[0]);

    shim->finished = true;
    for (;;)
        to_spice(shim);
}

static void *symbol(void *library, const char *name)
{
    void *address = dlsym(library, name);

    if (!address)
        fail("libvvp lacks", name);
    return address;
}

__attribute__((visibility("default"))) void Cosim_setup(struct co_info *info)
{
    struct shim *shim = calloc(1, sizeof *shim);
    const char *library = info->lib_argc > 0 && info->lib_argv[0][0] ? info->lib_argv[0] : "libvvp";

    if (!shim)
        fail("no memory", NULL);
    if (info->sim_argc < 1)
        fail("sim_args must name the .vvp file first", NULL);
    shim->info = info;
    info->handle = shim;

    shim->vvp = info->dlopen_fn(library);
    if (!shim->vvp)
        fail("cannot load", library);
    *(void **)&vvp.add_module_path = symbol(shim->vvp, "vpip_add_module_path");
    *(void **)&vvp.init = symbol(shim->vvp, "vvp_init");
    *(void **)&vvp.no_signals = symbol(shim->vvp, "vvp_no_signals");
    *(void **)&vvp.load_module = symbol(shim->vvp, "vpip_load_module");
    *(void **)&vvp.run = symbol(shim->vvp, "vvp_run");
    *(void **)&vvp.register_cb = symbol(shim->vvp, "vpi_register_cb");
    *(void **)&vvp.remove_cb = symbol(shim->vvp, "vpi_remove_cb");
    *(void **)&vvp.get_time = symbol(shim->vvp, "vpi_get_time");
    *(void **)&vvp.get = symbol(shim->vvp, "vpi_get");
    *(void **)&vvp.get_str = symbol(shim->vvp, "vpi_get_str");
    *(void **)&vvp.iterate = symbol(shim->vvp, "vpi_iterate");
    *(void **)&vvp.scan = symbol(shim->vvp, "vpi_scan");
    *(void **)&vvp.free_object = symbol(shim->vvp, "vpi_free_object");
    *(void **)&vvp.handle_by_name = symbol(shim->vvp, "vpi_handle_by_name");
    *(void **)&vvp.put_value = symbol(shim->vvp, "vpi_put_value");
    *(void **)&vvp.control = symbol(shim->vvp, "vpi_control");

    // vvp runs until its first advance, by which time the ports are known
    shim->stack = malloc(STACK_BYTES);
    if (!shim->stack)
        fail("no memory for vvp's stack", NULL);
    getcontext(&shim->verilog);
    shim->verilog.uc_stack.ss_sp = shim->stack;
    shim->verilog.uc_stack.ss_size = STACK_BYTES;
    shim->verilog.uc_link = NULL;
    makecontext(&shim->verilog, run, 0);
    starting = shim;
    to_verilog(shim);
    if (shim->finished)
        fail("vvp stopped before the simulation started, see its messages above", NULL);

    info->in_count = shim->input_bits;
    info->out_count = shim->output_bits;
    info->inout_count = 0;
    info->cleanup = cleanup;
    info->step = step;
    info->in_fn = input;
    info->method = Normal;
}

// OpenMP run serially. ngspice loads its OSDI devices in an OpenMP parallel region with one task a
// device, and libgomp makes a futex system call at every barrier even with a team of one thread,
// which took a third of the model's CPU time. The logic runs preload this file into ngspice, so
// these replace libgomp's own entry points and every region runs in order on the calling thread.

void GOMP_parallel(void (*function)(void *), void *data, unsigned threads, unsigned flags)
{
    (void)threads;
    (void)flags;
    function(data);
}

bool GOMP_single_start(void) { return true; }

void GOMP_barrier(void) {}

void GOMP_task(void (*function)(void *), void *data, void (*copy)(void *, void *), long size, long align,
               bool if_clause, unsigned flags, void **depend, int priority, void *detach)
{
    (void)if_clause;
    (void)flags;
    (void)depend;
    (void)priority;
    (void)detach;
    if (copy) {
        char *buffer = malloc((size_t)(size + align));
        char *aligned;

        if (!buffer)
            fail("no memory for an OpenMP task", NULL);
        aligned = (char *)(((uintptr_t)buffer + (uintptr_t)align - 1) & ~((uintptr_t)align - 1));
        copy(aligned, data);
        function(aligned);
        free(buffer);
    } else {
        function(data);
    }
}

int omp_get_thread_num(void) { return 0; }

int omp_get_num_threads(void) { return 1; }

void omp_set_num_threads(int threads) { (void)threads; }

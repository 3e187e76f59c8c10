/* The loop model's event loop, kd1s.simulate and the stepping of kd1s.Stepper in C.
   Every sum runs in the order of the Python expression that it copies, and the build
   has no floating-point contraction. */

#include <math.h>
#include <stdint.h>
#include <stdlib.h>
#include <string.h>

enum { READ = -1, SAMPLE = 0, DECIDE = 1, OPEN = 2, CLOSE = 3 };

enum { LAST_INPUT, SINCE_CHANGE, REMAINING, VOLTAGE, PREVIOUS_DIRECT, PREVIOUS_MIRROR, HAS_PREVIOUS,
       DEVIATION_DIRECT, DEVIATION_MIRROR, SCALARS };

enum { PARTIAL_STEP = 0, LINEAR = 1, DONE = 2 };

enum { FINISHED = 0, NO_MATRICES = 1, NO_MEMORY = 2, NO_DECISION = 3 };

/* the layout of struct loop_model, which kd1s checks before a run */
#define LOOP_MODEL_VERSION 1

double branch_current(const double *values, const double *slopes, int points, double start, double step,
                      double voltage);
int substeps(const double *product, int size, double *vector, double pair_rest, const double *curves,
             int points, double start, double step, double direct_gm, double mirror_gm, double linear_input,
             double substep, double settle, double *state);

/* fills e^{A span} (size x size) and its input gain (size x inputs), row-major, and returns 0 */
typedef int (*matrices_source)(double span, double *transition, double *gain);

struct loop_model {
    int paths, size, inputs, branches;
    double period, vcm, vrefn, rin, roff, vref_ohm, clock_high, overdrive_reference;
    /* per path, and by path and bit */
    const double *sample_delay, *window_open, *window_width, *comparator_offset, *regeneration;
    const double *decision_delay, *drive;
    /* x about VCM by the active path's bit */
    const double *assist_level;
    /* rows over the state and then the inputs */
    const double *out1, *out2, *pair;
    /* OTA1's branches, as substeps takes them */
    const double *curves;
    int points;
    double start, step, direct_gm, mirror_gm, linear_input, substep, settle;
    matrices_source matrices;
};

struct event {
    double time;
    int kind, path;
    long sample;
};

struct stepper {
    const struct loop_model *loop;

    /* the matrices by span in femtoseconds, in a table of open addressing */
    long capacity, count;
    int64_t *keys;
    double **blocks;

    int built;
    double last_input;
    int has_deviation;
    double deviation[2];
    double *product, *vector, *next;
    double scalars[SCALARS];
};

int loop_model_version(void)
{
    return LOOP_MODEL_VERSION;
}

static int earlier(const struct event *a, const struct event *b)
{
    if (a->time != b->time)
        return a->time < b->time;
    if (a->kind != b->kind)
        return a->kind < b->kind;
    if (a->path != b->path)
        return a->path < b->path;
    return a->sample < b->sample;
}

static void sift_down(struct event *heap, long count, long index)
{
    struct event moving = heap[index];
    for (;;) {
        long child = 2 * index + 1;
        if (child >= count)
            break;
        if (child + 1 < count && earlier(&heap[child + 1], &heap[child]))
            child++;
        if (!earlier(&heap[child], &moving))
            break;
        heap[index] = heap[child];
        index = child;
    }
    heap[index] = moving;
}

static void push(struct event *heap, long *count, struct event added)
{
    long index = (*count)++;
    while (index > 0) {
        long parent = (index - 1) / 2;
        if (!earlier(&added, &heap[parent]))
            break;
        heap[index] = heap[parent];
        index = parent;
    }
    heap[index] = added;
}

static struct event pop(struct event *heap, long *count)
{
    struct event first = heap[0];
    heap[0] = heap[--*count];
    if (*count > 0)
        sift_down(heap, *count, 0);
    return first;
}

static uint64_t slot_of(int64_t key, long capacity)
{
    uint64_t mixed = (uint64_t)key * 0x9e3779b97f4a7c15u;
    return (mixed >> 17) & (uint64_t)(capacity - 1);
}

static int grow(struct stepper *stepper)
{
    long capacity = stepper->capacity ? 2 * stepper->capacity : 256;
    int64_t *keys = malloc(capacity * sizeof *keys);
    double **blocks = calloc(capacity, sizeof *blocks);
    if (!keys || !blocks) {
        free(keys);
        free(blocks);
        return NO_MEMORY;
    }
    for (long old = 0; old < stepper->capacity; old++) {
        if (!stepper->blocks[old])
            continue;
        uint64_t slot = slot_of(stepper->keys[old], capacity);
        while (blocks[slot])
            slot = (slot + 1) & (uint64_t)(capacity - 1);
        keys[slot] = stepper->keys[old];
        blocks[slot] = stepper->blocks[old];
    }
    free(stepper->keys);
    free(stepper->blocks);
    stepper->keys = keys;
    stepper->blocks = blocks;
    stepper->capacity = capacity;
    return FINISHED;
}

/* Stepper.matrices: the key is Python's round(span * 1e15), half to even, and the
   matrices under a key are those of the first span that met it */
static int matrices(struct stepper *stepper, double span, const double **transition, const double **gain)
{
    const struct loop_model *loop = stepper->loop;
    int64_t key = (int64_t)nearbyint(span * 1e15);
    if (2 * (stepper->count + 1) > stepper->capacity && grow(stepper))
        return NO_MEMORY;
    uint64_t slot = slot_of(key, stepper->capacity);
    while (stepper->blocks[slot] && stepper->keys[slot] != key)
        slot = (slot + 1) & (uint64_t)(stepper->capacity - 1);
    if (!stepper->blocks[slot]) {
        double *block = malloc((size_t)loop->size * (loop->size + loop->inputs) * sizeof *block);
        if (!block)
            return NO_MEMORY;
        if (loop->matrices(span, block, block + loop->size * loop->size)) {
            free(block);
            return NO_MATRICES;
        }
        stepper->keys[slot] = key;
        stepper->blocks[slot] = block;
        stepper->count++;
    }
    *transition = stepper->blocks[slot];
    *gain = stepper->blocks[slot] + loop->size * loop->size;
    return FINISHED;
}

/* Stepper.step, transition @ state + gain @ inputs, into result, which may be state */
static int step(struct stepper *stepper, const double *state, const double *inputs, double span, double *result)
{
    const struct loop_model *loop = stepper->loop;
    const double *transition, *gain;
    int code = matrices(stepper, span, &transition, &gain);
    if (code)
        return code;
    for (int row = 0; row < loop->size; row++) {
        double moved = 0.0, driven = 0.0;
        for (int column = 0; column < loop->size; column++)
            moved += transition[row * loop->size + column] * state[column];
        for (int column = 0; column < loop->inputs; column++)
            driven += gain[row * loop->inputs + column] * inputs[column];
        stepper->next[row] = moved + driven;
    }
    memcpy(result, stepper->next, loop->size * sizeof *result);
    return FINISHED;
}

static double dot(const double *row, const double *vector, int count, int stride)
{
    double sum = 0.0;
    for (int index = 0; index < count; index++)
        sum += row[index] * vector[index * stride];
    return sum;
}

/* a row over the state and then the inputs, as one sum */
static double output(const struct loop_model *loop, const double *row, const double *state, const double *inputs)
{
    double sum = dot(row, state, loop->size, 1);
    for (int index = 0; index < loop->inputs; index++)
        sum += row[loop->size + index] * inputs[index];
    return sum;
}

static void deviation(const struct loop_model *loop, double voltage, double *direct, double *mirror)
{
    const double *curves = loop->curves;
    int points = loop->points;
    *direct = branch_current(curves, curves + points, points, loop->start, loop->step, voltage)
              - loop->direct_gm * voltage;
    *mirror = branch_current(curves + 2 * points, curves + 3 * points, points, loop->start, loop->step, voltage)
              - loop->mirror_gm * voltage;
}

/* Stepper.advance on state in place */
static int advance(struct stepper *stepper, double *state, double *inputs, double span, double since_change)
{
    const struct loop_model *loop = stepper->loop;
    if (!loop->branches)
        return step(stepper, state, inputs, span, state);

    int size = loop->size, columns = size + 3;
    int direct = loop->paths + 2, mirror = loop->paths + 3;
    const double *pair = loop->pair;
    double held[2] = { inputs[direct], inputs[mirror] };
    inputs[direct] = inputs[mirror] = 0.0;
    double pair_rest = dot(pair + size, inputs, loop->inputs, 1);
    const double *transition, *gain;
    int code = matrices(stepper, loop->substep, &transition, &gain);
    if (code)
        return code;

    double *product = stepper->product, *vector = stepper->vector;
    if (!stepper->built) {
        /* the sub-step's rows, and below them the pair's input from the new state */
        for (int row = 0; row < size; row++) {
            for (int column = 0; column < size; column++)
                product[row * columns + column] = transition[row * size + column];
            product[row * columns + size] = gain[row * loop->inputs + direct];
            product[row * columns + size + 1] = gain[row * loop->inputs + mirror];
            product[row * columns + size + 2] = 0.0;
        }
        for (int column = 0; column < columns; column++)
            product[size * columns + column] = dot(pair, product + column, size, columns);
        stepper->built = 1;
    }
    for (int row = 0; row < size; row++)
        product[row * columns + size + 2] = dot(gain + row * loop->inputs, inputs, loop->inputs, 1);
    product[size * columns + size + 2] = dot(pair, product + size + 2, size, columns);
    memcpy(vector, state, size * sizeof *vector);
    vector[size + 2] = 1.0;

    double *scalars = stepper->scalars;
    double voltage = dot(pair, state, size, 1) + pair_rest;
    double remaining = span;
    int has_previous = stepper->has_deviation;
    double previous[2] = { stepper->deviation[0], stepper->deviation[1] };
    while (remaining > 0) {
        scalars[LAST_INPUT] = stepper->last_input;
        scalars[SINCE_CHANGE] = since_change;
        scalars[REMAINING] = remaining;
        scalars[VOLTAGE] = voltage;
        scalars[PREVIOUS_DIRECT] = has_previous ? previous[0] : 0.0;
        scalars[PREVIOUS_MIRROR] = has_previous ? previous[1] : 0.0;
        scalars[HAS_PREVIOUS] = has_previous;
        int result = substeps(product, size, vector, pair_rest, loop->curves, loop->points, loop->start,
                              loop->step, loop->direct_gm, loop->mirror_gm, loop->linear_input, loop->substep,
                              loop->settle, scalars);
        if (scalars[REMAINING] != remaining) {
            held[0] = vector[size];
            held[1] = vector[size + 1];
            remaining = scalars[REMAINING];
            since_change = scalars[SINCE_CHANGE];
            voltage = scalars[VOLTAGE];
            stepper->last_input = scalars[LAST_INPUT];
            previous[0] = stepper->deviation[0] = scalars[PREVIOUS_DIRECT];
            previous[1] = stepper->deviation[1] = scalars[PREVIOUS_MIRROR];
            has_previous = stepper->has_deviation = 1;
        }
        if (result == DONE)
            break;
        if (result == LINEAR) {
            inputs[direct] = scalars[DEVIATION_DIRECT];
            inputs[mirror] = scalars[DEVIATION_MIRROR];
            stepper->has_deviation = 0;
            return step(stepper, vector, inputs, remaining, state);
        }

        /* the last, shorter sub-step of the span */
        double now[2];
        deviation(loop, voltage, &now[0], &now[1]);
        double bound = stepper->last_input < loop->linear_input ? stepper->last_input : loop->linear_input;
        if (since_change >= loop->settle && fabs(voltage) <= bound) {
            inputs[direct] = now[0];
            inputs[mirror] = now[1];
            stepper->has_deviation = 0;
            return step(stepper, vector, inputs, remaining, state);
        }
        stepper->last_input = fabs(voltage);
        if (has_previous) {
            held[0] = 1.5 * now[0] - 0.5 * previous[0];
            held[1] = 1.5 * now[1] - 0.5 * previous[1];
        } else {
            held[0] = now[0];
            held[1] = now[1];
        }
        inputs[direct] = held[0];
        inputs[mirror] = held[1];
        code = step(stepper, vector, inputs, remaining, vector);
        if (code)
            return code;
        inputs[direct] = inputs[mirror] = 0.0;
        voltage = dot(pair, vector, size, 1) + pair_rest;
        since_change += remaining;
        remaining = 0.0;
        previous[0] = stepper->deviation[0] = now[0];
        previous[1] = stepper->deviation[1] = now[1];
        has_previous = stepper->has_deviation = 1;
    }
    inputs[direct] = held[0];
    inputs[mirror] = held[1];
    memcpy(state, vector, size * sizeof *state);
    return FINISHED;
}

static double decision_time(const struct loop_model *loop, int path, double overdrive)
{
    if (overdrive == 0.0)
        return INFINITY;
    int bit = overdrive > 0;
    double delay = loop->decision_delay[2 * path + bit] + loop->regeneration[path] * log(loop->overdrive_reference / fabs(overdrive));
    /* python's max(0.0, delay), which keeps 0.0 for a delay that is not a number */
    return delay > 0.0 ? delay : 0.0;
}

/* kd1s.simulate: bits (samples + paths long) and ranges (out1's low and high, then out2's) are
   written, and sampled, where reading, takes out2 ahead of each sample (read_count of them).
   state is the start and is overwritten. */
int simulate_loop(const struct loop_model *loop, long samples, const double *rails, long rail_count,
                  const signed char *forced, int reading, double ahead, double *state, signed char *bits,
                  double *sampled, long *read_count, double *ranges)
{
    int paths = loop->paths;
    double period = loop->period;
    long total = samples + paths;
    long count = 0;
    int code = NO_MEMORY;
    struct stepper stepper = { .loop = loop, .last_input = INFINITY };
    struct event *heap = malloc((size_t)total * 5 * sizeof *heap);
    double *inputs = calloc(loop->inputs, sizeof *inputs);
    int *active = calloc(paths, sizeof *active);
    int *held = calloc(paths, sizeof *held);
    int *pending_bit = calloc(paths, sizeof *pending_bit);
    long *pending_sample = malloc(paths * sizeof *pending_sample);
    stepper.product = malloc((size_t)(loop->size + 1) * (loop->size + 3) * sizeof *stepper.product);
    stepper.vector = calloc(loop->size + 3, sizeof *stepper.vector);
    stepper.next = malloc(loop->size * sizeof *stepper.next);
    if (!heap || !inputs || !active || !held || !pending_bit || !pending_sample || !stepper.product
        || !stepper.vector || !stepper.next)
        goto finish;

    for (long n = 0; n < total; n++) {
        int path = (int)(n % paths);
        double base = n * period;
        heap[count++] = (struct event){ base + loop->sample_delay[path], SAMPLE, path, n };
        if (reading)
            heap[count++] = (struct event){ base + loop->sample_delay[path] - ahead, READ, path, n };
        heap[count++] = (struct event){ base + loop->window_open[path], OPEN, path, n };
        heap[count++] = (struct event){ base + loop->window_open[path] + loop->window_width[path], CLOSE, path, n };
    }
    for (long index = count / 2 - 1; index >= 0; index--)
        sift_down(heap, count, index);
    for (int path = 0; path < paths; path++)
        pending_sample[path] = -1;
    memset(bits, 0, total);

    inputs[paths + 1] = 1.0;
    double changed = -INFINITY, time = 0.0;
    ranges[0] = ranges[1] = ranges[2] = ranges[3] = 0.0;
    *read_count = 0;
    code = FINISHED;
    while (count > 0) {
        struct event event = pop(heap, &count);
        if (event.sample >= samples)
            break;
        int path = event.path;
        double when = event.time, span = when - time;
        if (span > 0) {
            long slot = (long)(0.5 * (when + time) / period);
            if (slot > rail_count - 1)
                slot = rail_count - 1;
            double vrefn = loop->vrefn;
            if (loop->vref_ohm > 0) {
                /* vrefn's source carries roff's current and the open vrefn windows */
                double open = 0.0;
                for (int k = 0; k < paths; k++)
                    if (active[k] && inputs[1 + k] < 0)
                        open += inputs[1 + k];
                vrefn += loop->vref_ohm * ((loop->vcm - loop->vrefn) / loop->roff - open);
            }
            inputs[0] = (rails[slot] - loop->vcm) / loop->rin + (vrefn - loop->vcm) / loop->roff;
            code = advance(&stepper, state, inputs, span, time - changed);
            if (code)
                break;
            time = when;
        }
        double out1 = output(loop, loop->out1, state, inputs), out2 = output(loop, loop->out2, state, inputs);
        if (out1 < ranges[0])
            ranges[0] = out1;
        if (out1 > ranges[1])
            ranges[1] = out1;
        if (out2 < ranges[2])
            ranges[2] = out2;
        if (out2 > ranges[3])
            ranges[3] = out2;

        if (event.kind == READ) {
            sampled[(*read_count)++] = out2;
        } else if (event.kind == SAMPLE && forced) {
            held[path] = bits[event.sample] = forced[event.sample];
        } else if (event.kind == SAMPLE) {
            double overdrive = out2 - loop->comparator_offset[path];
            int bit = overdrive > 0;
            double decided = when + decision_time(loop, path, overdrive);
            double opens = event.sample * period + loop->window_open[path];
            if (decided > when + loop->clock_high) {
                /* the comparator resets undecided, so its latch keeps the path's last bit */
                pending_sample[path] = -1;
            } else if (decided <= opens) {
                held[path] = bit;
            } else {
                pending_bit[path] = bit;
                pending_sample[path] = event.sample;
                if (decided < opens + loop->window_width[path])
                    push(heap, &count, (struct event){ decided, DECIDE, path, event.sample });
            }
            bits[event.sample] = held[path];
        } else if (event.kind == DECIDE) {
            if (pending_sample[path] < 0) {
                code = NO_DECISION;
                break;
            }
            held[path] = pending_bit[path];
            bits[pending_sample[path]] = pending_bit[path];
            inputs[1 + path] = loop->drive[2 * path + held[path]];
            if (loop->branches)
                inputs[paths + 4] = loop->assist_level[held[path]];
            changed = when;
        } else if (event.kind == OPEN) {
            active[path] = 1;
            inputs[1 + path] = loop->drive[2 * path + held[path]];
            if (loop->branches)
                inputs[paths + 4] = loop->assist_level[held[path]];
            changed = when;
        } else {
            active[path] = 0;
            inputs[1 + path] = 0.0;
            pending_sample[path] = -1;
            changed = when;
        }
    }

finish:
    for (long slot = 0; slot < stepper.capacity; slot++)
        free(stepper.blocks[slot]);
    free(stepper.keys);
    free(stepper.blocks);
    free(stepper.product);
    free(stepper.vector);
    free(stepper.next);
    free(heap);
    free(inputs);
    free(active);
    free(held);
    free(pending_bit);
    free(pending_sample);
    return code;
}

/* Time stepping of the sampled SOSDM model: the linear loop filter is stepped
 * exactly with a zero-order hold on its inputs, comparator toggles are timed by
 * interpolation inside a step, and the delays after the comparator are events
 * with exact times. Built by model/sosdm.py; everything is in clock periods. */

#include <math.h>
#include <stdint.h>

#define QUEUE 256
#define MAXSTATE 8

typedef struct {
    int states;
    int substeps;
    const double *ad;
    const double *bx;
    const double *by;
    const double *c;
    double hysteresis;
    double comparator_delay;
    double rc_tau;
    double detector_delay;
    double dac_offset;
    double clocked;
    double tone_amplitude;
    double tone_frequency;
    double noise_sigma;
} loop_t;

typedef struct {
    double time[QUEUE];
    int value[QUEUE];
    int head, count;
} queue_t;

static int push(queue_t *q, double time, int value)
{
    if (q->count == QUEUE)
        return 1;
    int slot = (q->head + q->count) % QUEUE;
    q->time[slot] = time;
    q->value[slot] = value;
    q->count++;
    return 0;
}

static void pop(queue_t *q)
{
    q->head = (q->head + 1) % QUEUE;
    q->count--;
}

/* splitmix64 seeding and xoshiro256+ */
static uint64_t splitmix(uint64_t *x)
{
    uint64_t z = (*x += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

typedef struct {
    uint64_t s[4];
    int cached;
    double spare;
} rng_t;

static void seed_rng(rng_t *r, uint64_t seed)
{
    for (int i = 0; i < 4; i++)
        r->s[i] = splitmix(&seed);
    r->cached = 0;
}

static uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

static double uniform(rng_t *r)
{
    uint64_t *s = r->s;
    uint64_t result = s[0] + s[3];
    uint64_t t = s[1] << 17;
    s[2] ^= s[0];
    s[3] ^= s[1];
    s[1] ^= s[2];
    s[0] ^= s[3];
    s[2] ^= t;
    s[3] = rotl(s[3], 45);
    return ((result >> 11) + 0.5) * 0x1.0p-53;
}

static double gauss(rng_t *r)
{
    if (r->cached) {
        r->cached = 0;
        return r->spare;
    }
    double radius = sqrt(-2.0 * log(uniform(r)));
    double angle = 2.0 * M_PI * uniform(r);
    r->spare = radius * sin(angle);
    r->cached = 1;
    return radius * cos(angle);
}

/* RC delay element and crossing detector */
typedef struct {
    double t0, r0;
    int input, output;
    double crossing;
} element_t;

static double element_value(const loop_t *p, const element_t *e, double t)
{
    return e->input + (e->r0 - e->input) * exp(-(t - e->t0) / p->rc_tau);
}

/* Move every event at or before `limit` through the element to the
 * detector's queue, and the detector's queue into d. */
static int settle_events(const loop_t *p, queue_t *arrive, element_t *e, queue_t *detect, int *d,
                         double limit)
{
    for (;;) {
        double ta = arrive->count ? arrive->time[arrive->head] : INFINITY;
        double tc = e->crossing;
        if (ta > limit && tc > limit)
            break;
        if (tc <= ta) {
            e->output = e->input;
            e->crossing = INFINITY;
            if (push(detect, tc + p->detector_delay, e->output))
                return 1;
            continue;
        }
        int value = arrive->value[arrive->head];
        pop(arrive);
        if (p->rc_tau <= 0) {
            if (value != e->output) {
                e->output = value;
                if (push(detect, ta + p->detector_delay, value))
                    return 1;
            }
            e->input = value;
            continue;
        }
        double r = element_value(p, e, ta);
        e->t0 = ta;
        e->r0 = r;
        e->input = value;
        if (r * value < 0 || (r == 0 && value != e->output))
            e->crossing = ta + p->rc_tau * log(1.0 - r / value);
        else
            e->crossing = INFINITY;
    }
    while (detect->count && detect->time[detect->head] <= limit) {
        *d = detect->value[detect->head];
        pop(detect);
    }
    return 0;
}

/* One run.
 * start: states..., comparator, element value, element input, detector, dac
 * bits: cycles values of +-1, the DAC level from each clock's DAC edge on
 * peak: largest |state| from cycle `settle` on
 * toggles: comparator toggle times, up to `capacity`; *toggled counts all
 * final: the state at the end, laid out as `start`, with every event still
 * on its way through the delays dropped
 * Returns 0, or 1 when an event queue overflows. */
int sosdm_run(const loop_t *p, int cycles, int settle, const double *start, double dc, double phase,
              uint64_t seed, const int8_t *forced, int8_t *bits, double *peak, double *toggles,
              int capacity, int *toggled, double *final)
{
    int n_states = p->states;
    double s[MAXSTATE], next[MAXSTATE];
    for (int i = 0; i < n_states; i++) {
        s[i] = start[i];
        peak[i] = 0;
    }
    int comparator = start[n_states] >= 0 ? 1 : -1;
    element_t e;
    e.t0 = p->dac_offset;
    e.r0 = start[n_states + 1];
    e.input = start[n_states + 2] >= 0 ? 1 : -1;
    e.output = e.r0 >= 0 ? 1 : -1;
    e.crossing = INFINITY;
    if (p->rc_tau > 0 && e.r0 * e.input < 0)
        e.crossing = e.t0 + p->rc_tau * log(1.0 - e.r0 / e.input);
    else if (p->rc_tau <= 0)
        e.output = e.input;
    int d = start[n_states + 3] >= 0 ? 1 : -1;
    int first = start[n_states + 4] >= 0 ? 1 : -1;

    queue_t arrive = {.head = 0, .count = 0}, detect = {.head = 0, .count = 0};
    rng_t rng;
    seed_rng(&rng, seed);
    *toggled = 0;

    double step = 1.0 / p->substeps;
    double half = 0.5 * p->hysteresis;
    double w = 2.0 * M_PI * p->tone_frequency;
    double c_old = 0;
    for (int i = 0; i < n_states; i++)
        c_old += p->c[i] * s[i];

    for (int n = 0; n < cycles; n++) {
        double sample = n - p->clocked;
        if (settle_events(p, &arrive, &e, &detect, &d, sample))
            return 1;
        int y = sample < 0 ? first : d;
        if (forced)
            y = forced[n];
        bits[n] = (int8_t)y;

        double t = n + p->dac_offset;
        for (int k = 0; k < p->substeps; k++, t += step) {
            double x = dc;
            if (p->tone_amplitude != 0)
                x += p->tone_amplitude * sin(w * (t + 0.5 * step) + phase);
            if (p->noise_sigma != 0)
                x += p->noise_sigma * gauss(&rng);
            for (int i = 0; i < n_states; i++) {
                double sum = p->bx[i] * x + p->by[i] * y;
                const double *row = p->ad + i * n_states;
                for (int j = 0; j < n_states; j++)
                    sum += row[j] * s[j];
                next[i] = sum;
            }
            double c_new = 0;
            for (int i = 0; i < n_states; i++) {
                s[i] = next[i];
                c_new += p->c[i] * s[i];
            }

            double threshold = comparator > 0 ? -half : half;
            if ((comparator > 0 && c_new < threshold) || (comparator < 0 && c_new > threshold)) {
                double fraction = 0;
                if ((comparator > 0 && c_old >= threshold) || (comparator < 0 && c_old <= threshold))
                    fraction = (c_old - threshold) / (c_old - c_new);
                double when = t + fraction * step;
                comparator = -comparator;
                if (push(&arrive, when + p->comparator_delay, comparator))
                    return 1;
                if (*toggled < capacity)
                    toggles[*toggled] = when;
                (*toggled)++;
            }
            c_old = c_new;
        }
        if (n >= settle)
            for (int i = 0; i < n_states; i++)
                if (fabs(s[i]) > peak[i])
                    peak[i] = fabs(s[i]);
    }

    double end = cycles + p->dac_offset;
    for (int i = 0; i < n_states; i++)
        final[i] = s[i];
    final[n_states] = comparator;
    final[n_states + 1] = p->rc_tau > 0 ? element_value(p, &e, end) : e.input;
    final[n_states + 2] = e.input;
    final[n_states + 3] = d;
    final[n_states + 4] = bits[cycles - 1];
    return 0;
}

/* The event loop of model/events.py in C, for the long spur runs. Every expression follows the
   Python one term by term and in the same order, and it must be built with -ffp-contract=off,
   so that a run gives the same numbers to the last bit as the Python loop. */
#include <math.h>

#define SERIES_LIMIT 1e-4
#define NEWTON_STEPS 60

typedef struct {
    double values[3];
    double beta[3];
    double vtune_row[3];
    double vctrl_row[3];
    double f_offset;
    double kvco;
} plant_t;

typedef struct {
    const double *grid;
    const double *up;
    const double *dn;
    long points;
    double sink_current;
    double sink_width;
    double leakage;
    double reset_pulse;
} pump_t;

/* modes and ring cycles after h seconds at a constant current: out = (q0, q1, q2, theta) */
static void step(const plant_t *p, const double q[3], double theta, double current, double h,
                 double out[4]) {
    double area = 0.0;
    for (int mode = 0; mode < 3; mode++) {
        double value = p->values[mode];
        double z = value * h;
        double growth, first, second;
        if (fabs(z) < SERIES_LIMIT) {
            growth = exp(z);
            first = h * (1.0 + z / 2.0 + z * z / 6.0);
            second = h * h * (0.5 + z / 6.0 + z * z / 24.0);
        } else {
            double change = expm1(z);
            growth = change + 1.0;
            first = change / value;
            second = (change - z) / (value * value);
        }
        double drive = p->beta[mode] * current;
        out[mode] = growth * q[mode] + drive * first;
        area += p->vtune_row[mode] * (q[mode] * first + drive * second);
    }
    out[3] = theta + p->f_offset * h + p->kvco * area;
}

static double frequency(const plant_t *p, const double q[3]) {
    return p->f_offset + p->kvco * (p->vtune_row[0] * q[0] + p->vtune_row[1] * q[1]
                                    + p->vtune_row[2] * q[2]);
}

/* 1 and the time and state where theta reaches target within limit, else 0 and the state at
   limit */
static int crossing(const plant_t *p, const double q[3], double theta, double current,
                    double target, double limit, double *at, double out[4]) {
    step(p, q, theta, current, limit, out);
    if (out[3] < target)
        return 0;
    double low = 0.0, high = limit;
    double rate = frequency(p, q);
    double guess = (target - theta) / (1.0 > rate ? 1.0 : rate);
    double h = guess > 0.0 ? guess : 0.0;
    if (!(h < limit))
        h = limit;
    for (int iteration = 0; iteration < NEWTON_STEPS; iteration++) {
        step(p, q, theta, current, h, out);
        double miss = out[3] - target;
        if (miss < 0)
            low = h;
        else
            high = h;
        if (fabs(miss) < 1e-10) {
            *at = h;
            return 1;
        }
        double slope = frequency(p, out);
        if (slope > 0) {
            double next = h - miss / slope;
            h = (low < next && next < high) ? next : (low + high) / 2.0;
        } else {
            h = (low + high) / 2.0;
        }
    }
    step(p, q, theta, current, h, out);
    *at = h;
    return 1;
}

/* the pump's currents at vctrl, linear between grid points and held beyond the ends */
static void currents(const pump_t *pump, double vctrl, double *up, double *dn) {
    long last = pump->points - 1;
    if (vctrl <= pump->grid[0]) {
        *up = pump->up[0];
        *dn = pump->dn[0];
        return;
    }
    if (vctrl >= pump->grid[last]) {
        *up = pump->up[last];
        *dn = pump->dn[last];
        return;
    }
    long low = 0, high = pump->points;
    while (low < high) {
        long middle = (low + high) / 2;
        if (vctrl < pump->grid[middle])
            high = middle;
        else
            low = middle + 1;
    }
    long index = low - 1;
    double share = (vctrl - pump->grid[index]) / (pump->grid[index + 1] - pump->grid[index]);
    *up = pump->up[index] + share * (pump->up[index + 1] - pump->up[index]);
    *dn = pump->dn[index] + share * (pump->dn[index + 1] - pump->dn[index]);
}

/* Runs count reference cycles. An edge the divider never gave stays NaN. */
void flam_simulate(const plant_t *p, const pump_t *pump, long count, const double *targets,
                  const double *ref_times, double period, double time, double theta,
                  const double *q_start, double *fb_times, double *theta_at_ref,
                  double *vtune_at_ref) {
    double q[3] = {q_start[0], q_start[1], q_start[2]};
    double out[4];
    long next_fb = 0, next_ref = 0;
    int up = 0, dn = 0, sink = 0;
    double reset_at = INFINITY, sink_end = INFINITY;

    for (long k = 0; k < count; k++) {
        fb_times[k] = NAN;
        theta_at_ref[k] = NAN;
        vtune_at_ref[k] = NAN;
    }

    while (next_ref < count || next_fb < count) {
        double ref_at = next_ref < count ? ref_times[next_ref] : INFINITY;
        double stop = ref_at;
        if (reset_at < stop)
            stop = reset_at;
        if (sink_end < stop)
            stop = sink_end;
        if (stop == INFINITY)
            stop = time + period;
        double up_current, dn_current;
        currents(pump, p->vctrl_row[0] * q[0] + p->vctrl_row[1] * q[1] + p->vctrl_row[2] * q[2],
                 &up_current, &dn_current);
        double current = (double)up * up_current - (double)dn * dn_current
                         - (double)sink * pump->sink_current + pump->leakage;
        double span = stop - time;
        int found = 0, stepped = 0;
        double fb_at = 0.0;
        if (next_fb < count && span > 0) {
            found = crossing(p, q, theta, current, targets[next_fb], span, &fb_at, out);
            stepped = 1;
        } else if (next_fb < count && theta >= targets[next_fb]) {
            found = 1;
            fb_at = 0.0;
            step(p, q, theta, current, 0.0, out);
            stepped = 1;
        }
        if (found) {
            q[0] = out[0];
            q[1] = out[1];
            q[2] = out[2];
            time += fb_at;
            theta = targets[next_fb];
            fb_times[next_fb] = time;
            next_fb++;
            if (reset_at == INFINITY)
                dn = 1;
            if (up && dn && reset_at == INFINITY)
                reset_at = time + pump->reset_pulse;
            continue;
        }
        if (!stepped)
            step(p, q, theta, current, span, out);
        q[0] = out[0];
        q[1] = out[1];
        q[2] = out[2];
        theta = out[3];
        time = stop;
        if (time == reset_at) {
            up = dn = 0;
            reset_at = INFINITY;
        }
        if (time == sink_end) {
            sink = 0;
            sink_end = INFINITY;
        }
        if (next_ref < count && time == ref_at) {
            theta_at_ref[next_ref] = theta;
            vtune_at_ref[next_ref] = p->vtune_row[0] * q[0] + p->vtune_row[1] * q[1]
                                     + p->vtune_row[2] * q[2];
            next_ref++;
            if (reset_at == INFINITY)
                up = 1;
            if (pump->sink_width > 0) {
                sink = 1;
                sink_end = time + pump->sink_width;
            }
            if (up && dn && reset_at == INFINITY)
                reset_at = time + pump->reset_pulse;
        }
        if (next_ref >= count && time > ref_times[count - 1] + 3 * period)
            break;
    }
}

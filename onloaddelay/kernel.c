/* Compiled kernels of the calculator */

#include <math.h>
#include <stdlib.h>
#include <string.h>

enum { DONE = 0, NEWTON_FAILED = 1, STEP_LIMIT = 2, SINGULAR = 3, NO_MEMORY = 4 };

/* Bilinear tables of many stages, each stage with its own grid; a row holds a, b, c, d of each table */
typedef struct {
    const double *array;
    int width;
    const int *base;
    const double *start_in, *scale_in, *start_out, *scale_out;
    const int *cells_in, *cells_out;
    int hold;
} Tables;

typedef struct {
    int count, size, stages, driver_stages;
    const double *capacitance, *conductance;
    const int *inputs, *outputs;
    Tables current, capacitances;

    /* charge receivers: node of each, and each edge's curve as offset and length into volts and values */
    int charges;
    const int *charge_nodes, *curve_offsets, *curve_lengths;
    const double *curve_volts, *curve_values;

    const double *start_level, *end_level, *state;
    double ramp;
    int watched_count;
    const int *watched;
    const double *levels, *sign;

    double tolerance, vdd, first_step, least_step, growth, shrink, error_weight;
    double newton_volts, newton_stride;
    int newton_limit, step_limit;

    double *crossed, *failed_time;
    int *steps, *outside;

    /* the pin's waveform of each edge: up to trace_limit (time, volts) pairs, and how many were kept */
    int trace_limit;
    double *trace;
    int *trace_count;
} Pass;

/* Look up one stage's tables: values and their derivatives by input and output voltage */
static void lookup(const Tables *tables, int stage, double level_in, double level_out, int count,
                   double *value, double *value_in, double *value_out)
{
    double x = (level_in - tables->start_in[stage]) * tables->scale_in[stage];
    double y = (level_out - tables->start_out[stage]) * tables->scale_out[stage];
    int last_in = tables->cells_in[stage] - 1, last_out = tables->cells_out[stage] - 1;
    double i = floor(x), j = floor(y);
    if (i < 0) i = 0;
    if (i > last_in) i = last_in;
    if (j < 0) j = 0;
    if (j > last_out) j = last_out;
    double u = x - i, w = y - j;
    double scale_u = tables->scale_in[stage], scale_w = tables->scale_out[stage];

    /* hold the edge value past the table */
    if (tables->hold) {
        if (u < 0 || u > 1) { u = u < 0 ? 0 : 1; scale_u = 0; }
        if (w < 0 || w > 1) { w = w < 0 ? 0 : 1; scale_w = 0; }
    }
    const double *row = tables->array + (size_t)(tables->base[stage] + (int)i * tables->cells_out[stage] + (int)j) * tables->width;
    for (int k = 0; k < count; k++) {
        double a = row[4 * k], b = row[4 * k + 1], c = row[4 * k + 2], d = row[4 * k + 3];
        value[k] = a + b * u + c * w + d * u * w;
        value_in[k] = (b + d * w) * scale_u;
        value_out[k] = (c + d * u) * scale_w;
    }
}

static int on_table(const Tables *tables, int stage, double level_in, double level_out)
{
    double x = (level_in - tables->start_in[stage]) * tables->scale_in[stage];
    double y = (level_out - tables->start_out[stage]) * tables->scale_out[stage];
    return x >= 0 && x <= tables->cells_in[stage] && y >= 0 && y <= tables->cells_out[stage];
}

/* Charge at level, linear between the curve's points and along its end segments past them */
double charge(const double *volts, const double *values, int length, double level, double *slope)
{
    int at = 0;
    while (at < length - 2 && volts[at + 1] < level)
        at++;
    double rate = (values[at + 1] - values[at]) / (volts[at + 1] - volts[at]);
    if (slope)
        *slope = rate;
    return values[at] + (level - volts[at]) * rate;
}

static double quadratic(const double *times, const double *values, double time)
{
    double t0 = times[0], t1 = times[1], t2 = times[2];
    return values[0] * ((time - t1) * (time - t2)) / ((t0 - t1) * (t0 - t2))
         + values[1] * ((time - t0) * (time - t2)) / ((t1 - t0) * (t1 - t2))
         + values[2] * ((time - t0) * (time - t1)) / ((t2 - t0) * (t2 - t1));
}

/* The time at which the curve through the points (two or three, the last ones given) crosses level within its
   last interval: the root of the quadratic nearest the straight line's */
double crossing(const double *times, const double *values, int points, double level)
{
    const double *t = times + points - 2, *v = values + points - 2;
    double span = t[1] - t[0];
    double linear = span * (level - v[0]) / (v[1] - v[0]);
    if (points < 3)
        return t[0] + linear;

    /* solve v0 + p s + q s^2 = level on s in [0, span] */
    double back = times[points - 3] - t[0];
    double slope_back = (values[points - 3] - v[0]) / back;
    double slope_ahead = (v[1] - v[0]) / span;
    double q = (slope_ahead - slope_back) / (span - back);
    double p = slope_ahead - q * span;
    double offset = v[0] - level;
    double best = linear;
    if (q == 0.0) {
        if (p != 0.0)
            best = -offset / p;
    } else {
        double discriminant = p * p - 4 * q * offset;
        if (discriminant >= 0.0) {
            double first = -(p + copysign(sqrt(discriminant), p)) / 2;
            double roots[2] = { first / q, first != 0.0 ? offset / first : NAN };
            int found = 0;
            for (int k = 0; k < 2; k++) {
                if (roots[k] >= 0.0 && roots[k] <= span && (!found || fabs(roots[k] - linear) < fabs(best - linear))) {
                    best = roots[k];
                    found = 1;
                }
            }
        }
    }
    return t[0] + best;
}

/* Solve matrix x = right in place by Gaussian elimination with partial pivoting; right becomes x */
static int solve(double *matrix, double *right, int size)
{
    for (int k = 0; k < size; k++) {
        int pivot = k;
        for (int r = k + 1; r < size; r++)
            if (fabs(matrix[r * size + k]) > fabs(matrix[pivot * size + k]))
                pivot = r;
        if (matrix[pivot * size + k] == 0.0 || !isfinite(matrix[pivot * size + k]))
            return SINGULAR;
        if (pivot != k) {
            for (int c = 0; c < size; c++) {
                double swap = matrix[k * size + c];
                matrix[k * size + c] = matrix[pivot * size + c];
                matrix[pivot * size + c] = swap;
            }
            double swap = right[k];
            right[k] = right[pivot];
            right[pivot] = swap;
        }
        double *row = matrix + k * size;
        for (int r = k + 1; r < size; r++) {
            double *other = matrix + r * size;
            double factor = other[k] / row[k];
            if (factor == 0.0)
                continue;
            for (int c = k + 1; c < size; c++)
                other[c] -= factor * row[c];
            right[r] -= factor * right[k];
        }
    }
    for (int k = size - 1; k >= 0; k--) {
        double sum = right[k];
        for (int c = k + 1; c < size; c++)
            sum -= matrix[k * size + c] * right[c];
        right[k] = sum / matrix[k * size + k];
    }
    return DONE;
}

/* One edge's Newton iteration at a step: x holds the prediction and becomes the solution */
static int newton(const Pass *pass, int edge, double gain, double now, double source_slope, const double *history,
                  const double *charge_history, const double *base, double *x, double *slopes, double *jacobian,
                  double *change)
{
    int n = pass->size;
    for (int iteration = 0; iteration < pass->newton_limit; iteration++) {
        for (int r = 0; r < n; r++)
            slopes[r] = gain * x[r] + history[r];

        /* linear part */
        memcpy(jacobian, base, sizeof(double) * n * n);
        for (int r = 0; r < n; r++) {
            double sum = 0.0;
            const double *c_row = pass->capacitance + (size_t)r * n, *g_row = pass->conductance + (size_t)r * n;
            for (int c = 0; c < n; c++)
                sum += c_row[c] * slopes[c] + g_row[c] * x[c];
            change[r] = sum;
        }

        /* add each stage, the first of the driver from the source */
        for (int s = 0; s < pass->stages; s++) {
            int node_in = pass->inputs[s], node_out = pass->outputs[s];
            double level_in = node_in < 0 ? now : x[node_in];
            double slope_in = node_in < 0 ? source_slope : slopes[node_in];
            double slope_out = slopes[node_out];
            double current, current_in, current_out, value[4], value_in[4], value_out[4];
            lookup(&pass->current, s, level_in, x[node_out], 1, &current, &current_in, &current_out);
            lookup(&pass->capacitances, s, level_in, x[node_out], 4, value, value_in, value_out);
            double ii = value[0], io = value[1], oi = value[2], oo = value[3];
            change[node_out] += -current + oi * slope_in + oo * slope_out;
            jacobian[node_out * n + node_out] += -current_out + value_out[2] * slope_in + value_out[3] * slope_out + oo * gain;
            if (node_in >= 0) {
                jacobian[node_out * n + node_in] += -current_in + value_in[2] * slope_in + value_in[3] * slope_out + oi * gain;
                change[node_in] += ii * slope_in + io * slope_out;
                jacobian[node_in * n + node_in] += value_in[0] * slope_in + value_in[1] * slope_out + ii * gain;
                jacobian[node_in * n + node_out] += value_out[0] * slope_in + value_out[1] * slope_out + io * gain;
            }
        }

        /* add each charge receiver */
        for (int k = 0; k < pass->charges; k++) {
            int curve = edge * pass->charges + k, node = pass->charge_nodes[k];
            double slope;
            double found = charge(pass->curve_volts + pass->curve_offsets[curve], pass->curve_values + pass->curve_offsets[curve],
                                  pass->curve_lengths[curve], x[node], &slope);
            change[node] += gain * found + charge_history[k];
            jacobian[node * n + node] += gain * slope;
        }

        if (solve(jacobian, change, n) != DONE)
            return SINGULAR;
        double largest = 0.0;
        for (int r = 0; r < n; r++)
            if (!(fabs(change[r]) <= largest))
                largest = fabs(change[r]);
        if (!isfinite(largest))
            return NEWTON_FAILED;
        double stride = largest > pass->newton_stride * pass->vdd ? pass->newton_stride * pass->vdd / largest : 1.0;
        for (int r = 0; r < n; r++)
            x[r] -= change[r] * stride;
        if (largest < pass->newton_volts)
            return DONE;
    }
    return NEWTON_FAILED;
}

static double source(const Pass *pass, int edge, double time)
{
    double fraction = time / pass->ramp;
    fraction = fraction < 0 ? 0 : fraction > 1 ? 1 : fraction;
    return pass->start_level[edge] + (pass->end_level[edge] - pass->start_level[edge]) * fraction;
}

/* Step every edge from its static state until the pin and every sink have crossed their levels */
int integrate(const Pass *pass)
{
    int n = pass->size, count = pass->count, watched = pass->watched_count, charges = pass->charges;
    size_t states = (size_t)count * n;
    double *memory = calloc(5 * states + 2 * (size_t)n * n + 3 * (size_t)n + (size_t)count * (4 + 2 * charges), sizeof(double));
    int *active = calloc(count, sizeof(int));
    if (!memory || !active) {
        free(memory);
        free(active);
        return NO_MEMORY;
    }

    /* keep the last three accepted points: ring of states, times and sources */
    double *ring = memory, *x = ring + 3 * states, *predicted = x + states;
    double *base = predicted + states, *jacobian = base + (size_t)n * n;
    double *history = jacobian + (size_t)n * n, *slopes = history + n, *change = slopes + n;
    double *sources = change + n, *now = sources + 3 * count, *charge_history = now + count;
    double times[3] = { 0.0, 0.0, 0.0 };
    int points = 1;
    memcpy(ring, pass->state, sizeof(double) * states);
    for (int e = 0; e < count; e++) {
        sources[e] = source(pass, e, 0.0);
        active[e] = 1;
        pass->outside[e] = 0;
        pass->steps[e] = 0;
    }
    for (size_t k = 0; k < (size_t)count * watched * 3; k++)
        pass->crossed[k] = NAN;
    for (int e = 0; e < count; e++) {
        double *slot = pass->trace + (size_t)e * pass->trace_limit * 2;
        slot[0] = 0.0;
        slot[1] = pass->state[(size_t)e * n + pass->watched[0]];
        pass->trace_count[e] = 1;
    }

    double step = pass->ramp * pass->first_step;
    int steps = 0, status = STEP_LIMIT;
    while (steps < pass->step_limit) {
        double *old = ring + (size_t)(points - 1) * states, *older = points > 1 ? ring + (size_t)(points - 2) * states : old;
        double *source_old = sources + (size_t)(points - 1) * count;
        double *source_older = points > 1 ? sources + (size_t)(points - 2) * count : source_old;
        double time_old = times[points - 1];
        if (time_old < pass->ramp && pass->ramp < time_old + step * (1 + 1e-9))
            step = pass->ramp - time_old;
        double time = time_old + step;

        /* take backward Euler first, then variable-step second-order differences */
        double gain, back, back2;
        if (points == 1) {
            gain = 1.0 / step;
            back = -1.0 / step;
            back2 = 0.0;
        } else {
            double ratio = step / (time_old - times[points - 2]);
            gain = (1 + 2 * ratio) / ((1 + ratio) * step);
            back = -(1 + ratio) / step;
            back2 = ratio * ratio / ((1 + ratio) * step);
        }
        for (size_t k = 0; k < (size_t)n * n; k++)
            base[k] = gain * pass->capacitance[k] + pass->conductance[k];

        /* predict from the last three points */
        for (int e = 0; e < count; e++) {
            double *target = predicted + (size_t)e * n;
            for (int r = 0; r < n; r++) {
                size_t at = (size_t)e * n + r;
                if (points >= 3) {
                    double values[3] = { ring[at], ring[states + at], ring[2 * states + at] };
                    target[r] = quadratic(times, values, time);
                } else if (points == 2) {
                    target[r] = old[at] + (old[at] - older[at]) * (step / (time_old - times[0]));
                } else {
                    target[r] = old[at];
                }
            }
        }

        /* solve every edge still running; a finished edge keeps its last state */
        for (int e = 0; e < count; e++) {
            double *solution = x + (size_t)e * n;
            now[e] = source(pass, e, time);
            if (!active[e]) {
                memcpy(solution, old + (size_t)e * n, sizeof(double) * n);
                continue;
            }
            memcpy(solution, predicted + (size_t)e * n, sizeof(double) * n);
            for (int r = 0; r < n; r++)
                history[r] = back * old[(size_t)e * n + r] + back2 * older[(size_t)e * n + r];
            for (int k = 0; k < charges; k++) {
                int curve = e * charges + k, node = pass->charge_nodes[k];
                const double *volts = pass->curve_volts + pass->curve_offsets[curve];
                const double *values = pass->curve_values + pass->curve_offsets[curve];
                int length = pass->curve_lengths[curve];
                charge_history[k] = back * charge(volts, values, length, old[(size_t)e * n + node], NULL)
                                  + back2 * charge(volts, values, length, older[(size_t)e * n + node], NULL);
            }
            double source_slope = gain * now[e] + back * source_old[e] + back2 * source_older[e];
            int found = newton(pass, e, gain, now[e], source_slope, history, charge_history, base, solution, slopes,
                               jacobian, change);
            if (found != DONE) {
                *pass->failed_time = time;
                status = found;
                goto finish;
            }
        }
        steps++;

        /* judge the step by the local error estimate, and shrink and retry a step that failed it */
        double error = 0.0;
        if (points >= 3)
            for (int e = 0; e < count; e++)
                if (active[e])
                    for (int r = 0; r < n; r++) {
                        double distance = fabs(x[(size_t)e * n + r] - predicted[(size_t)e * n + r]);
                        if (distance > error)
                            error = distance;
                    }
        error *= pass->error_weight;
        if (error > pass->tolerance && step > pass->ramp * pass->least_step) {
            double factor = 0.9 * cbrt(pass->tolerance / error);
            step *= factor > pass->shrink ? factor : pass->shrink;
            continue;
        }
        double grow = pass->growth;
        if (error != 0.0) {
            double factor = 0.9 * cbrt(pass->tolerance / error);
            factor = factor > pass->shrink ? factor : pass->shrink;
            grow = factor < pass->growth ? factor : pass->growth;
        }

        /* note a driver stage off its current table */
        for (int e = 0; e < count; e++) {
            const double *solution = x + (size_t)e * n;
            for (int s = 0; active[e] && !pass->outside[e] && s < pass->driver_stages; s++) {
                double level_in = pass->inputs[s] < 0 ? now[e] : solution[pass->inputs[s]];
                if (!on_table(&pass->current, s, level_in, solution[pass->outputs[s]]))
                    pass->outside[e] = 1;
            }
        }

        /* find each watched node's crossings on the quadratic through the last three points */
        double recent[3];
        int used = points >= 2 ? 3 : 2;
        for (int k = 0; k < used - 1; k++)
            recent[k] = times[points - (used - 1) + k];
        recent[used - 1] = time;
        for (int e = 0; e < count; e++) {
            if (!active[e])
                continue;
            for (int w = 0; w < watched; w++) {
                int node = pass->watched[w];
                size_t at = (size_t)e * n + node;
                double before = old[at], after = x[at], sign = pass->sign[e];
                for (int level = 0; level < 3; level++) {
                    double *slot = pass->crossed + ((size_t)e * watched + w) * 3 + level;
                    double mark = pass->levels[e * 3 + level];
                    if (isnan(*slot) && sign * (before - mark) < 0 && sign * (after - mark) >= 0) {
                        double values[3];
                        for (int k = 0; k < used - 1; k++)
                            values[k] = ring[(size_t)(points - (used - 1) + k) * states + at];
                        values[used - 1] = after;
                        *slot = crossing(recent, values, used, mark);
                    }
                }
            }
        }

        /* accept the point */
        if (points == 3) {
            memmove(ring, ring + states, sizeof(double) * 2 * states);
            memmove(sources, sources + count, sizeof(double) * 2 * count);
            times[0] = times[1];
            times[1] = times[2];
            points = 2;
        }
        memcpy(ring + (size_t)points * states, x, sizeof(double) * states);
        memcpy(sources + (size_t)points * count, now, sizeof(double) * count);
        times[points] = time;
        points++;

        /* keep the pin's point of every edge still running */
        for (int e = 0; e < count; e++)
            if (active[e] && pass->trace_count[e] < pass->trace_limit) {
                double *slot = pass->trace + ((size_t)e * pass->trace_limit + pass->trace_count[e]) * 2;
                slot[0] = time;
                slot[1] = x[(size_t)e * n + pass->watched[0]];
                pass->trace_count[e]++;
            }

        /* finish each edge whose pin and sinks have crossed every level */
        int running = 0;
        for (int e = 0; e < count; e++) {
            if (!active[e])
                continue;
            int missing = 0;
            for (int k = 0; k < watched * 3; k++)
                missing |= isnan(pass->crossed[(size_t)e * watched * 3 + k]);
            if (missing) {
                running = 1;
            } else {
                active[e] = 0;
                pass->steps[e] = steps;
            }
        }
        if (!running) {
            status = DONE;
            goto finish;
        }
        step *= grow;
    }

finish:
    free(memory);
    free(active);
    return status;
}

/* Solve the conductance matrix of a tree's inner nodes, each node after its parent (-1 where the parent is held),
   for columns right-hand sides stored row by row; right becomes the solution. A pivot of zero or less means the
   matrix is not positive definite. */
int tree_solve(int size, const int *parent, const double *diagonal, const double *link, double *right, int columns)
{
    double *pivot = malloc(sizeof(double) * (size > 0 ? size : 1));
    if (!pivot)
        return NO_MEMORY;
    memcpy(pivot, diagonal, sizeof(double) * size);

    /* eliminate leaves into their parents */
    for (int node = size - 1; node >= 0; node--) {
        if (!(pivot[node] > 0)) {
            free(pivot);
            return SINGULAR;
        }
        int up = parent[node];
        if (up < 0)
            continue;
        double factor = link[node] / pivot[node];
        pivot[up] -= link[node] * factor;
        for (int c = 0; c < columns; c++)
            right[(size_t)up * columns + c] += factor * right[(size_t)node * columns + c];
    }

    /* substitute from the roots outwards */
    for (int node = 0; node < size; node++) {
        int up = parent[node];
        for (int c = 0; c < columns; c++) {
            double sum = right[(size_t)node * columns + c];
            if (up >= 0)
                sum += link[node] * right[(size_t)up * columns + c];
            right[(size_t)node * columns + c] = sum / pivot[node];
        }
    }
    free(pivot);
    return DONE;
}

/* Moments of every subtree's admittance, leaves to root: a node's moments through its resistor, w_n = y_n -
   R (y_1 w_{n-1} + ... + y_{n-1} w_1), are added to its parent's; subtree holds each node's capacitance in its
   first column on entry */
int tree_moments(int size, const int *parent, const double *resistance, int order, double *subtree)
{
    double *through = malloc(sizeof(double) * (order > 0 ? order : 1));
    if (!through)
        return NO_MEMORY;
    for (int node = size - 1; node >= 1; node--) {
        const double *own = subtree + (size_t)node * order;
        for (int n = 0; n < order; n++) {
            double sum = 0.0;
            for (int k = 0; k < n; k++)
                sum += own[k] * through[n - 1 - k];
            through[n] = own[n] - resistance[node] * sum;
        }
        double *into = subtree + (size_t)parent[node] * order;
        for (int n = 0; n < order; n++)
            into[n] += through[n];
    }
    free(through);
    return DONE;
}

/* Filter a piecewise-linear waveform through exponentials: out[k * points + i] is the integral of the waveform's
   slope times e^(pole[k] (t_i - s)) ds from the first point to the i-th, exact on every linear piece. */
void exponential_filter(int points, const double *times, const double *values, int poles, const double *pole,
                        double *out)
{
    for (int k = 0; k < poles; k++) {
        double p = pole[k], z = 0.0, *row = out + (size_t)k * points;
        row[0] = 0.0;
        for (int i = 1; i < points; i++) {
            double step = times[i] - times[i - 1];
            double slope = step > 0 ? (values[i] - values[i - 1]) / step : 0.0;
            double decay = exp(p * step);
            z = z * decay + slope * expm1(p * step) / p;
            row[i] = z;
        }
    }
}

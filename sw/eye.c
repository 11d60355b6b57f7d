#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <string.h>

#include "eye.h"

static int refuse(struct eye_result *result, const char *format, ...)
{
    va_list arguments;

    va_start(arguments, format);
    vsnprintf(result->refusal, sizeof result->refusal, format, arguments);
    va_end(arguments);
    return -1;
}

void eye_density(const struct eye_scan *scan, double density[EYE_PHASES][EYE_LEVELS])
{
    const double *level = scan->level_mv;
    double samples = (double)scan->samples;

    for (int phase = 0; phase < EYE_PHASES; phase++) {
        const uint32_t *count = scan->count[phase];

        for (int code = 0; code < EYE_LEVELS; code++) {
            int below = code > 0 ? code - 1 : code;
            int above = code < EYE_LEVELS - 1 ? code + 1 : code;
            double fraction = ((double)count[below] - (double)count[above]) / samples;

            density[phase][code] = fraction / (level[above] - level[below]);
        }
    }
}

static int levels_monotonic(const double *level)
{
    double direction = level[1] - level[0];

    for (int code = 0; code < EYE_LEVELS; code++)
        if (!isfinite(level[code]))
            return 0;
    for (int code = 1; code < EYE_LEVELS; code++)
        if ((level[code] - level[code - 1]) * direction <= 0.0)
            return 0;
    return 1;
}

static int closed(double density)
{
    return fabs(density) > EYE_DENSITY_LIMIT_PER_MV;
}

static int edge_of_opening(const double *level, const double *density, int start, int step, double *edge_mv)
{
    int code = start;

    while (code + step >= 0 && code + step < EYE_LEVELS && !closed(density[code + step]))
        code += step;
    if (code + step < 0 || code + step >= EYE_LEVELS)
        return 0;

    double inside = fabs(density[code]);
    double outside = fabs(density[code + step]);
    double crossing = (EYE_DENSITY_LIMIT_PER_MV - inside) / (outside - inside);

    *edge_mv = level[code] + crossing * (level[code + step] - level[code]);
    return 1;
}

int eye_measure(const struct eye_scan *scan, struct eye_result *result)
{
    const double *level = scan->level_mv;

    memset(result, 0, sizeof *result);

    if (scan->samples == 0)
        return refuse(result, "scan counts over no samples a point");
    if (scan->points != EYE_POINTS)
        return refuse(result, "scan holds %d of %d points", scan->points, EYE_POINTS);
    if (!levels_monotonic(level))
        return refuse(result, "scan levels are not strictly monotonic in the code");

    for (int phase = 0; phase < EYE_PHASES; phase++)
        for (int code = 0; code < EYE_LEVELS; code++)
            if (scan->count[phase][code] > scan->samples)
                return refuse(result, "count %u at phase step %d level code %d exceeds the %u samples of a point",
                              scan->count[phase][code], phase, code, scan->samples);

    // saturation at both ends
    int lowest = level[0] < level[EYE_LEVELS - 1] ? 0 : EYE_LEVELS - 1;
    int highest = EYE_LEVELS - 1 - lowest;
    uint32_t tolerance = scan->samples / EYE_SATURATION_DIVISOR;

    for (int phase = 0; phase < EYE_PHASES; phase++) {
        uint32_t at_lowest = scan->count[phase][lowest];
        uint32_t at_highest = scan->count[phase][highest];

        if (at_lowest < scan->samples - tolerance)
            return refuse(result, "counts do not saturate at the lowest level, phase step %d has %u of %u samples above %.1f mV",
                          phase, at_lowest, scan->samples, level[lowest]);
        if (at_highest > tolerance)
            return refuse(result, "counts do not saturate at the highest level, phase step %d has %u of %u samples above %.1f mV",
                          phase, at_highest, scan->samples, level[highest]);
    }

    eye_density(scan, result->density);

    // opening at each phase
    int nearest_zero = 0;

    for (int code = 1; code < EYE_LEVELS; code++)
        if (fabs(level[code]) < fabs(level[nearest_zero]))
            nearest_zero = code;

    int open_phases = 0;

    result->height_phase = -1;
    for (int phase = 0; phase < EYE_PHASES; phase++) {
        const double *density = result->density[phase];
        double edge_up, edge_down;

        if (closed(density[nearest_zero]))
            continue;
        if (!edge_of_opening(level, density, nearest_zero, 1, &edge_up))
            continue;
        if (!edge_of_opening(level, density, nearest_zero, -1, &edge_down))
            continue;

        result->opening_low_mv[phase] = fmin(edge_up, edge_down);
        result->opening_high_mv[phase] = fmax(edge_up, edge_down);
        result->opening_mv[phase] = fabs(edge_up - edge_down);
        open_phases++;
        if (result->opening_mv[phase] > result->height_mv) {
            result->height_mv = result->opening_mv[phase];
            result->height_phase = phase;
        }
    }

    if (open_phases == EYE_PHASES)
        return refuse(result, "eye is open at every phase step, so no crossing bounds its width");
    if (open_phases == 0)
        return 0;

    // longest circular run
    int first_closed = 0;

    while (result->opening_mv[first_closed] > 0.0)
        first_closed++;

    int run_start = 0, run_length = 0, widest_start = 0;

    for (int offset = 1; offset <= EYE_PHASES; offset++) {
        int phase = (first_closed + offset) % EYE_PHASES;

        if (result->opening_mv[phase] > 0.0) {
            if (run_length == 0)
                run_start = phase;
            run_length++;
            if (run_length > result->width_phases) {
                result->width_phases = run_length;
                widest_start = run_start;
            }
        } else {
            run_length = 0;
        }
    }

    double centre_phase = fmod(widest_start + 0.5 * (result->width_phases - 1), EYE_PHASES_PER_UI);

    if (centre_phase >= 0.5 * EYE_PHASES_PER_UI)
        centre_phase -= EYE_PHASES_PER_UI;
    result->width_ui = (double)result->width_phases / EYE_PHASES_PER_UI;
    result->centre_ui = centre_phase / EYE_PHASES_PER_UI;
    return 0;
}

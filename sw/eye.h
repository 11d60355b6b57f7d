#ifndef REUMON_EYE_H
#define REUMON_EYE_H

#include <stdint.h>

#define EYE_PHASES 64
#define EYE_LEVELS 32
#define EYE_POINTS (EYE_PHASES * EYE_LEVELS)
#define EYE_PHASES_PER_UI 32
#define EYE_DENSITY_LIMIT_PER_MV 0.001
#define EYE_SATURATION_DIVISOR 64

#ifdef __cplusplus
extern "C" {
#endif

struct eye_scan {
    double level_mv[EYE_LEVELS];
    uint32_t samples;
    int points;
    uint32_t count[EYE_PHASES][EYE_LEVELS];
};

struct eye_result {
    double density[EYE_PHASES][EYE_LEVELS];
    double opening_mv[EYE_PHASES];
    double opening_low_mv[EYE_PHASES];
    double opening_high_mv[EYE_PHASES];
    double height_mv;
    int height_phase;
    int width_phases;
    double width_ui;
    double centre_ui;
    char refusal[200];
};

void eye_density(const struct eye_scan *scan, double density[EYE_PHASES][EYE_LEVELS]);
int eye_measure(const struct eye_scan *scan, struct eye_result *result);

#ifdef __cplusplus
}
#endif

#endif

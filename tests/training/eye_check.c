#include <stdio.h>
#include <string.h>

#include "eye.h"
#include "scan_file.h"

static struct eye_scan scan;
static struct eye_result result;

int main(int argc, char **argv)
{
    if (argc < 2) {
        fprintf(stderr, "usage: eye_check SCAN_FILE [density]\n");
        return 2;
    }
    if (read_scan_file(argv[1], &scan) != 0)
        return 2;

    if (eye_measure(&scan, &result) != 0) {
        printf("eye: refused = %s\n", result.refusal);
        return 1;
    }

    printf("eye: height_mv = %.4f\n", result.height_mv);
    printf("eye: height_phase = %d\n", result.height_phase);
    printf("eye: width_phases = %d\n", result.width_phases);
    printf("eye: width_ui = %.5f\n", result.width_ui);
    printf("eye: centre_ui = %.5f\n", result.centre_ui);
    for (int phase = 0; phase < EYE_PHASES; phase++)
        printf("opening %d %.4f %.4f %.4f\n", phase, result.opening_mv[phase],
               result.opening_low_mv[phase], result.opening_high_mv[phase]);
    if (argc > 2 && strcmp(argv[2], "density") == 0)
        for (int phase = 0; phase < EYE_PHASES; phase++)
            for (int code = 0; code < EYE_LEVELS; code++)
                printf("density %d %d %.9g\n", phase, code, result.density[phase][code]);
    return 0;
}

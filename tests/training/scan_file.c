#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "scan_file.h"

static int read_number(FILE *file, double *value, int *garbled)
{
    char token[64];
    char *end;

    if (fscanf(file, "%63s", token) != 1)
        return 0;
    *value = strtod(token, &end);
    if (end == token || *end != '\0') {
        *garbled = 1;
        return 0;
    }
    return 1;
}

// the file holds the samples a point, the 32 levels in mV, then counts in scan order up to its end
int read_scan_file(const char *path, struct eye_scan *scan)
{
    FILE *file = fopen(path, "r");
    double value;
    int garbled = 0;

    memset(scan, 0, sizeof *scan);
    if (!file) {
        fprintf(stderr, "cannot open %s\n", path);
        return -1;
    }
    if (!read_number(file, &value, &garbled) || value < 0) {
        fprintf(stderr, "%s has no sample count\n", path);
        fclose(file);
        return -1;
    }
    scan->samples = (uint32_t)value;
    for (int code = 0; code < EYE_LEVELS; code++)
        if (!read_number(file, &scan->level_mv[code], &garbled)) {
            fprintf(stderr, "%s has only %d levels\n", path, code);
            fclose(file);
            return -1;
        }

    while (scan->points < EYE_POINTS && read_number(file, &value, &garbled)) {
        scan->count[scan->points / EYE_LEVELS][scan->points % EYE_LEVELS] = (uint32_t)value;
        scan->points++;
    }
    fclose(file);
    if (garbled) {
        fprintf(stderr, "%s is garbled after %d counts\n", path, scan->points);
        return -1;
    }
    return 0;
}

#ifndef SCAN_FILE_H
#define SCAN_FILE_H

#include "eye.h"

int read_scan_file(const char *path, struct eye_scan *scan);

#endif

#ifndef REUMON_TRAINING_H
#define REUMON_TRAINING_H

#ifdef __cplusplus
extern "C" {
#endif

void training_setup(const char *mode, int tracking_words);
void training_level(int code, double level_mv);
int training_run(void);

#ifdef __cplusplus
}
#endif

#endif

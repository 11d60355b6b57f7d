import os

import numpy as np

from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

NYQUIST = 8e9
CODES = range(8)
HIGHEST_CODE = 7


def response_file(folder, code):
    return os.path.join(folder, f"ctle_ac_code{code}.txt")


def sorted_response(frequency, gain_db):
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or frequency.ndim != 1:
        raise MeasureError("frequency and gain are not two columns of equal length")
    if len(frequency) < 3:
        raise MeasureError(f"only {len(frequency)} frequency points, too few for a response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise MeasureError("the response holds a value that is not finite")
    if np.any(frequency <= 0):
        raise MeasureError("the response holds a frequency at or below zero")
    order = np.argsort(frequency)
    frequency = frequency[order]
    gain_db = gain_db[order]
    if np.any(np.diff(frequency) == 0):
        raise MeasureError("the response holds the same frequency twice")
    return frequency, gain_db


def gain_at(frequency, gain_db, target):
    # interpolated on a logarithmic frequency axis, as the sweep is spaced
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(
            f"the sweep runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz and misses {target:.3g} Hz")
    return float(np.interp(np.log(target), np.log(frequency), gain_db))


def peak_frequency(frequency, gain_db):
    index = int(np.argmax(gain_db))
    if index in (0, len(frequency) - 1):
        return float(frequency[index])

    # parabola through the three points around the largest sample
    x = np.log(frequency[index - 1:index + 2])
    y = gain_db[index - 1:index + 2]
    curvature, slope, _ = np.polyfit(x, y, 2)
    if curvature >= 0:
        return float(frequency[index])
    return float(np.exp(-slope / (2 * curvature)))


def response_figures(frequency, gain_db):
    frequency, gain_db = sorted_response(frequency, gain_db)
    if frequency[0] > 0.01 * NYQUIST:
        raise MeasureError(f"the sweep starts at {frequency[0]:.3g} Hz, too high to stand for DC")
    dc_gain = float(gain_db[0])
    return {
        "boost_db": gain_at(frequency, gain_db, NYQUIST) - dc_gain,
        "peak_ghz": peak_frequency(frequency, gain_db) / 1e9,
        "dc_gain_db": dc_gain,
    }


def read_response(path):
    table = read_table(path, ["frequency", "gain_db"])
    return table["frequency"], table["gain_db"]


def measure(folder):
    figures = response_figures(*read_response(response_file(folder, HIGHEST_CODE)))
    for code in CODES:
        if code == HIGHEST_CODE:
            continue
        boost = response_figures(*read_response(response_file(folder, code)))["boost_db"]
        figures[f"boost_code{code}_db"] = boost
    figures[f"boost_code{HIGHEST_CODE}_db"] = figures["boost_db"]
    return figures


def main():
    report(measure(run_folder()))


if __name__ == "__main__":
    main_guard(main)

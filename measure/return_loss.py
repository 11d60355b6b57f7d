import os
import sys

import numpy as np
import skrf

from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

BAND = (10e6, 8e9)
REFERENCE_IMPEDANCE = 50.0
# a perfect match would give an infinite figure
SMALLEST_REFLECTION = 1e-6
DRIVES = ("p", "n")
COLUMNS = ["frequency", "portp_real", "portp_imag", "portn_real", "portn_imag"]


def data_file(folder, drive):
    return os.path.join(folder, f"rl_drive_{drive}.txt")


def port_voltages(table):
    return np.stack([table["portp_real"] + 1j * table["portp_imag"],
                     table["portn_real"] + 1j * table["portn_imag"]], axis=1)


def single_ended(folder):
    # Each run drives one port from 1 V behind 50 ohm with the other port
    # terminated in 50 ohm, so S(i, j) = 2 V(i) / 1 V - delta(i, j).
    frequency = None
    matrix = []
    for drive in DRIVES:
        table = read_table(data_file(folder, drive), COLUMNS)
        if frequency is None:
            frequency = table["frequency"]
        elif len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency):
            raise MeasureError("the two driven runs were swept over different frequencies")
        matrix.append(2 * port_voltages(table))
    s = np.stack(matrix, axis=2)
    s[:, 0, 0] -= 1
    s[:, 1, 1] -= 1
    return frequency, s


def differential_reflection(frequency, s):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise from point to point")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE_IMPEDANCE)
    network.se2gmm(p=1)
    return network.s[:, 0, 0]


def return_loss_db(reflection):
    magnitude = np.abs(reflection)
    if np.any(magnitude > 1 + 1e-6):
        raise MeasureError(f"|SDD11| reaches {magnitude.max():.4g}, which a passive termination cannot give")
    return -20 * np.log10(np.maximum(magnitude, SMALLEST_REFLECTION))


def minimum_in_band(frequency, loss_db, band=BAND):
    low, high = band
    tolerance = 1e-6 * high
    if frequency[0] > low + tolerance or frequency[-1] < high - tolerance:
        raise MeasureError(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                           f"and does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    index = np.flatnonzero(inside)[np.argmin(loss_db[inside])]
    return float(loss_db[index]), float(frequency[index])


def measure(folder):
    frequency, s = single_ended(folder)
    loss_db = return_loss_db(differential_reflection(frequency, s))
    return minimum_in_band(frequency, loss_db)


def main():
    value, frequency = measure(run_folder())
    print(f"worst return loss at {frequency / 1e9:.3f} GHz", file=sys.stderr)
    report({"rl_min_db": value})


if __name__ == "__main__":
    main_guard(main)

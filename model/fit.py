import argparse
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_runs  # noqa: E402
from bench_setup import BOOST_CODE  # noqa: E402
from measure import lane_measures as measures  # noqa: E402
from measure import threshold  # noqa: E402
from measure.aperture import sampling_instants  # noqa: E402
from measure.demux_check import DATA_COLUMNS, ERROR_COLUMNS, MONITOR_COLUMNS, sent_streams  # noqa: E402
from measure.demux_latency import sampling_crossings, word_latency  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL, prbs7  # noqa: E402
from measure.waveform import MeasureError, crossings, read_table  # noqa: E402

SENT = prbs7(520)
PI_CODES = 64
DAC_CODES = 32

# largest distance in codes between the two interpolators' phases at one code
MONITOR_APART = 2

# pulse table: samples a unit interval, and unit intervals before the first arrival and in all
PHASES = 64
LEAD_UI = 3
TAPS = 40
ARRIVAL_FRACTION = 0.2

# the last bit of a run of this many equal bits counts as at the long-run level
LONG_RUN = 5

# The offset bench's sigma at tt, used only when the model is asked to draw slicer offsets.
OFFSET_SIGMA_MV = 3.53

# A data slicer resolves 10 mV within 60 ps and regenerates by e in a few ps, so an input still
# unresolved when the demux latch samples lies far below 0.05 mV, which is taken as an upper figure.
METASTABLE_MV = 0.05

# A slicer samples its input this long after its clock's mid-rail crossing, for a rising and
# for a falling input, as the aperture run of benches/model_runs.py measures it. An instant
# further than this from the crossing means the run was misread.
LARGEST_APERTURE = 30e-12

# The error slicer's reference pair is as wide as its signal pair and the monitor's MONITOR_REFRATIO
# times as wide, so a threshold gain outside these ranges means the threshold run was misread.
GAIN_RANGES = {"error": (0.8, 1.5), "monitor": (2.0, 3.6)}

# The demux hands the logic whole words, and a latency outside one to four of them means the demux
# run was misread.
LATENCY_RANGE_PS = (1000.0, 4000.0)
CLK1G_DELAY_PS = 0.0

SMALLEST_EYE_BITS = 100


class FitError(Exception):
    pass


@dataclass
class Pulse:
    start: float
    phases: int
    taps: int
    offset: float
    samples: np.ndarray
    residual_rms: float
    residual_peak: float

    @property
    def step(self):
        return UNIT_INTERVAL / self.phases

    def at(self, delay):
        position = (np.asarray(delay, dtype=float) - self.start) / self.step
        return np.interp(position, np.arange(len(self.samples)), self.samples, left=0.0, right=0.0)

    def response(self, times, symbols, first_bit=FIRST_BIT):
        # y(t) = offset + sum over bits j of b(j) p(t - t(j))
        times = np.asarray(times, dtype=float)
        total = np.full(times.shape, self.offset)
        for index, symbol in enumerate(symbols):
            total += symbol * self.at(times - first_bit - index * UNIT_INTERVAL)
        return total


def symbols_of(bits):
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def arrival(times, differential, first_bit=FIRST_BIT):
    swing = np.abs(differential - differential[0])
    if not np.isfinite(swing).all() or swing.max() <= 0:
        raise FitError("the CTLE output never moves, so there is no pulse to fit")
    return times[np.argmax(swing > ARRIVAL_FRACTION * swing.max())] - first_bit


def fit_pulse(times, differential, sent=SENT, phases=PHASES, taps=TAPS, lead=LEAD_UI, first_bit=FIRST_BIT):
    # Each sub-UI phase is its own least-squares problem over the bits sent: the value at
    # first_bit + start + phase * step + k UI is offset + sum over m of b(k - m) p(m, phase).
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if times.ndim != 1 or times.shape != differential.shape or len(times) < 2:
        raise FitError("the waveform is empty or its columns differ in length")
    if not (np.isfinite(times).all() and np.isfinite(differential).all()):
        raise FitError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise FitError("the waveform's times do not rise")
    symbols = symbols_of(sent)
    start = max(0.0, np.floor(arrival(times, differential, first_bit) / UNIT_INTERVAL) - lead) * UNIT_INTERVAL
    step = UNIT_INTERVAL / phases
    rows = int(np.floor((times[-1] - first_bit - start - (phases - 1) * step) / UNIT_INTERVAL)) + 1
    rows = min(rows, len(symbols))
    if rows < taps + SMALLEST_EYE_BITS:
        raise FitError(f"the run holds {rows} bits after the pulse's start, {taps + SMALLEST_EYE_BITS} are needed")

    # b(k - m), zero before the first bit
    shifted = np.zeros((rows, taps))
    for tap in range(taps):
        shifted[tap:, tap] = symbols[:rows - tap]
    design = np.hstack([shifted, np.ones((rows, 1))])

    # offset from every phase together, then the pulse with that offset held
    targets = np.empty((phases, rows))
    for phase in range(phases):
        instants = first_bit + start + phase * step + np.arange(rows) * UNIT_INTERVAL
        targets[phase] = np.interp(instants, times, differential)
    solution, _, rank, _ = np.linalg.lstsq(design, targets.T, rcond=None)
    if rank < taps + 1:
        raise FitError(f"the bits sent leave the fit rank {rank} of {taps + 1}")
    offset = float(np.mean(solution[-1]))
    pulse, _, _, _ = np.linalg.lstsq(shifted, (targets - offset).T, rcond=None)
    residual = targets.T - offset - shifted @ pulse
    samples = pulse.reshape(taps, phases)
    return Pulse(start=start, phases=phases, taps=taps, offset=offset, samples=samples.reshape(-1),
                 residual_rms=float(np.sqrt(np.mean(residual**2))), residual_peak=float(np.abs(residual).max()))


def main_cursor_delay(pulse):
    return pulse.start + np.argmax(pulse.samples) * pulse.step


def check_polarity(pulse):
    if pulse.samples.max() <= abs(pulse.samples.min()):
        raise FitError("the fitted pulse's largest excursion is negative: the CTLE output's polarity is swapped")


@dataclass
class PulseFigures:
    main: float
    pre: float
    post: float
    dc_sum: float
    long_one_error: float
    long_zero_error: float
    long_run_measured: float


def pulse_figures(pulse, times, differential, centre, sent=SENT, first_bit=FIRST_BIT):
    # cursors at the eye centre, the long-run level as the sum of every cursor at that phase, and
    # the transistors' level after long runs against the fit's (negative: compressed)
    main = float(pulse.at(centre))
    pre = float(pulse.at(centre - UNIT_INTERVAL))
    post = float(pulse.at(centre + UNIT_INTERVAL))
    dc_sum = float(np.sum(pulse.at(centre + np.arange(-LEAD_UI - 1, pulse.taps + 1) * UNIT_INTERVAL)))
    count = int(np.floor((times[-1] - first_bit - centre) / UNIT_INTERVAL))
    count = min(count, len(sent))
    instants = first_bit + centre + np.arange(count) * UNIT_INTERVAL
    measured = np.interp(instants, times, differential)
    predicted = pulse.response(instants, symbols_of(sent[:count]), first_bit)
    errors = {1: [], 0: []}
    levels = []
    for index in range(LONG_RUN - 1, count):
        run = sent[index - LONG_RUN + 1:index + 1]
        if np.all(run == run[0]):
            errors[int(run[0])].append(measured[index] - predicted[index])
            levels.append((measured[index] - pulse.offset) * (1 if run[0] else -1))
    if not levels:
        raise FitError(f"the run holds no run of {LONG_RUN} equal bits")
    mean = {value: float(np.mean(found)) if found else float("nan") for value, found in errors.items()}
    return PulseFigures(main=main, pre=pre, post=post, dc_sum=dc_sum, long_one_error=mean[1], long_zero_error=-mean[0],
                        long_run_measured=float(np.mean(levels)))


def phase_table(folder):
    # clk0's last rising edge in each code's dwell modulo the clock period, clk180's spacing from
    # it, and the monitor clock's edge nearest it
    table = read_table(os.path.join(folder, "phases.txt"), ["time", "v(clk0)", "v(clk180)", "v(clkm)"])
    plan = read_table(os.path.join(folder, "phases_codes.txt"), ["start", "code", "monitor_code"])
    times = table["time"]
    codes = plan["code"].astype(int)
    monitor_codes = plan["monitor_code"].astype(int)
    if sorted(codes) != list(range(PI_CODES)) or sorted(monitor_codes) != list(range(PI_CODES)):
        raise FitError("the phase run does not cover every data and monitor code once")
    edges = {}
    for name in ("v(clk0)", "v(clk180)", "v(clkm)"):
        level = (table[name].max() + table[name].min()) / 2
        edges[name] = crossings(times, table[name], level)
    ends = list(plan["start"][1:]) + [times[-1]]
    phase = np.empty(PI_CODES)
    spacing = np.empty(PI_CODES)
    monitor = np.empty(PI_CODES)
    for code, monitor_code, end in zip(codes, monitor_codes, ends):
        chosen = edges["v(clk0)"][(edges["v(clk0)"] > end - measures.CLOCK_PERIOD) & (edges["v(clk0)"] <= end)]
        if len(chosen) != 1:
            raise FitError(f"clk0 rose {len(chosen)} times in the last cycle of code {code}")
        edge = chosen[0]
        # clk180's rise before clk0's, a clock period on, since the next one can fall after the code moves
        earlier = edges["v(clk180)"][edges["v(clk180)"] < edge]
        if len(earlier) == 0 or edge - earlier[-1] >= measures.CLOCK_PERIOD:
            raise FitError(f"clk180 has no rising edge within a clock period before clk0 at code {code}")
        spacing[code] = earlier[-1] + measures.CLOCK_PERIOD - edge
        nearest = edges["v(clkm)"][np.argmin(np.abs(edges["v(clkm)"] - edge))]
        if abs(nearest - edge) > measures.CLOCK_PERIOD / 2:
            raise FitError(f"the monitor clock has no edge near clk0 at code {code}")
        phase[code] = np.mod(edge, measures.CLOCK_PERIOD)
        monitor[monitor_code] = np.mod(nearest, measures.CLOCK_PERIOD)
    # both interpolators are alike, so a monitor table shifted by codes means the codes were misread
    apart = np.abs(measures.wrap(monitor - phase))
    if apart.max() > MONITOR_APART * measures.CLOCK_PERIOD / PI_CODES:
        code = int(np.argmax(apart))
        raise FitError(f"the monitor clock at code {code} is {apart[code] * 1e12:.1f} ps from the data clock at the "
                       "same code; the monitor codes of the phase run were misread")
    return phase, spacing, monitor


def dac_levels(folder):
    table = read_table(os.path.join(folder, "dac_levels.txt"), ["code", "dlev", "mlev"])
    if list(table["code"].astype(int)) != list(range(DAC_CODES)):
        raise FitError("the DAC run does not hold codes 0 to 31 in order")
    for name in ("dlev", "mlev"):
        steps = np.diff(table[name])
        if np.any(steps <= 0):
            raise FitError(f"the {name} DAC's levels do not rise with the code")
        # a ladder's worst step sits at the middle code, and one off by half a step means a broken leg
        worst = int(np.argmax(np.abs(steps / steps.mean() - 1)))
        if not 0.5 <= steps[worst] / steps.mean() <= 1.5:
            raise FitError(f"the {name} DAC's step from code {worst} is {steps[worst] / steps.mean():.2f} of its mean")
    return table["dlev"], table["mlev"]


def apertures(folder, error_gain, monitor_gain):
    # each slicer's rising and falling sampling instants against its clock's crossing
    table = read_table(os.path.join(folder, "aperture.txt"), ["time", "v(eqp)", "v(eqn)", "v(dlevp)", "v(dlevn)",
                                                             "v(mlevp)", "v(mlevn)", "v(clk0)", "v(clkm)",
                                                             "v(de)", "v(ee)", "v(ms)"])
    dlev = float(np.mean(table["v(dlevp)"] - table["v(dlevn)"]))
    mlev = float(np.mean(table["v(mlevp)"] - table["v(mlevn)"]))
    thresholds = model_runs.aperture_thresholds(error_gain, monitor_gain, dlev, mlev)
    differential = table["v(eqp)"] - table["v(eqn)"]
    found = {}
    for name, (clock, output) in model_runs.APERTURE_SLICERS.items():
        try:
            instants = sampling_instants(table["time"], differential, table[f"v({clock})"], table[f"v({output})"],
                                         thresholds[name], 2 * model_runs.APERTURE_STEP)
        except MeasureError as error:
            raise FitError(f"the {name} slicer's sampling instant cannot be measured: {error}") from None
        for value, edge in ((instants.rising, "rising"), (instants.falling, "falling")):
            if abs(value) > LARGEST_APERTURE:
                raise FitError(f"the {name} slicer samples a {edge} input {value * 1e12:.1f} ps from its clock's "
                               f"crossing, further than {LARGEST_APERTURE * 1e12:.0f} ps")
        found[name] = instants
    return found


def threshold_gains(folder):
    # the error and monitor slicers' threshold against their DAC levels, by measure.threshold
    table = read_table(os.path.join(folder, "thresholds.txt"), threshold.COLUMNS)
    try:
        figures = threshold.measure(table)
    except MeasureError as error:
        raise FitError(f"the threshold run cannot be measured: {error}") from None
    gains = {use: float(figures[f"gain_{use}"]) for use in GAIN_RANGES}
    for use, (low, high) in GAIN_RANGES.items():
        if not low <= gains[use] <= high:
            raise FitError(f"the {use} slicer's threshold gain is {gains[use]:.4g}, outside {low:g} to {high:g}")
    return gains["error"], gains["monitor"], float(figures["common_mv"])


def demux_latency(folder, aperture):
    # from the last bit of a word at the CTLE output, an aperture after its clock's crossing, to
    # the clk1g rising edge that reads the word
    columns = ["time", "v(clk0)", "v(clk180)", "v(clk1g)", "v(rst)"] + [
        f"v({name})" for name in DATA_COLUMNS + ERROR_COLUMNS + MONITOR_COLUMNS]
    table = read_table(os.path.join(folder, "demux.txt"), columns)
    plan = read_table(os.path.join(folder, "demux_plan.txt"), ["bit", "placed", "release"])
    if list(plan["bit"].astype(int)) != list(range(len(plan["bit"]))) or len(plan["bit"]) % 2:
        raise FitError("the demux run's plan does not hold an even count of bits in order")
    times = table["time"]
    level = (table["v(clk1g)"].max() + table["v(clk1g)"].min()) / 2
    try:
        instants = np.empty(len(plan["placed"]))
        for start, clock in ((0, "v(clk0)"), (1, "v(clk180)")):
            instants[start::2] = sampling_crossings(plan["placed"][start::2], crossings(times, table[clock], level),
                                                    measures.CLOCK_PERIOD)
        latency, words = word_latency(times, table["v(clk1g)"], [table[f"v({name})"] for name in DATA_COLUMNS],
                                      [table[f"v({name})"] for name in ERROR_COLUMNS],
                                      [table[f"v({name})"] for name in MONITOR_COLUMNS], level,
                                      float(plan["release"][0]), sent_streams(len(plan["bit"]) // 2), instants)
    except MeasureError as error:
        raise FitError(f"the demux latency cannot be measured: {error}") from None
    latency_ps = (latency - aperture) * 1e12
    low, high = LATENCY_RANGE_PS
    if not low <= latency_ps <= high:
        raise FitError(f"the demux latency is {latency_ps:.0f} ps, outside {low:g} to {high:g} ps")
    return latency_ps, words


def step_time_constant(times, level, start, stop):
    # first-order fit of the remaining fraction between 80% and 5% of the step
    inside = (times >= start) & (times <= stop)
    times, level = times[inside], level[inside]
    final = np.mean(level[times > stop - 0.5e-9])
    remaining = (level - final) / (level[0] - final)
    chosen = (remaining < 0.8) & (remaining > 0.05)
    if chosen.sum() < 10:
        raise FitError(f"the DAC step at {start * 1e9:.2f} ns has too few points between 80% and 5% of its swing")
    slope = np.polyfit(times[chosen] - start, np.log(remaining[chosen]), 1)[0]
    if slope >= 0:
        raise FitError(f"the DAC step at {start * 1e9:.2f} ns does not settle")
    return -1.0 / slope


def dac_time_constant(folder):
    table = read_table(os.path.join(folder, "dac_step.txt"), ["time", "v(dlevp)", "v(dlevn)", "v(mlevp)", "v(mlevn)"])
    plan = read_table(os.path.join(folder, "dac_step_codes.txt"), ["start", "code"])
    starts = plan["start"]
    times = table["time"]
    constants = []
    for name in ("dlev", "mlev"):
        level = table[f"v({name}p)"] - table[f"v({name}n)"]
        for start, stop in zip(starts[1:], list(starts[2:]) + [times[-1]]):
            constants.append(step_time_constant(times, level, start, stop))
    return float(np.median(constants)), constants


def transistor_eye(times, differential, channel):
    try:
        return measures.eye_centre(times, differential, SENT, longest=model_runs.LONGEST_DELAY[channel])
    except MeasureError as error:
        if channel == "long":
            print(f"fit: the long channel's eye on transistors is closed ({error})", file=sys.stderr)
            return None
        raise


def centre_codes(phase, dlev_mv, error_gain, centre, level_of_ones, aperture=0.0):
    # the code whose data slicers sample at the centre, their clock crossing an aperture earlier
    target = np.mod(FIRST_BIT + centre - aperture, measures.CLOCK_PERIOD)
    code, _ = measures.nearest_code(dict(enumerate(phase)), target)
    dlev = int(np.argmin(np.abs(error_gain * np.asarray(dlev_mv) - level_of_ones * 1e3)))
    return code, dlev


def write_parameters(path, values, source_note):
    lines = [
        "# generated by model/fit.py; rerun the fit rather than edit",
        f"# {source_note}",
    ]
    for key, value in values.items():
        if isinstance(value, (list, np.ndarray)):
            array = np.asarray(value, dtype=float)
            lines.append(f"{key} {len(array)}")
            for row in range(0, len(array), 8):
                lines.append(" ".join(f"{item:.9g}" for item in array[row:row + 8]))
        elif isinstance(value, str):
            lines.append(f"{key} {value}")
        elif isinstance(value, (int, np.integer)):
            lines.append(f"{key} {int(value)}")
        else:
            lines.append(f"{key} {float(value):.9g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def build_waveform_model(build):
    folder = os.path.join(build, "waveform")
    done = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model"), "waveform", f"BUILD={build}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise FitError(f"the model does not build:\n{done.stdout[-3000:]}")
    return os.path.join(folder, "slice_model")


def model_waveform(binary, params, folder):
    path = os.path.join(folder, "model_waveform.txt")
    done = subprocess.run([binary, f"+params={params}", f"+waveform={path}"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=folder)
    if done.returncode != 0:
        raise FitError(f"the model's waveform run failed:\n{done.stdout[-3000:]}")
    table = read_table(path, ["time", "differential"])
    return table["time"], table["differential"]


def percent_error(model, transistors):
    return abs(model - transistors) / abs(transistors) * 100


def read_eye(folder):
    table = read_table(os.path.join(folder, "eye.txt"), ["time", "v(eqp)", "v(eqn)"])
    return table["time"], table["v(eqp)"] - table["v(eqn)"]


def fit(runs, eye_folder, channel, corner, output, build, boost):
    times, differential = read_eye(os.path.join(runs, eye_folder))
    pulse = fit_pulse(times, differential)
    check_polarity(pulse)

    eye = transistor_eye(times, differential, channel)
    centre = eye.centre if eye else main_cursor_delay(pulse)
    figures = pulse_figures(pulse, times, differential, centre)

    phase, spacing, monitor = phase_table(os.path.join(runs, "phases"))
    dlev, mlev = dac_levels(os.path.join(runs, "dac_levels"))
    tau, constants = dac_time_constant(os.path.join(runs, "dac_step"))
    error_gain, monitor_gain, common_mv = threshold_gains(os.path.join(runs, "thresholds"))
    instants = apertures(os.path.join(runs, "aperture"), error_gain, monitor_gain)
    latency_ps, latency_words = demux_latency(os.path.join(runs, "demux"), instants["data"].mean)
    level = measures.level_of_ones(times, differential, SENT, centre) if eye else figures.main
    code, dlev_code = centre_codes(phase, dlev * 1e3, error_gain, centre, level, instants["data"].mean)

    values = {
        "corner": corner,
        "channel": channel,
        "boost": boost,
        "unit_interval_ps": UNIT_INTERVAL * 1e12,
        "first_bit_ps": FIRST_BIT * 1e12,
        "clock_period_ps": measures.CLOCK_PERIOD * 1e12,
        "pulse_phases": pulse.phases,
        "pulse_taps": pulse.taps,
        "pulse_start_ps": pulse.start * 1e12,
        "offset_mv": pulse.offset * 1e3,
        "pulse_mv": pulse.samples * 1e3,
        "phase_ps": phase * 1e12,
        "spacing_ps": spacing * 1e12,
        "monitor_phase_ps": monitor * 1e12,
        "dlev_mv": dlev * 1e3,
        "mlev_mv": mlev * 1e3,
        "error_gain": error_gain,
        "monitor_gain": monitor_gain,
        "dac_tau_ps": tau * 1e12,
        "aperture_data_rising_ps": instants["data"].rising * 1e12,
        "aperture_data_falling_ps": instants["data"].falling * 1e12,
        "aperture_error_rising_ps": instants["error"].rising * 1e12,
        "aperture_error_falling_ps": instants["error"].falling * 1e12,
        "aperture_monitor_rising_ps": instants["monitor"].rising * 1e12,
        "aperture_monitor_falling_ps": instants["monitor"].falling * 1e12,
        "metastable_mv": METASTABLE_MV,
        "offset_sigma_mv": OFFSET_SIGMA_MV,
        "demux_latency_ps": latency_ps,
        "clk1g_delay_ps": CLK1G_DELAY_PS,
        "eye_centre_ps": centre * 1e12,
        "waveform_stop_ps": times[-1] * 1e12,
        "centre_code": code,
        "centre_dlev": dlev_code,
        "direct_eye_height_mv": 0.0,
        "direct_eye_width_ps": 0.0,
    }
    note = (f"from the block runs {eye_folder}, phases, thresholds, demux, dac_levels, dac_step and aperture of "
            f"benches/model_runs.py at {corner}")
    write_parameters(output, values, note)

    # the model's own eye, measured as the transistors' is, sets its eye centre
    os.makedirs(build, exist_ok=True)
    binary = build_waveform_model(build)
    model_times, model_differential = model_waveform(binary, os.path.abspath(output), build)
    model_eye = transistor_eye(model_times, model_differential, channel)
    if model_eye:
        values["eye_centre_ps"] = model_eye.centre * 1e12
        values["direct_eye_height_mv"] = model_eye.height * 1e3
        values["direct_eye_width_ps"] = model_eye.width * 1e12
        model_level = measures.level_of_ones(model_times, model_differential, SENT, model_eye.centre)
        values["centre_code"], values["centre_dlev"] = centre_codes(phase, dlev * 1e3, error_gain, model_eye.centre,
                                                                    model_level, instants["data"].mean)
        write_parameters(output, values, note)

    results = {
        "fit_residual_rms_mv": pulse.residual_rms * 1e3,
        "fit_residual_peak_mv": pulse.residual_peak * 1e3,
        "pulse_offset_mv": pulse.offset * 1e3,
        "main_cursor_mv": figures.main * 1e3,
        "pre_cursor_mv": figures.pre * 1e3,
        "post_cursor_mv": figures.post * 1e3,
        "long_run_level_mv": figures.dc_sum * 1e3,
        "dc_gain_db": 20 * np.log10(abs(figures.dc_sum) / 0.4),
        "long_run_ones_error_mv": figures.long_one_error * 1e3,
        "long_run_zeros_error_mv": figures.long_zero_error * 1e3,
        "dac_tau_ps": tau * 1e12,
        "dac_tau_spread_ps": (max(constants) - min(constants)) * 1e12,
        "error_gain": error_gain,
        "monitor_gain": monitor_gain,
        "threshold_common_mv": common_mv,
        "demux_latency_ps": latency_ps,
        "demux_words_compared": latency_words,
        "centre_code": values["centre_code"],
        "centre_dlev": values["centre_dlev"],
        **{f"aperture_{name}_{edge}_ps": getattr(instants[name], edge) * 1e12
           for name in ("data", "error", "monitor") for edge in ("rising", "falling")},
    }
    if eye:
        results.update({"transistor_eye_height_mv": eye.height * 1e3, "transistor_eye_width_ps": eye.width * 1e12,
                        "transistor_eye_centre_ps": eye.centre * 1e12})
    if model_eye:
        results.update({"model_eye_height_mv": model_eye.height * 1e3, "model_eye_width_ps": model_eye.width * 1e12,
                        "model_eye_centre_ps": model_eye.centre * 1e12})
    if eye and model_eye:
        results.update({"height_error_pct": percent_error(model_eye.height, eye.height),
                        "width_error_pct": percent_error(model_eye.width, eye.width)})
    return results


def main():
    parser = argparse.ArgumentParser(description="fit the real-number model to block runs")
    parser.add_argument("--runs", required=True, help="folder of the block runs of benches/model_runs.py")
    parser.add_argument("--channel", choices=("nominal", "long"), default="nominal")
    parser.add_argument("--corner", required=True, help="corner name, as tt_0v70_25c")
    parser.add_argument("--output", required=True)
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "model"))
    arguments = parser.parse_args()
    eye_folder = "eye" if arguments.channel == "nominal" else "eye_long"
    # the model is built and run from other folders, so the build folder is made absolute
    results = fit(arguments.runs, eye_folder, arguments.channel, arguments.corner, arguments.output,
                  os.path.abspath(arguments.build), BOOST_CODE)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import clock_spacing  # noqa: E402
import model_runs  # noqa: E402
from measure import lane_measures as measures  # noqa: E402
from measure import lane_timing  # noqa: E402
from measure import prbs_check  # noqa: E402
from measure.demux_check import sample_bus, words_to_stream  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL, prbs7  # noqa: E402
from measure.waveform import MeasureError, crossings, read_table, report  # noqa: E402
from bench_setup import (BOOST_CODE, DLEV_HIGH, DLEV_LOW, LONGEST_DELAY, MLEV_CODE, MLEV_HIGH,  # noqa: E402
                         MLEV_LOW, MONITOR_LEAD, BenchError, bias_level, bias_start, bus,
                         code_sources, dac_start, deck_head, ramped_supply, read_run, run_ngspice, signoff_inputs,
                         take_priority, write_spiceinit)

SENT = prbs7(prbs_check.SENT_BITS)

# the fewest words that hold the 254 bits of two PRBS-7 periods
COMPARED_WORDS = 16
GUARD = 0.015


# the data clock path of rx_slice, in the order in which the clock_spacing bench draws its offsets
CLOCK_PATH = ("xclk_rx", "xpi_data", "xcmos_data")


def mismatched_slice(folder, netlist, seed):
    # rx_slice with its data clock path flattened, each device carrying the offset that the
    # clock_spacing bench gives it at the same seed
    with open(netlist) as handle:
        definitions = clock_spacing.read_subcircuits(handle.read())
    generator = np.random.default_rng(seed)
    source = os.path.join(ROOT, "circuits", "rx_slice.sp")
    lines = open(source).read().splitlines()
    replaced = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] in CLOCK_PATH:
            if fields[0] != CLOCK_PATH[len(replaced)]:
                raise BenchError(f"{source} places {fields[0]} before {CLOCK_PATH[len(replaced)]}")
            nodes = [field for field in fields[1:] if "=" not in field]
            cell = nodes.pop()
            if cell not in definitions:
                raise BenchError(f"{netlist} holds no .subckt {cell}")
            devices = clock_spacing.instance(definitions, cell, fields[0], nodes, generator)
            replaced.append(fields[0])
            lines[lines.index(line)] = "\n".join([f"* {fields[0]} flattened under mismatch, seed {seed}", *devices])
    if replaced != list(CLOCK_PATH):
        raise BenchError(f"{source} holds {', '.join(replaced) or 'none'} of {', '.join(CLOCK_PATH)}")
    path = os.path.join(folder, "rx_slice_mismatched.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines).replace(".include circuits/", f".include {ROOT}/circuits/") + "\n")
    return path


def clock_seed():
    # a seed of the clock_spacing bench, under whose mismatch the data clock path runs
    text = os.environ.get("REUMON_CLOCK_SEED")
    if not text:
        return None
    if not text.isdigit() or int(text) not in clock_spacing.SEEDS:
        raise BenchError(f"REUMON_CLOCK_SEED is '{text}', not one of the clock_spacing bench's seeds "
                         f"{clock_spacing.SEEDS[0]} to {clock_spacing.SEEDS[-1]}")
    return int(text)


def lane_run(folder, header, netlist, vdd, codes, stop, release, pads, clock_seed=None):
    probes = " ".join([f"v(data{index})" for index in range(16)] + [f"v(err{index})" for index in range(16)]
                      + [f"v(mon{index})" for index in range(8)])
    outputs = f"{bus('data', 16)} {bus('err', 16)} {bus('mon', 8)} clk1g"
    vectors = (f"v(clk1g) {probes} v(xrx.eqp) v(xrx.eqn) v(xrx.clk0) v(xrx.clk180) v(xrx.clkm) v(xrx.dlevp) "
               "v(xrx.dlevn) v(xrx.mlevp) v(xrx.mlevn) i(vsupply)")
    channel_path, channel = model_runs.CHANNELS[model_runs.lane_channel()]
    if clock_seed is None:
        slice_path = f"{ROOT}/circuits/rx_slice.sp"
    else:
        slice_path = mismatched_slice(folder, netlist, clock_seed)
    lines = deck_head(f"* lane, transmitter through {channel} to the demux words", header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/benches/clock_source.inc",
        f".include {ROOT}/{channel_path}",
        f".include {slice_path}",
        "",
        "* the slice alone draws from vsupply",
        *ramped_supply(),
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "",
        "* The pads and the termination's common node are held at their common mode in the operating",
        "* point, so the coupling capacitors start charged as with a full supply and no current flows",
        "* into the unpowered termination. The slice's own supply ramps up after it.",
        f".ic v(padp)={pads:.6g} v(padn)={pads:.6g} v(xrx.xterm.common)={pads:.6g}",
        *bias_start("xrx.nbias", bias_level(folder, header, netlist)),
        *dac_start("xrx.dlev", codes["dlev_code"], DLEV_LOW, DLEV_HIGH, vdd),
        *dac_start("xrx.mlev", codes["mlev_code"], MLEV_LOW, MLEV_HIGH, vdd),
        "",
        "xtx txp txn bench tx_prbs7",
        f"xchannel txp txn padp padn {channel}",
        "xclock ckip ckin ckqp ckqn bench clock_source delay=0",
        f"vrstsource rstsource 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 15e-12:.6g} 0)",
        "rrst rstsource rst 50",
        *code_sources("boost", 3, BOOST_CODE),
        *code_sources("pi_code", 6, codes["pi_code"]),
        *code_sources("mon_code", 6, codes["mon_code"]),
        *code_sources("dlev", 5, codes["dlev_code"]),
        *code_sources("mlev", 5, codes["mlev_code"]),
        "",
        f"xrx padp padn ckip ckin ckqp ckqn iref rst {bus('boost', 3)} {bus('pi_code', 6)} {bus('mon_code', 6)}",
        f"+ {bus('dlev', 5)} {bus('mlev', 5)} {outputs} vdd 0 rx_slice",
        "",
        "* logic inputs",
        *[f"cload{net} {net} 0 {{0.6f*cscale}}" for net in outputs.split()],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* A BSIM-CMG evaluation turns to NaN on a fast StrongARM node when the step grows to 2 or 4 ps,",
        "* and the run stops with the timestep too small, so the step is held to 1 ps.",
        "* only the vectors written out are kept, which saves about 1.5 GB a run",
        f"save {vectors}",
        f"tran 1p {stop:.6g} 0 1p",
        f"wrdata lane.txt {vectors}",
        "echo lane_run_done",
        ".endc",
    ]
    cpu = run_ngspice(folder, "lane", lines, "lane_run_done")
    return cpu, read_run(folder, "lane", vectors.split(), stop)


def words_of(table, prefix, width, edges, vdd):
    columns = [table[f"v({prefix}{index})"] for index in range(width)]
    return sample_bus(table["time"], columns, edges, vdd / 2)


def check_lane(table, codes, vdd, release, gains, phase, apertures):
    times = table["time"]
    differential = table["v(xrx.eqp)"] - table["v(xrx.eqn)"]
    eye = measures.eye_centre(times, differential, SENT, longest=LONGEST_DELAY)
    even = crossings(times, table["v(xrx.clk0)"], vdd / 2)
    odd = crossings(times, table["v(xrx.clk180)"], vdd / 2)
    settled = even[even > release]
    if len(settled) < 2:
        raise BenchError("clk0 does not run after the reset is released")
    drift = float(measures.wrap(measures.edge_phase(settled) - phase)) * 1e12
    spacing = measures.spacing_error(odd[odd > release], settled)
    print(f"CTLE output eye in the lane: centre {eye.centre * 1e12:.1f} ps after the bit leaves the transmitter, "
          f"{eye.height * 1e3:.1f} mV high, {eye.width * 1e12:.1f} ps wide; clk0 {drift:+.2f} ps from its phase "
          f"in the code search; clk180 {spacing * 1e12:+.2f} ps from half a period after clk0", file=sys.stderr)

    # data words
    word_edges = crossings(times, table["v(clk1g)"], vdd / 2)
    word_edges = word_edges[word_edges > release + 8 * measures.CLOCK_PERIOD]
    if len(word_edges) == 0:
        raise BenchError("clk1g never rises after the reset is released")
    data = words_of(table, "data", 16, word_edges, vdd)
    found = prbs_check.check(data, word_edges, SENT)
    chosen = slice(found.first_word, found.first_word + found.words)
    latency = word_edges[found.first_word] - (FIRST_BIT + (found.offset + 16 * found.first_word + 15) * UNIT_INTERVAL)
    print(f"words aligned at bit offset {found.offset}, {found.words} words from word {found.first_word} "
          f"(bit {found.offset + 16 * found.first_word}, read at {word_edges[found.first_word] * 1e9:.4f} ns), "
          f"last bit of a word to its clk1g edge {latency * 1e9:.3f} ns", file=sys.stderr)

    # energy over the compared words
    start, stop = word_edges[found.first_word], word_edges[found.first_word + found.words - 1]
    energy = measures.energy_pj(times, table["i(vsupply)"], vdd, start, stop)

    # baseline from the first bit's arrival at the CTLE output
    baseline = measures.baseline_mv(times, differential, FIRST_BIT + eye.centre - UNIT_INTERVAL / 2)

    # DAC outputs over the compared words, settled within half a step
    dlev = measures.settled_level(times, table["v(xrx.dlevp)"] - table["v(xrx.dlevn)"], start, stop,
                                  (DLEV_HIGH - DLEV_LOW) / 31 / 2)
    mlev = measures.settled_level(times, table["v(xrx.mlevp)"] - table["v(xrx.mlevn)"], start, stop,
                                  (MLEV_HIGH - MLEV_LOW) / 31 / 2)
    print(f"DAC outputs over the compared words: dlev {dlev * 1e3:.2f} mV, mlev {mlev * 1e3:.2f} mV",
          file=sys.stderr)

    # monitor clock against the data clock
    monitor_edges = crossings(times, table["v(xrx.clkm)"], vdd / 2)
    monitor_offset = measures.clock_offset(monitor_edges[monitor_edges > start], settled[settled > start])
    print(f"clkm - clk0 = {monitor_offset * 1e12:+.2f} ps at mon_code {codes['mon_code']}", file=sys.stderr)

    # error words predicted from the CTLE output at the error slicers' instants after the clk0 and clk180 edges
    edges = np.sort(np.concatenate([even, odd]))
    threshold = gains["error"] * dlev
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, GUARD, *apertures["error"])
    positions = measures.error_positions(edges, eye.centre, found.offset, found.first_word, found.words)
    errors = words_to_stream(words_of(table, "err", 16, word_edges, vdd)[chosen])
    error_check = measures.compare_stream(errors, positions, predicted, usable)

    # monitor words predicted at the monitor slicer's instants after the clkm edges
    threshold = gains["monitor"] * mlev
    predicted, usable = measures.predict_samples(times, differential, monitor_edges, threshold, GUARD,
                                                 *apertures["monitor"])
    even_positions = measures.error_positions(even, eye.centre, found.offset, found.first_word, found.words)
    positions = measures.monitor_positions(monitor_edges, even, even_positions)
    monitor = words_to_stream(words_of(table, "mon", 8, word_edges, vdd)[chosen])
    monitor_check = measures.compare_stream(monitor, positions, predicted, usable)

    return {
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ps": eye.width * 1e12,
        "bits": found.bits,
        "errors": found.errors,
        "energy_pj": energy,
        "baseline_mv": baseline,
        "err_compared": error_check.compared,
        "err_mismatches": error_check.mismatches,
        "mon_compared": monitor_check.compared,
        "mon_mismatches": monitor_check.mismatches,
        "monitor_offset_ps": monitor_offset * 1e12,
        "spacing_error_ps": spacing * 1e12,
    }


def parameter_list(params, key):
    # a list the fit wrote as "key count" followed by its values
    words = open(params).read().split()
    if key not in words:
        raise BenchError(f"{params} holds no {key}")
    index = words.index(key)
    count = int(words[index + 1])
    values = np.array([float(word) for word in words[index + 2:index + 2 + count]])
    if len(values) != count or not np.all(np.isfinite(values)):
        raise BenchError(f"{params} holds a garbled {key}")
    return values


def parameter_value(params, key):
    words = open(params).read().split()
    if key not in words:
        raise BenchError(f"{params} holds no {key}")
    value = float(words[words.index(key) + 1])
    if not np.isfinite(value):
        raise BenchError(f"{params} holds a garbled {key}")
    return value


def transmitter_common_mode(folder):
    table = read_table(os.path.join(folder, "eye", "eye.txt"), ["time", "v(eqp)", "v(eqn)", "v(padp)"])
    return float(table["v(padp)"][0])


def model_codes(folder, header, netlist, vdd):
    # the corner's block runs, the fit and the model runs with the logic and the training code
    import model as lane_model

    # The lane transient waits for the fit, whose runs go three at a time, the longest first.
    params = lane_model.fit_here(folder, jobs=3)
    binary = lane_model.build_lane(os.path.join(folder, "build"))
    height, width = lane_model.direct_eye(params)
    used = lane_model.used_parameters(params)
    runs = lane_model.run_offsets(binary, params, folder)
    lane_model.codes_found(runs)
    figures = {**lane_model.figures_of(runs, height), **used}
    figures["direct_width_ps"] = width
    return figures, params


def lane_timing_of(folder, params, phase, eye_centre, vdd):
    # The reset's release sets which bits each word holds. It is placed so that the first word
    # starts with the first bit sent that clk0 samples, from the clk1g delay after the release and
    # the latency that the corner's demux run measured, and the run ends once COMPARED_WORDS have
    # been read. The transmitter's first bit, the channel and the latency are all that comes before.
    demux = os.path.join(folder, "demux")
    plan = read_table(os.path.join(demux, "demux_plan.txt"), ["bit", "placed", "release"])
    table = read_table(os.path.join(demux, "demux.txt"), ["time", "v(clk1g)"])
    delay = lane_timing.clk1g_delay(table["time"], table["v(clk1g)"], float(plan["release"][0]), vdd / 2)
    aperture = np.mean([parameter_value(params, f"aperture_data_{edge}_ps") for edge in ("rising", "falling")])
    crossing_to_edge = (parameter_value(params, "demux_latency_ps") + aperture) * 1e-12
    timing = lane_timing.lane_timing(phase, eye_centre, crossing_to_edge, delay, COMPARED_WORDS)
    print(f"reset released at {timing.release * 1e9:.4f} ns for words from bit {timing.first_bit}, the first read at "
          f"{timing.first_edge * 1e9:.4f} ns, from a clk1g delay of {delay * 1e12:.1f} ps after the release and "
          f"{crossing_to_edge * 1e12:.1f} ps from the last bit's clock crossing to its clk1g edge; the run ends at "
          f"{timing.stop * 1e9:.4f} ns", file=sys.stderr)
    return timing


def main(clock_seed=None):
    take_priority("lane bench")
    header, netlist, folder, vdd = signoff_inputs()
    write_spiceinit(folder)

    found, params = model_codes(folder, header, netlist, vdd)
    report(found)
    codes = {
        "pi_code": found["pi_code"],
        "mon_code": (found["pi_code"] - MONITOR_LEAD) % measures.PI_CODES,
        "dlev_code": found["dlev_code"],
        "mlev_code": MLEV_CODE,
    }
    print(f"codes from the logic on the model: pi_code {codes['pi_code']} (mean {found['mean_pi_code']:.2f}), "
          f"dlev {codes['dlev_code']} (mean {found['mean_dlev']:.2f}), mon_code {codes['mon_code']}", file=sys.stderr)
    sys.stdout.flush()
    phase = parameter_list(params, "phase_ps")[codes["pi_code"]] * 1e-12
    pads = transmitter_common_mode(folder)
    eye_centre = parameter_value(params, "eye_centre_ps") * 1e-12

    timing = lane_timing_of(folder, params, phase, eye_centre, vdd)
    if clock_seed is not None:
        print(f"the data clock path runs under the clock_spacing bench's mismatch of seed {clock_seed}, on codes that "
              "the model found with the clock path's mean offsets", file=sys.stderr)
    cpu, table = lane_run(folder, header, netlist, vdd, codes, timing.stop, timing.release, pads, clock_seed)

    apertures = {name: tuple(parameter_value(params, f"aperture_{name}_{edge}_ps") * 1e-12
                             for edge in ("rising", "falling"))
                 for name in ("error", "monitor")}
    gains = {name: parameter_value(params, f"{name}_gain") for name in ("error", "monitor")}
    print(f"error and monitor samples predicted with the fit's threshold gains, error {gains['error']:.4f} and "
          f"monitor {gains['monitor']:.4f}", file=sys.stderr)
    figures = check_lane(table, codes, vdd, timing.release, gains, phase, apertures)
    figures["height_error_pct"] = abs(found["direct_height_mv"] - figures["eye_height_mv"]) / figures["eye_height_mv"] * 100
    figures["width_error_pct"] = abs(found["direct_width_ps"] - figures["eye_width_ps"]) / figures["eye_width_ps"] * 100
    figures["bits_simulated"] = int((timing.stop - FIRST_BIT) / UNIT_INTERVAL)
    figures["cpu_s"] = cpu
    report(figures)
    if figures["baseline_mv"] > 5:
        raise BenchError(f"the CTLE output's mean moved {figures['baseline_mv']:.2f} mV between the first and the last "
                         "PRBS period, more than 5 mV: the AC coupling holds a baseline offset")


def run():
    import fit
    import model as lane_model

    try:
        main(clock_seed())
    except (BenchError, MeasureError, lane_model.RunError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run()

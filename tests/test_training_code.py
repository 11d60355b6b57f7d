import math
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOFTWARE = os.path.join(ROOT, "sw")
DRIVERS = os.path.join(ROOT, "tests", "training")
CASES = os.path.join(ROOT, "tests", "cases")
BUS_MASTER = os.path.join(ROOT, "model", "bench", "bus_master.sv")
REGISTERS = os.path.join(ROOT, "rtl", "reumon_registers_pkg.sv")
SOURCES = ["bus.c", "training.c", "eye.c"]
FLAGS = ["-O2", "-Wall", "-Wextra", "-Werror"]

# monitor thresholds at the CTLE output, 5.16 mV DAC steps times a threshold gain of 1.8
LEVELS = 1.8 * (-80.0 + 160.0 * np.arange(32) / 31)
STEP = LEVELS[1] - LEVELS[0]
DENSITY_LIMIT = 0.001
SAMPLES = 4096
SIGMA = 20.0
CROSSING_SIGMA = 40.0
PHASES_PER_UI = 32

WIDE = dict(half=6, high=80.0, low=-70.0)
NARROW = dict(half=4, high=70.0, low=-60.0)
NARROW_TALL = dict(half=4, high=90.0, low=-80.0)
SLOPE = 2.0


def eye_rails(phase, eyes):
    # two rails of equal weight inside an eye, one wide crossing cloud elsewhere
    for centre, shape in eyes:
        distance = abs((phase - centre + 32) % 64 - 32)
        slope = shape.get("slope", SLOPE)
        if distance <= shape["half"]:
            return [(0.5, shape["high"] - slope * distance, SIGMA), (0.5, shape["low"] + slope * distance, SIGMA)]
    return [(1.0, 0.0, CROSSING_SIGMA)]


def fraction_above(level, rails):
    return sum(weight * 0.5 * math.erfc((level - mean) / (sigma * math.sqrt(2))) for weight, mean, sigma in rails)


def density_at(level, rails):
    return sum(weight * math.exp(-0.5 * ((level - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
               for weight, mean, sigma in rails)


def limit_crossing(rails, inside, outside):
    for _ in range(80):
        middle = 0.5 * (inside + outside)
        if density_at(middle, rails) < DENSITY_LIMIT:
            inside = middle
        else:
            outside = middle
    return 0.5 * (inside + outside)


def expected_edges(phase, eyes):
    rails = eye_rails(phase, eyes)
    return limit_crossing(rails, 0.0, -150.0), limit_crossing(rails, 0.0, 150.0)


def gaussian_counts(eyes, levels=LEVELS, samples=SAMPLES):
    return np.array([[round(samples * fraction_above(level, eye_rails(phase, eyes))) for level in levels]
                     for phase in range(64)])


def write_scan(path, counts, levels=LEVELS, samples=SAMPLES, points=None):
    flat = np.asarray(counts).reshape(-1)[:points]
    with open(path, "w") as file:
        file.write(f"{samples}\n")
        file.write(" ".join(f"{level:.6f}" for level in levels) + "\n")
        for start in range(0, len(flat), 32):
            file.write(" ".join(str(int(count)) for count in flat[start:start + 32]) + "\n")
    return str(path)


def parse(output, prefix):
    values = {}
    for line in output.splitlines():
        if line.startswith(prefix + ": ") and " = " in line:
            name, value = line[len(prefix) + 2:].split(" = ", 1)
            values[name] = value
    return values


def open_phases(eyes):
    return [phase for phase in range(64)
            if any(abs((phase - centre + 32) % 64 - 32) <= shape["half"] for centre, shape in eyes)]


def centre_offset_ui(centre):
    return (((centre % PHASES_PER_UI) + 16) % PHASES_PER_UI - 16) / PHASES_PER_UI


@pytest.fixture(scope="module")
def programs(tmp_path_factory):
    if shutil.which("gcc") is None:
        pytest.fail("gcc is not on PATH, so the training code cannot be built")
    folder = tmp_path_factory.mktemp("training_code")
    include = ["-I", SOFTWARE, "-I", DRIVERS]
    built = {}
    for name, files in {
        "eye_check": [os.path.join(SOFTWARE, "eye.c"), os.path.join(DRIVERS, "eye_check.c"),
                      os.path.join(DRIVERS, "scan_file.c")],
        "stub_bench": [os.path.join(SOFTWARE, source) for source in SOURCES]
                      + [os.path.join(DRIVERS, "stub_bench.c"), os.path.join(DRIVERS, "scan_file.c")],
    }.items():
        target = str(folder / name)
        subprocess.run(["gcc", "-std=c11", *FLAGS, *include, *files, "-lm", "-o", target], check=True)
        built[name] = target
    return built


def eye_check(programs, path, *options):
    run = subprocess.run([programs["eye_check"], path, *options], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def stub(programs, path, mode="all", words=1000, fault="none"):
    run = subprocess.run([programs["stub_bench"], path, mode, str(words), fault], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def openings(output):
    rows = {}
    for line in output.splitlines():
        if line.startswith("opening "):
            _, phase, opening, low, high = line.split()
            rows[int(phase)] = (float(opening), float(low), float(high))
    return rows


@pytest.mark.parametrize("source", SOURCES)
def test_sources_compile_as_cxx(source):
    # Verilator builds the .c files with the C++ compiler
    if shutil.which("g++") is None:
        pytest.fail("g++ is not on PATH")
    subprocess.run(["g++", "-x", "c++", *FLAGS, "-I", SOFTWARE, "-c", os.path.join(SOFTWARE, source),
                    "-o", os.devnull], check=True)


@pytest.mark.parametrize("wide_centre,narrow_centre", [(62, 30), (29, 61)])
def test_two_gaussian_scan_gives_known_eye(programs, tmp_path, wide_centre, narrow_centre):
    eyes = [(wide_centre, WIDE), (narrow_centre, NARROW)]
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", gaussian_counts(eyes)))
    assert code == 0, output
    found = parse(output, "eye")
    rows = openings(output)

    low, high = expected_edges(wide_centre, eyes)
    assert int(found["height_phase"]) == wide_centre
    assert float(found["height_mv"]) == pytest.approx(high - low, abs=4.0)
    assert int(found["width_phases"]) == 2 * WIDE["half"] + 1
    assert float(found["width_ui"]) == pytest.approx((2 * WIDE["half"] + 1) / 32, abs=1e-9)
    assert float(found["centre_ui"]) == pytest.approx(centre_offset_ui(wide_centre), abs=1e-9)

    assert sorted(phase for phase, row in rows.items() if row[0] > 0) == sorted(open_phases(eyes))
    for phase in open_phases(eyes):
        low, high = expected_edges(phase, eyes)
        assert rows[phase][1] == pytest.approx(low, abs=2.5), phase
        assert rows[phase][2] == pytest.approx(high, abs=2.5), phase


@pytest.mark.parametrize("tall_centre,wide_centre", [(30, 62), (62, 30)])
def test_height_and_width_come_from_the_best_eye_in_either_order(programs, tmp_path, tall_centre, wide_centre):
    eyes = [(wide_centre, WIDE), (tall_centre, NARROW_TALL)]
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", gaussian_counts(eyes)))
    assert code == 0, output
    found = parse(output, "eye")
    low, high = expected_edges(tall_centre, eyes)
    assert int(found["height_phase"]) == tall_centre
    assert float(found["height_mv"]) == pytest.approx(high - low, abs=4.0)
    assert int(found["width_phases"]) == 2 * WIDE["half"] + 1
    assert float(found["centre_ui"]) == pytest.approx(centre_offset_ui(wide_centre), abs=1e-9)


def test_density_is_the_central_difference_of_the_gaussians(programs, tmp_path):
    eyes = [(62, WIDE), (30, NARROW)]
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", gaussian_counts(eyes)), "density")
    assert code == 0, output
    density = np.zeros((64, 32))
    for line in output.splitlines():
        if line.startswith("density "):
            _, phase, level, value = line.split()
            density[int(phase), int(level)] = float(value)

    for phase in (0, 10, 30, 62):
        rails = eye_rails(phase, eyes)
        for level in range(1, 31):
            expected = (fraction_above(LEVELS[level - 1], rails) - fraction_above(LEVELS[level + 1], rails)) \
                / (LEVELS[level + 1] - LEVELS[level - 1])
            assert density[phase, level] == pytest.approx(expected, abs=2e-5), (phase, level)

    # the upper rail of the widest opening peaks near 80 mV at about the Gaussian's own peak
    upper = int(np.argmin(np.abs(LEVELS - WIDE["high"])))
    peak = 0.5 / (SIGMA * math.sqrt(2 * math.pi))
    assert density[62, upper] == pytest.approx(peak, rel=0.1)
    assert density[62, upper] > 0


def test_swapped_levels_give_the_same_eye(programs, tmp_path):
    eyes = [(62, WIDE), (30, NARROW)]
    counts = gaussian_counts(eyes)
    code, straight = eye_check(programs, write_scan(tmp_path / "straight.txt", counts), "density")
    assert code == 0, straight
    code, swapped = eye_check(programs, write_scan(tmp_path / "swapped.txt", counts[:, ::-1], LEVELS[::-1]),
                              "density")
    assert code == 0, swapped

    assert parse(swapped, "eye") == parse(straight, "eye")
    assert openings(swapped) == openings(straight)
    straight_density = [line.split() for line in straight.splitlines() if line.startswith("density ")]
    swapped_density = {(line.split()[1], line.split()[2]): line.split()[3]
                       for line in swapped.splitlines() if line.startswith("density ")}
    for _, phase, level, value in straight_density:
        assert float(swapped_density[(phase, str(31 - int(level)))]) == pytest.approx(float(value), rel=1e-12)


def test_levels_swapped_without_their_counts_are_refused(programs, tmp_path):
    counts = gaussian_counts([(62, WIDE), (30, NARROW)])
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", counts, LEVELS[::-1]))
    assert code == 1
    assert "refused = counts do not saturate at the lowest level" in output


@pytest.mark.parametrize("shape,end", [
    (dict(half=6, high=150.0, low=-70.0), "highest"),
    (dict(half=6, high=80.0, low=-150.0), "lowest"),
])
def test_scan_that_does_not_saturate_is_refused(programs, tmp_path, shape, end):
    counts = gaussian_counts([(62, shape), (30, NARROW)])
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", counts))
    assert code == 1
    assert f"refused = counts do not saturate at the {end} level" in output


def test_scan_cut_short_is_refused(programs, tmp_path):
    counts = gaussian_counts([(62, WIDE), (30, NARROW)])
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", counts, points=1500))
    assert code == 1
    assert "refused = scan holds 1500 of 2048 points" in output


def test_garbled_scan_file_fails(programs):
    code, output = eye_check(programs, os.path.join(CASES, "eye_scan_garbled.txt"))
    assert code == 2
    assert "garbled after 37 counts" in output


def test_missing_scan_file_fails(programs, tmp_path):
    code, output = eye_check(programs, str(tmp_path / "absent.txt"))
    assert code == 2
    assert "cannot open" in output


def test_count_above_the_samples_is_refused(programs, tmp_path):
    counts = gaussian_counts([(62, WIDE), (30, NARROW)])
    counts[17, 9] = SAMPLES + 1
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", counts))
    assert code == 1
    assert "refused = count 4097 at phase step 17 level code 9 exceeds" in output


@pytest.mark.parametrize("broken", ["repeat", "nan"])
def test_levels_not_monotonic_are_refused(programs, tmp_path, broken):
    levels = LEVELS.copy()
    levels[12] = levels[11] if broken == "repeat" else float("nan")
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", gaussian_counts([(62, WIDE)]), levels))
    assert code == 1
    assert "refused = scan levels are not strictly monotonic" in output


def test_constant_input_has_no_eye(programs, tmp_path):
    counts = np.array([[round(SAMPLES * fraction_above(level, [(1.0, 90.0, SIGMA)])) for level in LEVELS]
                       for _ in range(64)])
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", counts))
    assert code == 0, output
    found = parse(output, "eye")
    assert float(found["height_mv"]) == 0.0
    assert int(found["width_phases"]) == 0


def test_eye_open_at_every_phase_is_refused(programs, tmp_path):
    eyes = [(0, dict(half=32, high=80.0, low=-70.0, slope=0.0))]
    code, output = eye_check(programs, write_scan(tmp_path / "scan.txt", gaussian_counts(eyes)))
    assert code == 1
    assert "refused = eye is open at every phase step" in output


@pytest.fixture
def good_scan(tmp_path):
    return write_scan(tmp_path / "scan.txt", gaussian_counts([(62, WIDE), (30, NARROW)]))


def test_training_sequence_on_the_stub_bus(programs, tmp_path, good_scan):
    code, output = stub(programs, good_scan, "all", 1000)
    assert code == 0, output
    found = parse(output, "training")
    bench = parse(output, "stub")

    assert bench["lock_timeout_written"] == "2000"
    assert bench["dlev_timeout_written"] == "4900"
    assert bench["counts_read"] == "2048"
    assert bench["protocol_faults"] == "0"
    assert bench["bus_next"] == "0"

    # the stub trains for 1234 enabled cycles and spends 3 of them on each access
    assert 2.468 <= float(found["train_us"]) <= 2.468 + 0.024
    assert found["trained"] == "1"
    assert found["lock_timeout"] == found["dlev_timeout"] == found["check_failed"] == "0"
    assert (found["pi_code"], found["mon_code"], found["dlev_code"], found["mlev_code"]) == ("37", "33", "19", "5")
    assert found["boost_code"] == "5"
    assert 32000 <= int(found["tracking_bits"]) <= 32000 + 32 * 8
    assert found["tracking_errors"] == "3"
    assert found["cdr_integral"] == "-1234"
    assert found["scan_samples"] == str(SAMPLES)
    assert found["status"] == "done"

    _, alone = eye_check(programs, good_scan)
    eye = parse(alone, "eye")
    assert found["eye_height_mv"] == f"{float(eye['height_mv']):.2f}"
    assert found["eye_width_ui"] == f"{float(eye['width_ui']):.5f}"
    assert found["eye_phase_step"] == eye["height_phase"]
    assert found["eye_centre_ui"] == f"{float(eye['centre_ui']):.5f}"


def test_swapped_levels_through_the_training_sequence(programs, tmp_path, good_scan):
    counts = gaussian_counts([(62, WIDE), (30, NARROW)])
    swapped = write_scan(tmp_path / "swapped.txt", counts[:, ::-1], LEVELS[::-1])
    code, straight_output = stub(programs, good_scan, "scan")
    assert code == 0, straight_output
    code, swapped_output = stub(programs, swapped, "scan")
    assert code == 0, swapped_output
    names = ["eye_height_mv", "eye_width_ui", "eye_phase_step", "eye_low_mv", "eye_high_mv", "eye_centre_ui"]
    straight, turned = parse(straight_output, "training"), parse(swapped_output, "training")
    assert [turned[name] for name in names] == [straight[name] for name in names]


@pytest.mark.parametrize("fault,flag,train_us,reason", [
    ("lock_timeout", "lock_timeout", 4.0, "training stopped on the lock time-out"),
    ("dlev_timeout", "dlev_timeout", 9.8, "training stopped on the dLev time-out"),
])
@pytest.mark.parametrize("mode", ["train", "all"])
def test_training_time_out_is_reported_and_refused(programs, good_scan, fault, flag, train_us, reason, mode):
    code, output = stub(programs, good_scan, mode, 1000, fault)
    assert code == 1, output
    found = parse(output, "training")
    assert found[flag] == "1"
    assert found["trained"] == "0"
    assert train_us <= float(found["train_us"]) <= train_us + 0.024
    assert found["refused"] == reason
    assert found["status"] == "refused"
    assert "tracking_bits" not in found and "eye_height_mv" not in found
    assert parse(output, "stub")["bus_next"] == "-1"


@pytest.mark.parametrize("fault,reason", [
    ("out_of_order", "scan point out of order, expected phase step 21 level code 28, "
                     "read phase step 21 level code 29"),
    ("scan_timeout", "scan_timeout set while waiting for phase step 21 level code 28"),
    ("short_scan", "scan ended after 1500 of 2048 points"),
    ("extra_point", "scan offers a point beyond the last"),
    ("count_above", "count 4097 at phase step 21 level code 28 exceeds the 4096 samples of a point"),
    ("stuck_busy", "train_busy still set"),
    ("no_flag", "training ended with neither trained nor a time-out flag set"),
    ("bad_id", "ID reads 0x12345678, not 0x52450001"),
    ("no_setup", "training_setup was not called before the first access"),
    ("no_levels", "no training_level given for level code 7"),
])
def test_faults_on_the_stub_bus_are_refused(programs, good_scan, fault, reason):
    code, output = stub(programs, good_scan, "all", 1000, fault)
    assert code == 1, output
    found = parse(output, "training")
    assert found["refused"].startswith(reason)
    assert found["status"] == "refused"
    assert "eye_height_mv" not in found
    assert int(parse(output, "stub")["counts_read"]) <= 2048 + (fault == "extra_point")


def test_training_time_comes_from_cycles(programs, good_scan):
    # the stub spends three enabled cycles on each access, so a count of bus calls is a third of the time
    code, output = stub(programs, good_scan, "train")
    assert code == 0, output
    found = parse(output, "training")
    accesses = int(parse(output, "stub")["accesses"])
    assert accesses < 1234 / 2
    assert float(found["train_us"]) == pytest.approx(1234 * 0.002, abs=0.024)


def test_unsaturated_scan_is_refused_by_the_training_sequence(programs, tmp_path):
    counts = gaussian_counts([(62, dict(half=6, high=150.0, low=-70.0)), (30, NARROW)])
    code, output = stub(programs, write_scan(tmp_path / "scan.txt", counts), "scan")
    assert code == 1, output
    assert parse(output, "training")["refused"].startswith("counts do not saturate at the highest level")


@pytest.mark.parametrize("mode,words,reason", [
    ("trace", 1000, "mode 'trace' is none of train, track, scan or all"),
    ("track", 0, "tracking needs a positive word count, 0 given"),
])
def test_bad_set_up_is_refused(programs, good_scan, mode, words, reason):
    code, output = stub(programs, good_scan, mode, words)
    assert code == 1, output
    assert parse(output, "training")["refused"] == reason
    assert parse(output, "stub")["accesses"] == "0"


def test_bus_master_hands_accesses_across_in_verilator(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the bus master cannot be checked")
    sources = [REGISTERS, BUS_MASTER, os.path.join(DRIVERS, "fake_registers.sv"), os.path.join(DRIVERS, "bus_smoke.sv")]
    sources += [os.path.join(SOFTWARE, source) for source in SOURCES]
    subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
                    "-Wno-PROCASSINIT", "-Wno-UNUSEDPARAM", "--timescale", "1ps/1ps", "-j", "1", "--top-module", "bus_smoke", "--Mdir", str(tmp_path / "build"), "-o", "smoke", *sources],
                   check=True, capture_output=True, text=True)
    binary = str(tmp_path / "build" / "smoke")

    run = subprocess.run([binary], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = parse(run.stdout, "training")
    assert found["status"] == "done"
    assert found["train_us"] == "1.412"
    assert found["tracking_bits"] == "32000"
    assert parse(run.stdout, "smoke")["counts_read"] == "2048"
    # rails at +60 and -50 mV close levels 21 and 22 and levels 10 and 11, each holding half the samples
    edge_beyond = DENSITY_LIMIT / (0.5 / (2 * STEP)) * STEP
    assert float(found["eye_height_mv"]) == pytest.approx(LEVELS[20] - LEVELS[12] + 2 * edge_beyond, abs=0.01)
    assert found["eye_width_ui"] == f"{13 / 32:.5f}"
    assert found["eye_centre_ui"] == "0.00000"

    run = subprocess.run([binary, "+lock_fault", "+mode=train"], capture_output=True, text=True)
    assert run.returncode != 0
    found = parse(run.stdout, "training")
    assert found["lock_timeout"] == "1"
    assert found["refused"] == "training stopped on the lock time-out"

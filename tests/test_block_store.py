import os
import sys
import threading

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import block_store  # noqa: E402


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_0v665_125c\n.param wire=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n.subckt pi a b\n.ends pi\n")
    return str(header), str(netlist)


def run(store, key, folder, calls, text="phases\n", failure=None):
    with block_store.shared_run(store, key, folder) as kept:
        if not kept:
            calls.append(folder)
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "phases.txt"), "w") as handle:
                handle.write(text)
            if failure:
                raise failure


def test_key_ignores_the_bench_name_comment_and_follows_the_netlist(tmp_path, inputs):
    header, netlist = inputs
    first = block_store.run_key(ROOT, "phases", header, netlist, {"vdd": 0.665})
    other = tmp_path / "other.spice"
    other.write_text("* The cells of bench model\n.subckt pi a b\n.ends pi\n")
    assert block_store.run_key(ROOT, "phases", header, str(other), {"vdd": 0.665}) == first
    other.write_text("* The cells of bench model\n.subckt pi a c\n.ends pi\n")
    assert block_store.run_key(ROOT, "phases", header, str(other), {"vdd": 0.665}) != first
    assert block_store.run_key(ROOT, "eye", header, netlist, {"vdd": 0.665}) != first
    assert block_store.run_key(ROOT, "phases", header, netlist, {"vdd": 0.735}) != first
    assert block_store.run_key(ROOT, "phases", header, netlist, {"vdd": 0.665, "settle": 4e-9}) != first


def test_key_follows_the_wire_load_and_the_channel(tmp_path, inputs, monkeypatch):
    header, netlist = inputs
    first = block_store.run_key(ROOT, "eye", header, netlist, {})
    doubled = tmp_path / "doubled.spice"
    doubled.write_text("* ss_0v665_125c wire=2\n.param wire=2\n")
    assert block_store.run_key(ROOT, "eye", str(doubled), netlist, {}) != first
    monkeypatch.setenv("REUMON_CHANNEL", "connector")
    assert block_store.run_key(ROOT, "eye", header, netlist, {}) != first


def test_second_bench_takes_the_first_run(tmp_path):
    store, calls = str(tmp_path / "store"), []
    run(store, "k", str(tmp_path / "lane" / "phases"), calls)
    run(store, "k", str(tmp_path / "model" / "phases"), calls, text="never run\n")
    assert calls == [str(tmp_path / "lane" / "phases")]
    assert open(tmp_path / "model" / "phases" / "phases.txt").read() == "phases\n"
    assert not os.path.exists(tmp_path / "model" / "phases" / ".origin")
    run(store, "other", str(tmp_path / "model" / "eye"), calls)
    assert len(calls) == 2


def test_a_failed_run_is_not_kept(tmp_path):
    store, calls = str(tmp_path / "store"), []
    with pytest.raises(RuntimeError):
        run(store, "k", str(tmp_path / "lane" / "phases"), calls, failure=RuntimeError("timestep too small"))
    run(store, "k", str(tmp_path / "model" / "phases"), calls)
    assert calls == [str(tmp_path / "lane" / "phases"), str(tmp_path / "model" / "phases")]


def test_benches_at_once_run_a_block_once(tmp_path):
    store, calls = str(tmp_path / "store"), []
    threads = [threading.Thread(target=run, args=(store, "k", str(tmp_path / name / "phases"), calls))
               for name in ("lane", "model", "lane_mismatch")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    for name in ("lane", "model", "lane_mismatch"):
        assert open(tmp_path / name / "phases" / "phases.txt").read() == "phases\n"


def test_a_missing_netlist_fails(tmp_path, inputs):
    header, _ = inputs
    with pytest.raises(FileNotFoundError):
        block_store.run_key(ROOT, "phases", header, str(tmp_path / "missing.spice"), {})

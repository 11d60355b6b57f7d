import json
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
SDC = os.path.join(ROOT, "flow", "reumon.sdc")
CASES = os.path.join(ROOT, "tests", "cases", "sdc")
PACKAGE = "reumon_registers_pkg.sv"
TOP = "reumon_logic"
TOGGLE_OUTPUT = "u_enable_toggle.enable"
MULTICYCLES = {"-setup 2", "-hold 1"}

# Enables are pulled out of each module before flattening, and each register is named after the
# wire it drives, so that its instance survives into the flat netlist. The toggle's output is then
# tied to 0 and the logic folded: a register of the enabled side keeps only a constant-0 enable.
SCRIPT = """read_slang {sources} --top {top}
hierarchy -top {top}
proc
opt_expr
opt_clean
opt_dff -nosdff
rename -wire t:$*dff*
flatten
setattr -set keep 1 t:$*dff* t:$*latch* t:$sr
connect -unset {toggle}
connect -set {toggle} 1'b0
opt_expr -full
opt_clean
write_json {netlist}
"""


class ConstraintError(Exception):
    pass


def enabled_side(text):
    found = re.search(r"^set enabled_side \{([^}]*)\}", text, re.M)
    if not found:
        raise ConstraintError("the SDC sets no enabled_side list")
    instances = found.group(1).split()
    if not instances:
        raise ConstraintError("the SDC's enabled_side list is empty")
    for name in instances:
        if not re.fullmatch(r"u_\w+", name):
            raise ConstraintError(f"{name} in the enabled_side list is no instance name")
    if not re.search(r"^foreach instance \$enabled_side \{\n(.*\n)*?    lappend enabled_registers ", text, re.M):
        raise ConstraintError("the SDC does not build enabled_registers from the enabled_side list")

    # both multicycles run from the list to the list, and nothing else is multicycled
    lines = re.findall(r"^set_multicycle_path\b.*$", text, re.M)
    kinds = set()
    for line in lines:
        found = re.fullmatch(r"set_multicycle_path (-setup 2|-hold 1) -from \$enabled_registers "
                             r"-to \$enabled_registers", line.strip())
        if not found:
            raise ConstraintError(f"a multicycle does not run from the list to the list: {line}")
        kinds.add(found.group(1))
    if kinds != MULTICYCLES or len(lines) != len(MULTICYCLES):
        raise ConstraintError(f"the SDC's multicycles are {lines}, not one -setup 2 and one -hold 1")
    return instances


def read_enabled_side(path):
    if not os.path.isfile(path):
        raise ConstraintError(f"{path} does not exist")
    with open(path) as handle:
        return enabled_side(handle.read())


def sources(folder):
    names = sorted(name for name in os.listdir(folder) if name.endswith(".sv"))
    if PACKAGE not in names:
        raise ConstraintError(f"{folder} holds no {PACKAGE}")
    return [os.path.join(folder, name) for name in [PACKAGE] + [name for name in names if name != PACKAGE]]


def is_storage(kind):
    return "dff" in kind or "latch" in kind or kind == "$sr"


def loading_registers(rtl, instances, folder):
    # the registers of the listed instances that can load while the toggle's output is low
    yosys = shutil.which("yosys")
    if yosys is None:
        raise ConstraintError("yosys is not on the path")
    netlist = os.path.join(folder, "forced.json")
    script = os.path.join(folder, "forced.ys")
    with open(script, "w") as handle:
        handle.write(SCRIPT.format(sources=" ".join(sources(rtl)), top=TOP, toggle=TOGGLE_OUTPUT, netlist=netlist))
    run = subprocess.run([yosys, "-q", "-l", os.path.join(folder, "forced.log"), "-s", script],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise ConstraintError(f"yosys stopped with code {run.returncode}: {run.stderr.strip()[-400:]}")
    with open(netlist) as handle:
        cells = json.load(handle)["modules"][TOP]["cells"]

    bits = {name: 0 for name in instances}
    loading = []
    for name, cell in cells.items():
        if not is_storage(cell["type"]):
            continue
        if "." not in name or name.startswith("$"):
            raise ConstraintError(f"the register {name} carries no instance name")
        instance = name.split(".")[0]
        if instance not in bits:
            continue
        bits[instance] += len(cell["connections"]["Q"])
        enable = cell["connections"].get("EN")
        polarity = int(cell["parameters"].get("EN_POLARITY", "1"), 2)
        if "dff" not in cell["type"] or enable is None or any(bit != str(1 - polarity) for bit in enable):
            loading.append(name)
    unmatched = [name for name, count in bits.items() if count == 0]
    if unmatched:
        raise ConstraintError(f"the enabled_side list names {', '.join(unmatched)}, which hold no register")
    return sorted(loading)


def patched_rtl(folder, patch):
    copy = os.path.join(folder, "rtl")
    shutil.copytree(RTL, copy)
    run = subprocess.run(["patch", "-p1", "-d", folder, "-i", os.path.join(CASES, patch)], capture_output=True, text=True)
    if run.returncode != 0:
        raise ConstraintError(f"{patch} does not apply: {run.stdout.strip()}")
    return copy


def test_listed_registers_load_only_when_enabled(tmp_path):
    assert loading_registers(RTL, read_enabled_side(SDC), str(tmp_path)) == []


def test_register_loading_every_cycle_is_found(tmp_path):
    rtl = patched_rtl(str(tmp_path), "ones_every_cycle.patch")
    assert loading_registers(rtl, read_enabled_side(SDC), str(tmp_path)) == ["u_sample_counts.ones$adff"]


def test_one_cycle_stage_in_the_list_is_found(tmp_path):
    loading = loading_registers(RTL, ["u_word_capture", "u_word_pair"], str(tmp_path))
    assert loading and all(name.startswith("u_word_pair.") for name in loading)


def test_unknown_instance_fails(tmp_path):
    with pytest.raises(ConstraintError, match="u_no_such_block"):
        loading_registers(RTL, ["u_cdr_loop", "u_no_such_block"], str(tmp_path))


def test_missing_list_fails(tmp_path):
    with open(SDC) as handle:
        text = handle.read()
    cut = re.sub(r"^set enabled_side \{[^}]*\}\n", "", text, flags=re.M)
    assert cut != text
    path = tmp_path / "reumon.sdc"
    path.write_text(cut)
    with pytest.raises(ConstraintError, match="no enabled_side list"):
        read_enabled_side(str(path))
    with pytest.raises(ConstraintError, match="does not exist"):
        read_enabled_side(str(tmp_path / "absent.sdc"))


def test_blanket_multicycle_fails():
    with open(SDC) as handle:
        text = handle.read()
    blanket = text + "set_multicycle_path -setup 2 -from [all_registers] -to [all_registers]\n"
    with pytest.raises(ConstraintError, match="from the list to the list"):
        enabled_side(blanket)

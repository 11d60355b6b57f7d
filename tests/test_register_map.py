import os

import pytest

from measure.register_map import differences, read_header, read_package
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGE = os.path.join(ROOT, "rtl", "reumon_registers_pkg.sv")
HEADER = os.path.join(ROOT, "sw", "registers.h")


def changed(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert text.count(old) == 1, f"{source} no longer holds {old!r}"
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new))
    return str(path)


def test_header_matches_package():
    package, header = read_package(PACKAGE), read_header(HEADER)
    assert differences(package, header) == []
    assert header.others == {"ENABLED_CYCLE_NS": "2.0"}


def test_package_reads_as_the_map():
    package = read_package(PACKAGE)
    assert len(package.addresses) == 23
    assert package.addresses["REGISTER_STATUS"] == 0x08
    assert package.addresses["REGISTER_LOCK_RUN"] == 0x58
    assert package.identifiers == {"REUMON_ID": 0x52450001}
    assert package.bits["STATUS_CHECK_FAILED"] == 10
    assert package.bits["CONTROL_FORCE"] == 4
    assert package.fields["CODES_DLEV"] == (16, 5)
    assert package.fields["FORCE_DLEV"] == (16, 5)


def test_header_reads_as_the_map():
    header = read_header(HEADER)
    assert header.addresses["REGISTER_CHECK_SAMPLES"] == 0x54
    assert header.bits["STATUS_LOCKED"] == 9
    assert header.fields["SCAN_POINT_LEVEL"] == (8, 5)


@pytest.mark.parametrize("old, new, difference", [
    ("#define REGISTER_FORCE 0x48u", "#define REGISTER_FORCE 0x5Cu",
     "REGISTER_FORCE is 72 in the package and 92 in the header"),
    ("#define REGISTER_CYCLES 0x34u\n", "", "REGISTER_CYCLES is in the package but not in the header"),
    ("#define STATUS_LOCKED (1u << 9)", "#define STATUS_LOCKED (1u << 11)",
     "STATUS_LOCKED is 9 in the package and 11 in the header"),
    ("#define CODES_DLEV_MASK 0x1Fu", "#define CODES_DLEV_MASK 0x3Fu",
     "CODES_DLEV is (16, 5) in the package and (16, 6) in the header"),
    ("#define CODES_MON_SHIFT 8u", "#define CODES_MON_SHIFT 7u",
     "CODES_MON is (8, 6) in the package and (7, 6) in the header"),
    ("#define REUMON_ID 0x52450001u", "#define REUMON_ID 0x52450002u",
     "REUMON_ID is 1380253697 in the package and 1380253698 in the header"),
    ("#define REGISTER_ID 0x00u\n", "#define REGISTER_ID 0x00u\n#define REGISTER_SPARE 0x5Cu\n",
     "REGISTER_SPARE is in the header but not in the package"),
])
def test_header_that_differs_is_named(tmp_path, old, new, difference):
    found = differences(read_package(PACKAGE), read_header(changed(tmp_path, HEADER, old, new)))
    assert found == [difference]


def test_package_that_differs_is_named(tmp_path):
    package = changed(tmp_path, PACKAGE, "REGISTER_CHECK_LOW     = 8'h50;", "REGISTER_CHECK_LOW     = 8'h60;")
    assert differences(read_package(package), read_header(HEADER)) == [
        "REGISTER_CHECK_LOW is 96 in the package and 80 in the header"]


@pytest.mark.parametrize("old, new, message", [
    ("#define FIELD(value, name) (((value) >> name##_SHIFT) & name##_MASK)",
     "#define FIELD(value, name) (((value) >> name##_SHIFT) & 0x3Fu)", "holds a number of its own"),
    ("#define CODES_PI_MASK 0x3Fu", "#define CODES_PI_MASK 0x3Eu", "is not a mask of the low bits"),
    ("#define CODES_MLEV_MASK 0x1Fu\n", "", "CODES_MLEV needs both"),
    ("#define REGISTER_CYCLES 0x34u", "#define REGISTER_CYCLES 0x30u", "share address 0x30"),
    ("#define STATUS_LOCKED (1u << 9)", "#define STATUS_LOCKED (1u << 8)", "share bit 8 of STATUS"),
    ("#endif", "#endif\ngarbage", "cannot read 'garbage'"),
    ("#define REGISTER_LOCK_RUN 0x58u\n", "", "LOCK_RUN_LONGEST belongs to no register"),
])
def test_broken_header_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        read_header(changed(tmp_path, HEADER, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("    localparam int CODES_PI_WIDTH                   = 6;\n", "", "CODES_PI_SHIFT has no CODES_PI_WIDTH"),
    ("localparam int CODES_MON_SHIFT                  = 8;", "localparam int CODES_MON_SHIFT                  = 4;",
     "share bit 4 of CODES"),
    ("localparam int LOCK_RUN_LONGEST_WIDTH           = 16;", "localparam int LOCK_RUN_LONGEST_WIDTH           = 33;",
     "outside 32 bits"),
    ("localparam int STATUS_LOCKED         = 9;", "localparam int STATUSES_LOCKED       = 9;",
     "belongs to no register"),
    ("REGISTER_BOOST         = 8'h10;", "REGISTER_BOOST         = 8'h12;", "not on a word boundary"),
    ("REGISTER_BOOST         = 8'h10;", "REGISTER_BOOST         = 10;", "cannot read"),
    ("endpackage", "endpackage\nmodule spare; endmodule", "cannot read"),
])
def test_broken_package_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        read_package(changed(tmp_path, PACKAGE, old, new))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_package(str(tmp_path / "reumon_registers_pkg.sv"))
    with pytest.raises(MeasureError):
        read_header(str(tmp_path / "registers.h"))

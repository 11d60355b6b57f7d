import re
from dataclasses import dataclass, field

from measure.waveform import MeasureError

PACKAGE_ADDRESS = re.compile(r"localparam\s+logic\s*\[7:0\]\s+(REGISTER_\w+)\s*=\s*8'h([0-9A-Fa-f]{1,2})\s*;")
PACKAGE_IDENTIFIER = re.compile(r"localparam\s+logic\s*\[31:0\]\s+(\w+)\s*=\s*32'h([0-9A-Fa-f]{1,8})\s*;")
PACKAGE_INTEGER = re.compile(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;")
PACKAGE_FRAME = re.compile(r"(package\s+\w+\s*;|endpackage)")

HEADER_DEFINE = re.compile(r"#define\s+(\w+)(\([^)]*\))?(?:\s+(.*?))?\s*$")
HEADER_FRAME = re.compile(r"#(ifndef|endif|include)\b")
HEADER_HEX = re.compile(r"0x([0-9A-Fa-f]+)u")
HEADER_DECIMAL = re.compile(r"(\d+)u")
HEADER_BIT = re.compile(r"\(1u\s*<<\s*(\d+)\)")


@dataclass
class RegisterMap:
    addresses: dict = field(default_factory=dict)
    identifiers: dict = field(default_factory=dict)
    bits: dict = field(default_factory=dict)
    fields: dict = field(default_factory=dict)
    others: dict = field(default_factory=dict)


def code_lines(text, comment):
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(comment, 1)[0].strip()
        if line:
            yield number, line


def add(table, name, value, where):
    if name in table:
        raise MeasureError(f"{where}: {name} is defined twice")
    table[name] = value


def register_of(name, addresses, where):
    # the longest register name that the field's name starts with
    owners = [register for register in (key[len("REGISTER_"):] for key in addresses)
              if name.startswith(register + "_")]
    if not owners:
        raise MeasureError(f"{where}: {name} belongs to no register of the map")
    return max(owners, key=len)


def check_layout(found, where):
    if not found.addresses:
        raise MeasureError(f"{where} defines no register address")
    seen = {}
    for name, address in found.addresses.items():
        if address % 4 != 0:
            raise MeasureError(f"{where}: {name} at 0x{address:02X} is not on a word boundary")
        if address in seen:
            raise MeasureError(f"{where}: {name} and {seen[address]} share address 0x{address:02X}")
        seen[address] = name

    # every bit of a register belongs to one field or flag at most
    taken = {}
    spans = [(name, index, 1) for name, index in found.bits.items()]
    spans += [(name, shift, width) for name, (shift, width) in found.fields.items()]
    for name, low, width in spans:
        register = register_of(name, found.addresses, where)
        if width < 1 or low + width > 32:
            raise MeasureError(f"{where}: {name} spans bits {low + width - 1} to {low}, outside 32 bits")
        for bit in range(low, low + width):
            if (register, bit) in taken:
                raise MeasureError(f"{where}: {name} and {taken[(register, bit)]} share bit {bit} of {register}")
            taken[(register, bit)] = name
    return found


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the register {what} {path}: {error}") from error


def read_package(path):
    text = read_text(path, "package")

    found = RegisterMap()
    integers = {}
    for number, line in code_lines(text, "//"):
        where = f"{path}:{number}"
        if PACKAGE_FRAME.fullmatch(line):
            continue
        if match := PACKAGE_ADDRESS.fullmatch(line):
            add(found.addresses, match.group(1), int(match.group(2), 16), where)
        elif match := PACKAGE_IDENTIFIER.fullmatch(line):
            add(found.identifiers, match.group(1), int(match.group(2), 16), where)
        elif match := PACKAGE_INTEGER.fullmatch(line):
            add(integers, match.group(1), int(match.group(2)), where)
        else:
            raise MeasureError(f"{where}: cannot read '{line}'")

    # a field is a pair NAME_SHIFT and NAME_WIDTH, any other integer a single bit
    for name, value in integers.items():
        if name.endswith("_SHIFT"):
            base = name[:-len("_SHIFT")]
            if base + "_WIDTH" not in integers:
                raise MeasureError(f"{path}: {name} has no {base}_WIDTH")
            found.fields[base] = (value, integers[base + "_WIDTH"])
        elif name.endswith("_WIDTH"):
            if name[:-len("_WIDTH")] + "_SHIFT" not in integers:
                raise MeasureError(f"{path}: {name} has no {name[:-len('_WIDTH')]}_SHIFT")
        else:
            found.bits[name] = value
    return check_layout(found, path)


def mask_width(mask, name, where):
    width = mask.bit_length()
    if mask == 0 or mask != (1 << width) - 1:
        raise MeasureError(f"{where}: {name} 0x{mask:X} is not a mask of the low bits")
    return width


def read_header(path):
    text = read_text(path, "header")

    found = RegisterMap()
    shifts, masks = {}, {}
    for number, line in code_lines(text, "//"):
        where = f"{path}:{number}"
        match = HEADER_DEFINE.fullmatch(line)
        if not match:
            if HEADER_FRAME.match(line):
                continue
            raise MeasureError(f"{where}: cannot read '{line}'")
        name, arguments, value = match.group(1), match.group(2), match.group(3) or ""

        # a macro with arguments must be built from the named constants alone
        if arguments is not None:
            if re.search(r"\b\d", value):
                raise MeasureError(f"{where}: the macro {name} holds a number of its own")
            continue
        if not value:
            continue
        if name.startswith("REGISTER_") and (hex_value := HEADER_HEX.fullmatch(value)):
            add(found.addresses, name, int(hex_value.group(1), 16), where)
        elif name.endswith("_SHIFT") and (decimal := HEADER_DECIMAL.fullmatch(value)):
            add(shifts, name[:-len("_SHIFT")], int(decimal.group(1)), where)
        elif name.endswith("_MASK") and (hex_value := HEADER_HEX.fullmatch(value)):
            add(masks, name[:-len("_MASK")], mask_width(int(hex_value.group(1), 16), name, where), where)
        elif bit := HEADER_BIT.fullmatch(value):
            add(found.bits, name, int(bit.group(1)), where)
        elif hex_value := HEADER_HEX.fullmatch(value):
            add(found.identifiers, name, int(hex_value.group(1), 16), where)
        else:
            add(found.others, name, value, where)

    for base in sorted(set(shifts) | set(masks)):
        if base not in shifts or base not in masks:
            raise MeasureError(f"{path}: {base} needs both {base}_SHIFT and {base}_MASK")
        found.fields[base] = (shifts[base], masks[base])
    return check_layout(found, path)


def differences(package, header):
    found = []
    for kind in ("addresses", "identifiers", "bits", "fields"):
        ours, theirs = getattr(package, kind), getattr(header, kind)
        for name in sorted(set(ours) | set(theirs)):
            if name not in theirs:
                found.append(f"{name} is in the package but not in the header")
            elif name not in ours:
                found.append(f"{name} is in the header but not in the package")
            elif ours[name] != theirs[name]:
                found.append(f"{name} is {ours[name]} in the package and {theirs[name]} in the header")
    return found

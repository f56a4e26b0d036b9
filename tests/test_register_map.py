import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "register_map"
PREFIX = "WURTAP_"

C_NUMBER = re.compile(r"^(0[xX][0-9a-fA-F]+|[0-9]+)[uU]?$")
SV_NUMBER = re.compile(r"^(?:([0-9]+)?'[sS]?([hHdDbBoO])([0-9a-fA-F_]+)|([0-9][0-9_]*))$")
SV_BASES = {"h": 16, "d": 10, "b": 2, "o": 8}
DECLARATION = re.compile(r"\blocalparam\b(.*?);", re.S)
ASSIGNMENT = re.compile(r"^(?:.*\s)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$", re.S)


class MapError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MapError(f"cannot read {path}: {error.strerror}") from None


def header_macros(path):
    """{name: value} of every valued #define in a C header. A line that is not understood fails."""
    text = re.sub(r"/\*.*?\*/", " ", read(path), flags=re.S)
    macros = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] in ("#ifndef", "#endif") or (words[0] == "#define" and len(words) == 2):
            continue
        if words[0] != "#define" or len(words) != 3 or not C_NUMBER.match(words[2]):
            raise MapError(f"{path}:{number}: not a numeric #define: {line}")
        name, value = words[1], int(words[2].rstrip("uU"), 0)
        if name in macros:
            raise MapError(f"{path}:{number}: {name} defined twice")
        macros[name] = value
    return macros


def sv_number(text, where):
    match = SV_NUMBER.match(text.strip())
    if not match:
        raise MapError(f"{where}: {text.strip()!r} is not a number literal")
    size, base, digits, plain = match.groups()
    if plain is not None:
        return int(plain.replace("_", ""))
    try:
        value = int(digits.replace("_", ""), SV_BASES[base.lower()])
    except ValueError:
        raise MapError(f"{where}: {text.strip()!r} has digits outside its base") from None
    if size is not None and value >= 1 << int(size):
        raise MapError(f"{where}: {text.strip()!r} does not fit in {size} bits")
    return value


def localparams(path):
    """{name: value} of every localparam in a SystemVerilog file, each a plain number literal."""
    text = read(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = {}
    for declaration in DECLARATION.finditer(text):
        for part in declaration.group(1).split(","):
            match = ASSIGNMENT.match(part.strip())
            if not match:
                raise MapError(f"{path}: cannot read the localparam {part.strip()!r}")
            name = match.group(1)
            if name in found:
                raise MapError(f"{path}: {name} declared twice")
            found[name] = sv_number(match.group(2), f"{path}: {name}")
    return found


def compare(macros, params):
    """Differences between the header's macros and the localparams, as readable lines."""
    expected = {name[len(PREFIX):]: value for name, value in macros.items() if name.startswith(PREFIX)}
    registers = tuple(name[:-len("ADDR")] for name in expected if name.endswith("_ADDR"))

    # a reset value or a width of the block's own is not part of the map
    def in_map(name):
        return (name.endswith("_ADDR") or name.startswith("STATE_")
                or (name.startswith(registers) and name.endswith(("_BIT", "_SHIFT", "_WIDTH"))))

    problems = []
    for name, value in sorted(expected.items()):
        if name not in params:
            problems.append(f"{PREFIX}{name} has no localparam {name}")
        elif params[name] != value:
            problems.append(f"{name} is {params[name]} in the RTL and {value} in the header")
    for name in sorted(set(params) - set(expected)):
        if in_map(name):
            problems.append(f"localparam {name} is not in the header")
    return problems


# The project's files

def test_register_map_matches_the_rtl():
    macros = header_macros(ROOT / "sw" / "wurtap_regs.h")
    params = localparams(ROOT / "rtl" / "wurtap_registers.sv")
    assert len(macros) > 40
    assert compare(macros, params) == []


# Parsers

def test_header_known_answer():
    assert header_macros(CASES / "regs.h") == {
        "WURTAP_CTRL_ADDR": 0, "WURTAP_CTRL_ENABLE_BIT": 0, "WURTAP_RANGE_ADDR": 4, "WURTAP_RANGE_HIGH_SHIFT": 8,
        "WURTAP_STATUS_ADDR": 12, "WURTAP_CHAR_RESULT_DONE_BIT": 31, "WURTAP_STATE_CHARACTERIZE": 6,
    }


def test_localparam_known_answer():
    assert localparams(CASES / "registers.sv") == {
        "CTRL_ADDR": 0, "CTRL_ENABLE_BIT": 0, "RANGE_ADDR": 4, "STATUS_ADDR": 12, "RANGE_HIGH_SHIFT": 8,
        "CHAR_RESULT_DONE_BIT": 31, "STATE_CHARACTERIZE": 6, "WORD_BITS": 32,
    }


def test_small_files_agree():
    assert compare(header_macros(CASES / "regs.h"), localparams(CASES / "registers.sv")) == []


def test_compare_finds_value_missing_and_extra():
    problems = compare(header_macros(CASES / "regs.h"), localparams(CASES / "mismatch.sv"))
    assert problems == [
        "CTRL_ENABLE_BIT is 1 in the RTL and 0 in the header",
        "WURTAP_STATUS_ADDR has no localparam STATUS_ADDR",
        "localparam SCRATCH_ADDR is not in the header",
        "localparam STATE_LOCKED is not in the header",
        "localparam STATUS_BUSY_BIT is not in the header",
    ]


@pytest.mark.parametrize("literal, value", [
    ("8'h0C", 12), ("'hC", 12), ("3'd4", 4), ("4'b1001", 9), ("6'o17", 15), ("1_000", 1000), ("32'sd31", 31),
])
def test_number_literals(literal, value):
    assert sv_number(literal, "test") == value


@pytest.mark.parametrize("literal", ["8'hG1", "2'd4", "CTRL_ADDR", "4'b102", ""])
def test_bad_number_literals(literal):
    with pytest.raises(MapError):
        sv_number(literal, "test")


def test_garbled_inputs_fail():
    with pytest.raises(MapError, match="not a numeric #define"):
        header_macros(CASES / "garbled.h")
    with pytest.raises(MapError, match="not a number literal"):
        localparams(CASES / "garbled.sv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MapError, match="cannot read"):
        header_macros(tmp_path / "none.h")
    with pytest.raises(MapError, match="cannot read"):
        localparams(tmp_path / "none.sv")

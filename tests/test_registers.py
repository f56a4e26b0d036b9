import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import registers  # noqa: E402
from model.harness import BRING_UP  # noqa: E402


def test_header_fields_known_values():
    fields = registers.header_fields()
    assert fields["CTRL_ADDR"] == 0x00
    assert fields["STATUS_ADDR"] == 0x0C
    assert fields["CHAR_RESULT_ADDR"] == 0x18
    assert fields["OVERRIDE_ENABLE_BIT"] == 8
    assert fields["CHAR_RESULT_DONE_BIT"] == 31
    assert fields["STATE_CHARACTERIZE"] == 6
    # the include guard has no value and is no field
    assert "REGS_H" not in fields


def test_header_fields_reads_hex_and_decimal(tmp_path):
    header = tmp_path / "map.h"
    header.write_text("#define WURTAP_A_ADDR 0x1Cu\n#define WURTAP_A_SHIFT 12\n#define OTHER 3\n")
    assert registers.header_fields(header) == {"A_ADDR": 0x1C, "A_SHIFT": 12}


def test_header_fields_garbled_value_fails():
    with pytest.raises(registers.RegisterError, match="CTRL_ENABLE_BIT"):
        registers.header_fields(ROOT / "tests" / "cases" / "registers_garbled.h")


def test_header_fields_empty_or_missing_fails(tmp_path):
    empty = tmp_path / "empty.h"
    empty.write_text("/* nothing */\n")
    with pytest.raises(registers.RegisterError):
        registers.header_fields(empty)
    with pytest.raises(OSError):
        registers.header_fields(tmp_path / "absent.h")


def test_field_and_bit():
    status = (5 << registers.MAP.STATUS_STATE_SHIFT) | (1 << registers.MAP.STATUS_BUSY_BIT) | 1
    assert registers.field(status, "STATUS_STATE") == 5
    assert registers.bit(status, "STATUS_BUSY") == 1
    assert registers.bit(status, "STATUS_LOCKED") == 1
    assert registers.bit(status, "STATUS_LOST") == 0
    result = 0x8003_0241
    assert registers.field(result, "CHAR_RESULT_LOCK_CODE") == 0x41
    assert registers.field(result, "CHAR_RESULT_WIDTH") == 0x02
    assert registers.field(result, "CHAR_RESULT_TRANSITIONS") == 0x03
    assert registers.bit(result, "CHAR_RESULT_DONE") == 1


def test_control_words_known_values():
    controls = {**BRING_UP, "range_low": 3, "range_high": 9, "override_code": 0xA5, "override_enable": 1,
                "char_first": 0x12, "char_last": 0x34, "char_samples": 7, "freeze": 1, "char_slave": 1}
    words = registers.control_words(controls)
    assert words[0x00] == 0b10011
    assert words[0x04] == 0x903
    assert words[0x08] == 0x1A5
    assert words[0x14] == 0x07_3412
    # low and high swapped give a different word
    swapped = registers.control_words({**controls, "range_low": 9, "range_high": 3})
    assert swapped[0x04] == 0x309


def test_control_words_missing_control_fails():
    controls = dict(BRING_UP)
    del controls["range_high"]
    with pytest.raises(KeyError):
        registers.control_words(controls)

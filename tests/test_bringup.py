import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sw.bringup import Bringup, BusFault, Registers, build  # noqa: E402

CTRL, RANGE, OVERRIDE, STATUS, CODE, CHAR_CONFIG, CHAR_RESULT = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
LOCKED, LOST, RANGE_ERROR, NO_CLOCK, TIMEOUT, BUSY = (1 << bit for bit in range(6))
ENABLE, CHARACTERIZE, CHAR_SLAVE = 1, 1 << 3, 1 << 4
DONE = 1 << 31
IDLE, TRACK = 0, 3 << 8


class Device:
    """Register file with scripted STATUS and CHAR_RESULT reads, the last value repeating."""

    def __init__(self, status=(IDLE,), char_result=(0,), mask=0xFFFFFFFF):
        self.values = {address: 0 for address in (CTRL, RANGE, OVERRIDE, STATUS, CODE, CHAR_CONFIG, CHAR_RESULT)}
        self.scripts = {STATUS: list(status), CHAR_RESULT: list(char_result)}
        self.mask = mask
        self.log = []
        self.registers = Registers(self.read, self.write)

    def read(self, address):
        self.log.append(("read", address))
        script = self.scripts.get(address)
        if script:
            return script.pop(0) if len(script) > 1 else script[0]
        return self.values[address]

    def write(self, address, value):
        self.log.append(("write", address, value))
        self.values[address] = value & self.mask

    def writes(self, address=None):
        return [entry[1:] if address is None else entry[2] for entry in self.log
                if entry[0] == "write" and address in (None, entry[1])]

    def reads(self, address):
        return sum(1 for entry in self.log if entry == ("read", address))


@pytest.fixture(scope="module")
def library():
    return Bringup(build())


# Names

def test_result_names(library):
    results = library.results()
    assert results[0] == "ok"
    assert len(set(results.values())) == len(results) == 11
    assert {"range_order", "range_error", "timeout", "no_clock", "poll_limit", "no_transition",
            "transitions"} <= set(results.values())
    assert library.name(-1) == library.name(len(results)) == "unknown"


# Reset

def test_reset_clears_and_waits_for_idle(library):
    device = Device(status=[TRACK | LOCKED, BUSY, IDLE | RANGE_ERROR, IDLE])
    assert library.reset(device.registers, 10) == "ok"
    assert device.writes() == [(STATUS, NO_CLOCK | TIMEOUT), (CTRL, 0), (OVERRIDE, 0), (STATUS, TIMEOUT)]
    assert device.reads(STATUS) == 4


def test_reset_errors(library):
    assert library.reset(Device(status=[IDLE | NO_CLOCK]).registers, 10) == "no_clock"
    device = Device(status=[TRACK])
    assert library.reset(device.registers, 7) == "poll_limit"
    assert device.reads(STATUS) == 7


# Range

def test_range_fields_and_order(library):
    device = Device()
    assert library.set_range(device.registers, 2, 9, 10) == "ok"
    assert device.writes(RANGE) == [0x0902]
    assert library.set_range(device.registers, 9, 2, 10) == "range_order"
    assert library.set_range(device.registers, 0, 16, 10) == "argument"
    assert device.writes(RANGE) == [0x0902]
    assert library.set_range(device.registers, 5, 5, 10) == "ok"


def test_range_readback_and_busy(library):
    assert library.set_range(Device(mask=0x0F).registers, 2, 9, 10) == "readback"
    device = Device(status=[BUSY, BUSY, IDLE])
    assert library.set_range(device.registers, 1, 3, 10) == "ok"
    assert device.reads(STATUS) == 3
    assert library.set_range(Device(status=[BUSY]).registers, 1, 3, 10) == "poll_limit"


# Lock

def test_lock_after_polls(library):
    device = Device(status=[TRACK] * 5 + [TRACK | LOCKED])
    assert library.lock(device.registers, 10) == "ok"
    assert device.writes() == [(CTRL, ENABLE)]
    assert device.reads(STATUS) == 6


@pytest.mark.parametrize("status, expected", [
    (RANGE_ERROR | (4 << 8), "range_error"),
    (TIMEOUT, "timeout"),
    (NO_CLOCK | LOCKED, "no_clock"),
    (TIMEOUT | RANGE_ERROR, "range_error"),
])
def test_lock_errors(library, status, expected):
    assert library.lock(Device(status=[TRACK, status]).registers, 10) == expected


def test_lock_poll_limit(library):
    device = Device(status=[TRACK])
    assert library.lock(device.registers, 25) == "poll_limit"
    assert device.reads(STATUS) == 25


# Code readback

def test_read_code_masks_fields(library):
    device = Device(status=[0xFFFF0000 | TRACK | LOCKED])
    device.values[CODE] = 0xFFFFFF85
    assert library.read_code(device.registers) == ("ok", 133, 3)


# Characterization

def char_word(lock_code, width, transitions, done=True):
    return (DONE if done else 0) | transitions << 16 | width << 8 | lock_code


def test_characterize_fields(library):
    device = Device(char_result=[0, 0, 0, char_word(132, 3, 1)])
    assert library.characterize(device.registers, 120, 150, 31, 1, 50) == ("ok", 132, 3, 1)
    assert device.writes(CHAR_CONFIG) == [31 << 16 | 150 << 8 | 120]
    assert device.writes(CTRL) == [ENABLE | CHAR_SLAVE, ENABLE | CHAR_SLAVE | CHARACTERIZE, ENABLE]
    # the configuration lands before the sweep starts
    order = device.writes()
    assert order.index((CHAR_CONFIG, 31 << 16 | 150 << 8 | 120)) < order.index((CTRL, ENABLE | CHAR_SLAVE))


def test_characterize_master_sweep(library):
    device = Device(char_result=[0, char_word(40, 2, 1)])
    assert library.characterize(device.registers, 30, 50, 15, 0, 50) == ("ok", 40, 2, 1)
    assert device.writes(CTRL) == [ENABLE, ENABLE | CHARACTERIZE, ENABLE]


def test_characterize_waits_out_a_stale_result(library):
    old, new = char_word(90, 4, 1), char_word(132, 3, 1)
    device = Device(char_result=[old, old, old, 0, 0, new])
    assert library.characterize(device.registers, 120, 150, 31, 0, 50) == ("ok", 132, 3, 1)


@pytest.mark.parametrize("transitions, expected", [(0, "no_transition"), (2, "transitions"), (5, "transitions")])
def test_characterize_transition_count(library, transitions, expected):
    device = Device(char_result=[0, char_word(0 if transitions == 0 else 70, 2, transitions)])
    result = library.characterize(device.registers, 60, 80, 15, 0, 50)
    assert result == (expected, 0 if transitions == 0 else 70, 2, transitions)
    assert device.writes(CTRL)[-1] == ENABLE


def test_characterize_errors(library):
    assert library.characterize(Device().registers, 0, 256, 15, 0, 50)[0] == "argument"
    assert library.characterize(Device().registers, 0, 10, 15, 2, 50)[0] == "argument"
    device = Device(char_result=[0])
    assert library.characterize(device.registers, 0, 10, 15, 0, 40)[0] == "poll_limit"
    assert device.writes(CTRL) == [ENABLE, ENABLE | CHARACTERIZE, ENABLE]
    assert library.characterize(Device(status=[NO_CLOCK]).registers, 0, 10, 15, 0, 40)[0] == "no_clock"


# Port failures

def test_bus_fault_and_crash(library):
    def refuse(address, value=None):
        raise BusFault()

    def crash(address):
        raise KeyError(address)

    assert library.lock(Registers(refuse, refuse), 10) == "bus"
    with pytest.raises(KeyError):
        library.lock(Registers(crash, lambda address, value: None), 10)


# Build

def test_missing_compiler_fails(tmp_path):
    target = tmp_path / "libwurtap_bringup.so"
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "bringup",
                             f"BRINGUP_LIBRARY={target}", "BRINGUP_CXX=/nonexistent/g++"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not target.exists()


def test_source_is_also_c():
    compiler = shutil.which("gcc")
    assert compiler, "gcc is not on PATH"
    result = subprocess.run([compiler, "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-fsyntax-only",
                             str(ROOT / "sw" / "wurtap_bringup.c")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

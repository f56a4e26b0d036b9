"""Parameter file of the loop model, as the model bench writes it."""
import json
import math
from dataclasses import dataclass

import numpy as np

SEGMENTS = ("segment1", "segment2", "segment3", "segment4", "slave")
DETECTOR_KEYS = ("offset_ps", "window_ps", "offset_fall_ps", "window_fall_ps")
LAST_CODE = 255
# states (c, 16) between coarse codes c and c + 1
BOUNDARIES = 15


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Detector:
    offset_ps: float
    window_ps: float
    offset_fall_ps: float
    window_fall_ps: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    run: str
    codes: np.ndarray
    rise_ps: np.ndarray
    fall_ps: np.ndarray
    boundary_ps: dict   # coarse code c -> (rise, fall) of the decoder's state (c, 16)
    offsets: dict      # frequency in Hz -> {segment: (rise, fall)}
    detector: Detector
    duty: dict         # frequency in Hz -> duty cycle of fb
    compared_edge: int  # edge of the strobe clock that the detector compares, 0 rising, 1 falling

    def offsets_at(self, fclk):
        return self.offsets[frequency_key(self.offsets, fclk)]

    def duty_at(self, fclk):
        return self.duty[frequency_key(self.duty, fclk)]


def frequency_key(table, fclk):
    for frequency in table:
        if math.isclose(frequency, fclk, rel_tol=1e-9):
            return frequency
    listed = ", ".join(f"{f:g}" for f in sorted(table))
    raise ParameterError(f"no parameters at {fclk:g} Hz (the file has {listed})")


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not a finite number")
    return float(value)


def field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ParameterError(f"{where}: no {key!r}")
    return data[key]


def per_frequency(table, where):
    if not isinstance(table, dict) or not table:
        raise ParameterError(f"{where}: expected an object keyed by frequency")
    result = {}
    for key, value in table.items():
        try:
            frequency = float(key)
        except ValueError:
            raise ParameterError(f"{where}: {key!r} is not a frequency") from None
        if not math.isfinite(frequency) or frequency <= 0:
            raise ParameterError(f"{where}: {key!r} is not a frequency")
        result[frequency] = value
    return result


def step_table(rows):
    if not isinstance(rows, list) or len(rows) < 2:
        raise ParameterError("segment_ps: expected at least two rows [code, rise_ps, fall_ps]")
    codes, rise, fall = [], [], []
    for index, row in enumerate(rows):
        where = f"segment_ps row {index}"
        if not isinstance(row, list) or len(row) != 3:
            raise ParameterError(f"{where}: expected [code, rise_ps, fall_ps]")
        n = number(row[0], where)
        if n != int(n) or not 0 <= n <= LAST_CODE:
            raise ParameterError(f"{where}: code {row[0]!r} is not an integer in 0..{LAST_CODE}")
        if codes and n <= codes[-1]:
            raise ParameterError(f"{where}: codes must rise strictly")
        delays = number(row[1], where), number(row[2], where)
        if min(delays) <= 0:
            raise ParameterError(f"{where}: delays must be positive")
        codes.append(int(n))
        rise.append(delays[0])
        fall.append(delays[1])
    if codes[0] != 0 or codes[-1] != LAST_CODE:
        raise ParameterError(f"segment_ps: the table must hold codes 0 and {LAST_CODE}")
    return np.array(codes, dtype=float), np.array(rise), np.array(fall)


def boundary_table(rows):
    """{c: (rise, fall)} of the decoder's state (c, 16), for every coarse code c that has a next one."""
    if not isinstance(rows, list):
        raise ParameterError("boundary_ps: expected rows [c, rise_ps, fall_ps]")
    table = {}
    for index, row in enumerate(rows):
        where = f"boundary_ps row {index}"
        if not isinstance(row, list) or len(row) != 3:
            raise ParameterError(f"{where}: expected [c, rise_ps, fall_ps]")
        c = number(row[0], where)
        if c != int(c) or int(c) in table:
            raise ParameterError(f"{where}: coarse code {row[0]!r} is not an integer or comes twice")
        delays = number(row[1], where), number(row[2], where)
        if min(delays) <= 0:
            raise ParameterError(f"{where}: delays must be positive")
        table[int(c)] = delays
    expected = set(range(BOUNDARIES))
    if set(table) != expected:
        raise ParameterError(f"boundary_ps: expected coarse codes 0 to {BOUNDARIES - 1}, found {sorted(table)}")
    return table


def segment_offsets(table, where):
    result = {}
    for name in SEGMENTS:
        pair = field(table, name, where)
        if not isinstance(pair, list) or len(pair) != 2:
            raise ParameterError(f"{where}.{name}: expected [rise, fall]")
        result[name] = (number(pair[0], f"{where}.{name}"), number(pair[1], f"{where}.{name}"))
    return result


def parse(data):
    if not isinstance(data, dict):
        raise ParameterError("the parameter file must hold one JSON object")
    corner = field(data, "corner", "file")
    run = field(data, "run", "file")
    if not isinstance(corner, str) or not isinstance(run, str):
        raise ParameterError("corner and run must be strings")
    vdd = number(field(data, "vdd", "file"), "vdd")

    codes, rise, fall = step_table(field(data, "segment_ps", "file"))
    boundaries = boundary_table(field(data, "boundary_ps", "file"))

    offsets = {frequency: segment_offsets(table, f"offset_ps.{frequency:g}")
               for frequency, table in per_frequency(field(data, "offset_ps", "file"), "offset_ps").items()}

    detector_data = field(data, "detector", "file")
    detector = Detector(*(number(field(detector_data, key, "detector"), f"detector.{key}") for key in DETECTOR_KEYS))
    if detector.window_ps < 0 or detector.window_fall_ps < 0:
        raise ParameterError("detector windows must not be negative")

    duty = {}
    for frequency, value in per_frequency(field(data, "fb_duty", "file"), "fb_duty").items():
        duty[frequency] = number(value, f"fb_duty.{frequency:g}")
        if not 0 < duty[frequency] < 1:
            raise ParameterError(f"fb_duty.{frequency:g}: {value} is not a duty cycle")
    if set(duty) != set(offsets):
        raise ParameterError("offset_ps and fb_duty must list the same frequencies")

    edge = field(data, "compared_edge", "file")
    if edge not in ("rise", "fall"):
        raise ParameterError(f"compared_edge: {edge!r} is neither 'rise' nor 'fall'")

    return Parameters(corner, vdd, run, codes, rise, fall, boundaries, offsets, detector, duty,
                      ("rise", "fall").index(edge))


def load(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return parse(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None

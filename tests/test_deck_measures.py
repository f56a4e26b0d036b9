"""The measurements of the plain-deck benches, run by ngspice on ideal waveforms with known answers."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def control_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pwl(steps, ramp, start=0.0):
    """PWL text of a signal that starts at start and ramps to each (time, level) in ramp seconds."""
    points = [f"0 {start}"]
    level = start
    for time, new in steps:
        points += [f"{time:.6e} {level}", f"{time + ramp:.6e} {new}"]
        level = new
    return "PWL(" + " ".join(points) + ")"


def run(tmp_path, name, circuit, control):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\nVdd vdd 0 {VDD}\n{circuit}\n{control}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures


# first_edge: input stage's input to the start node, first edge of a burst less the steady ones

PERIOD = 2.5e-9
PERIODS = 10
FIRST = 3.75e-9


def burst(name, fall_delays, rise_delays, drop_last=False):
    """A path named name whose input and output edges are ideal, with the output's delays given."""
    inputs, outputs = [], [(0.5e-9, VDD)]
    for k in range(PERIODS):
        rising = FIRST + k * PERIOD
        falling = rising + PERIOD / 2
        inputs += [(rising, VDD), (falling, 0.0)]
        outputs.append((rising + fall_delays[k], 0.0))
        if not (drop_last and k == PERIODS - 1):
            outputs.append((falling + rise_delays[k], VDD))
    return (f".subckt path_{name} port\nVin dqs 0 {pwl(inputs, 30e-12)}\nXslave port segment_{name}\n.ends\n"
            f".subckt segment_{name} port\nVout start 0 {pwl(outputs, 30e-12)}\nR port start 1k\n.ends\n"
            f"X{name} 0 path_{name}\n")


def first_edge(tmp_path, name, closed, opened, drop_last=False):
    circuit = burst("closed", *closed, drop_last=drop_last) + burst("open", *opened)
    circuit += (f".csparam stop={FIRST + (PERIODS + 0.5) * PERIOD}\n.csparam first={FIRST}\n"
                f".csparam period={PERIOD}\n.csparam periods={PERIODS}\n")
    # ideal sources only, so a fine step costs nothing and resolves a shift of 0.01 ps
    control = control_block("first_edge.sp").replace("tran 10p $&stop", "tran 1p $&stop")
    return run(tmp_path, name, circuit, control)


def delays(first, steady):
    return [first] + [steady] * (PERIODS - 1)


def test_first_edge_known_shifts(tmp_path):
    code, figures = first_edge(tmp_path, "known", (delays(103e-12, 100e-12), delays(80e-12, 80e-12)),
                               (delays(100e-12, 100e-12), delays(78e-12, 80e-12)))
    assert code == 0
    assert figures["closed_fall_shift_ps"] == pytest.approx(3, abs=0.01)
    assert figures["closed_rise_shift_ps"] == pytest.approx(0, abs=0.01)
    assert figures["open_rise_shift_ps"] == pytest.approx(-2, abs=0.01)
    assert figures["open_fall_ps"] == pytest.approx(100, abs=0.01)
    assert figures["open_rise_ps"] == pytest.approx(80, abs=0.01)
    assert figures["shift_ps"] == pytest.approx(3, abs=0.01)


def test_first_edge_worst_keeps_its_sign_in_either_order(tmp_path):
    code, figures = first_edge(tmp_path, "negative", (delays(101e-12, 100e-12), delays(80e-12, 80e-12)),
                               (delays(100e-12, 100e-12), delays(76e-12, 80e-12)))
    assert code == 0
    assert figures["shift_ps"] == pytest.approx(-4, abs=0.01)


def test_first_edge_missing_edge_fails(tmp_path):
    code, figures = first_edge(tmp_path, "missing", (delays(100e-12, 100e-12), delays(80e-12, 80e-12)),
                               (delays(100e-12, 100e-12), delays(80e-12, 80e-12)), drop_last=True)
    assert code != 0
    assert "shift_ps" not in figures


# output: slowest 20 to 80 % transition of out over three blend states

def states(rises, falls, skip=None):
    """Full-swing ramps of the given 0 to 100 % times (ps), one pair in each 5 ns state from 7.5 ns."""
    steps = []
    for k in range(3):
        if k == skip:
            continue
        base = 7.5e-9 + 5e-9 * k
        steps.append((base + 0.5e-9, VDD, rises[k]))
        steps.append((base + 1.8e-9, 0.0, falls[k]))
    points = ["0 0"]
    level = 0.0
    for time, new, ramp in steps:
        points += [f"{time:.6e} {level}", f"{time + ramp * 1e-12:.6e} {new}"]
        level = new
    return "PWL(" + " ".join(points) + ")"


def output(tmp_path, name, rises, falls, skip=None):
    circuit = (f"Vout out 0 {states(rises, falls, skip)}\nVsum sum 0 {states([100, 120, 110], [90, 95, 85])}\n"
               f"Va a 0 PWL(0 0 17.9n 0 17.95n {VDD})\nVb b 0 PWL(0 0 17.96n 0 18.01n {VDD})\n"
               ".csparam stop=20n\n.csparam warm=5n\n.csparam hold=5n\n.csparam period=2.5n\n")
    return run(tmp_path, name, circuit, control_block("output.sp"))


def test_output_rising_worst(tmp_path):
    code, figures = output(tmp_path, "rising", [50, 70, 60], [40, 45, 30])
    assert code == 0
    assert figures["rise_b8_ps"] == pytest.approx(42, abs=0.5)
    assert figures["transition_ps"] == pytest.approx(42, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(27, abs=0.5)


def test_output_falling_worst(tmp_path):
    code, figures = output(tmp_path, "falling", [50, 40, 60], [80, 45, 90])
    assert code == 0
    assert figures["transition_ps"] == pytest.approx(54, abs=0.5)
    assert figures["rise_ps"] == pytest.approx(36, abs=0.5)


def test_output_missing_edge_fails(tmp_path):
    code, figures = output(tmp_path, "missing", [50, 70, 60], [40, 45, 30], skip=1)
    assert code != 0
    assert "transition_ps" not in figures


# input legs: spread of the on leg's delay over the off leg's phase

def legs(tmp_path, name, first_rise, second_fall, cycles=8):
    on, first, second = [], [(0.3e-9, VDD)], [(0.3e-9, VDD)]
    for k in range(cycles + 2):
        rising = 1e-9 + k * PERIOD
        falling = rising + PERIOD / 2
        on += [(rising, VDD), (falling, 0.0)]
        index = min(max(k - 1, 0), cycles - 1)
        first += [(rising + 80e-12, 0.0), (falling + first_rise[index], VDD)]
        second += [(rising + second_fall[index], 0.0), (falling + 90e-12, VDD)]
    circuit = (f"Von on 0 {pwl(on, 40e-12)}\nVfirst first_out 0 {pwl(first, 40e-12)}\n"
               f"Vsecond second_out 0 {pwl(second, 40e-12)}\n.csparam period={PERIOD}\n")
    return run(tmp_path, name, circuit, control_block("input_legs.sp"))


def test_input_legs_known_spread(tmp_path):
    first_rise = [100e-12, 101e-12, 103e-12, 100e-12, 100e-12, 99e-12, 100e-12, 100e-12]
    second_fall = [90e-12, 90e-12, 90e-12, 96e-12, 90e-12, 90e-12, 90e-12, 88e-12]
    code, figures = legs(tmp_path, "spread", first_rise, second_fall)
    assert code == 0
    assert figures["first_leg_coupling_ps"] == pytest.approx(4, abs=0.05)
    assert figures["second_leg_coupling_ps"] == pytest.approx(8, abs=0.05)
    assert figures["leg_rise_difference_ps"] == pytest.approx(100.375 - 90, abs=0.05)


def test_input_legs_missing_edge_fails(tmp_path):
    first_rise = [100e-12] * 8
    second_fall = [90e-12] * 8
    circuit_code, figures = legs(tmp_path, "missing", first_rise, second_fall, cycles=4)
    assert circuit_code != 0
    assert "first_leg_coupling_ps" not in figures


def test_input_legs_edge_missing_in_its_cycle_fails(tmp_path):
    # one rising edge of the first leg comes after the next cycle starts, so it reads as a late edge
    first_rise = [100e-12] * 8
    first_rise[3] = 1.28e-9
    code, figures = legs(tmp_path, "skipped", first_rise, [90e-12] * 8)
    assert code != 0
    assert "first_leg_coupling_ps" not in figures


# supply: one segment's delay at its supply 45 mV either side, the cases set by alterparam

def supply_path(tmp_path, name, rise_delay, fall_delay, cycles=6):
    """in toggles from a quarter period on; out falls rise_delay after each rising input edge and
    rises fall_delay after each falling one, both in ps as expressions of the deck's parameter sign."""
    steps_in, steps_out = [], []
    for k in range(cycles):
        rising = PERIOD / 4 + k * PERIOD
        falling = rising + PERIOD / 2
        steps_in += [(f"{rising:.6e}", VDD), (f"{falling:.6e}", 0.0)]
        steps_out += [(f"{{{rising:.6e} + ({rise_delay}) * 1p}}", 0.0), (f"{{{falling:.6e} + ({fall_delay}) * 1p}}", VDD)]

    def source(steps, start):
        points, level = [f"0 {start}"], start
        for time, new in steps:
            points += [f"{time} {level}", f"{{{time.strip('{}')} + 30p}} {new}"]
            level = new
        return "PWL(" + " ".join(points) + ")"

    circuit = (f".param sign = 0\nVin in 0 {source(steps_in, 0.0)}\nVout out 0 {source(steps_out, VDD)}\n"
               f".csparam stop={5.5 * PERIOD}\n.csparam period={PERIOD}\n")
    return run(tmp_path, name, circuit, control_block("supply.sp"))


def test_supply_known_delays_and_sensitivity(tmp_path):
    from measure import supply
    code, figures = supply_path(tmp_path, "known", "600 + 10 * sign", "620 - 5 * sign")
    assert code == 0
    assert figures["rise_ps_minus"] == pytest.approx(590, abs=0.05)
    assert figures["rise_ps_nominal"] == pytest.approx(600, abs=0.05)
    assert figures["rise_ps_plus"] == pytest.approx(610, abs=0.05)
    assert figures["fall_ps_minus"] == pytest.approx(625, abs=0.05)
    assert figures["fall_ps_plus"] == pytest.approx(615, abs=0.05)
    text = "\n".join(f"{name} = {value}" for name, value in figures.items())
    rise, fall = supply.sensitivity(supply.delays(text), 45)
    assert rise == pytest.approx(10 / 45, abs=1e-3)
    assert fall == pytest.approx(-5 / 45, abs=1e-3)


def test_supply_missing_edge_fails(tmp_path):
    code, figures = supply_path(tmp_path, "missing", "600", "620", cycles=4)
    assert code != 0
    assert "rise_ps_plus" not in figures

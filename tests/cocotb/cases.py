"""Cases of the logic bench, each wurtap_top with its loops closed around the model and every control
written through the register port."""
import dataclasses
import functools
import itertools
import json
import os
import zlib
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time

from model import figures, parameters
from model.harness import LogicError
from model.loop import BusError, Loop, Profile
from model.registers import MAP, RegisterError, TopHarness

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss", "ff")

SETTLE, SEARCH, TRACK = MAP.STATE_SETTLE, MAP.STATE_SEARCH, MAP.STATE_TRACK
OVERRIDE, CHARACTERIZE = MAP.STATE_OVERRIDE, MAP.STATE_CHARACTERIZE

LOCK_LIMIT = 1200
HOLD_CLOCKS = 80
LOCK_TIME_LIMIT_US = 4.0
QCE_LIMIT_PS = 25.0
CODE_TOLERANCE = 2
UPDATE_CLOCKS = 4
HALF_PERIOD_STARTS = 6
# logic clocks for a control write to reach the loop, with pclk down to half of clk
CROSSING_CLOCKS = 6


class Abort(Exception):
    pass


class Case:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.notes = []
        self.seed = zlib.crc32(name.encode())

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def note(self, text):
        self.notes.append(text)

    def parameters(self, corner):
        folder = Path(os.environ.get("WURTAP_MODEL_CASES", ROOT / "tests" / "cases"))
        return parameters.load(folder / f"model_{corner}.json")

    def loop(self, corner, fclk, **options):
        return Loop(self.parameters(corner), fclk, seed=self.seed, **options)


def lock_target(loop):
    return loop.period_ps + loop.detector.offset_ps


def crossing_of(loop, target_ps, factor=1.0, held_code=None):
    crossing = loop.crossing(target_ps / factor, held_code=held_code)
    if crossing is None:
        raise Abort(f"the line never reaches {target_ps:.0f} ps")
    return crossing


async def acquire(harness, limit=LOCK_LIMIT):
    record = await harness.run_until(lambda record: record["locked"], limit)
    if record is None:
        raise Abort(f"no lock flag within {limit} logic clocks")
    return record


async def hold(case, harness, crossing, clocks=HOLD_CLOCKS, after_loss=False):
    """Stay in lock for a while, dithering next to the crossing. lost stays set after a loss."""
    start = len(harness.records)
    await harness.run(clocks)
    records = harness.records[start:]
    codes = sorted({record["code"] for record in records})
    case.check(all(record["locked"] for record in records), "lock flag dropped while holding")
    case.check(not any(record["range_error"] for record in records), "range error while holding")
    case.check(after_loss or not any(record["lost"] for record in records), "lost set while holding")
    case.check(codes[0] >= crossing - CODE_TOLERANCE and codes[-1] <= crossing + CODE_TOLERANCE,
               f"codes {codes[0]}..{codes[-1]} against the crossing at {crossing:.1f}")
    return records


async def relock_from_zero(case, harness, crossing):
    """After a mode exit the search must restart from n = 0 and lock at T again."""
    restarted = False
    for _ in range(LOCK_LIMIT):
        record = await harness.clock()
        if record["state"] == SETTLE and record["code"] == 0:
            restarted = True
        if record["locked"]:
            break
    else:
        raise Abort("no lock flag after the exit")
    case.check(restarted, "lock flag set without a search from n = 0")
    await hold(case, harness, crossing)
    return record


def one_code_per_update(case, records):
    """Register code moves by one at most per update, and the loop stays in tracking."""
    changes = [index for index in range(1, len(records))
               if records[index]["register_code"] != records[index - 1]["register_code"]]
    steps = [abs(records[index]["register_code"] - records[index - 1]["register_code"]) for index in changes]
    case.check(max(steps, default=0) <= 1, f"code jumped by {max(steps, default=0)}")
    case.check(all(b - a >= UPDATE_CLOCKS for a, b in zip(changes, changes[1:])), "more than one code per update")
    case.check(all(record["state"] == TRACK for record in records), "tracking left for a search")
    case.check(all(record["slave_code"] == record["code"] for record in records), "slave left the master while tracking")


def lock_time_us(harness, record):
    """Lock flag time from the write that set CTRL.enable."""
    return (record["t_ns"] - harness.enable_ns) / 1000


async def sweep(harness, limit):
    """Wait for the loop to enter characterization, then poll CHAR_RESULT until DONE.

    Returns the result and the record of that clock, or None after limit logic clocks.
    """
    if await harness.run_until(lambda record: record["state"] == CHARACTERIZE, 4 * CROSSING_CLOCKS) is None:
        raise Abort("the loop never entered characterization")
    start = harness.clocks
    while harness.clocks - start < limit:
        result = await harness.char_result()
        if result["done"]:
            return result, harness.records[-1]
    return None


# Lock

async def case_lock(dut, case, corner, fclk):
    loop = case.loop(corner, fclk)
    harness = TopHarness(dut, loop)
    await harness.start()
    crossing = crossing_of(loop, lock_target(loop))
    await acquire(harness)
    case.check(not any(record["lost"] or record["range_error"] for record in harness.records),
               "lost or range error during acquisition")
    records = await hold(case, harness, crossing)
    status = await harness.status()
    code = await harness.port.read(MAP.CODE_ADDR)
    case.check(status["locked"] and status["state"] == TRACK and not status["lost"], f"STATUS reads {status}")
    case.check(code in {record["register_code"] for record in records}, f"CODE reads {code}")

    summary = figures.summary(harness.records, loop.period_ps)
    lock_us = summary["lock_time_us"] - harness.enable_ns / 1000
    rise, fall = summary["qce_rise_ps"], summary["qce_fall_ps"]
    if fclk == 300e6:
        case.check(lock_us <= LOCK_TIME_LIMIT_US, f"lock flag after {lock_us:.2f} us")
    case.check(abs(rise) <= QCE_LIMIT_PS and abs(fall) <= QCE_LIMIT_PS, "quarter-cycle error beyond 25 ps")
    case.note(f"lock {lock_us:.2f} us codes {summary['dither_codes']} crossing {crossing:.1f} "
              f"qce {rise:+.1f}/{fall:+.1f} ps")


# R1: the T/2 crossing at a coarse code

async def case_half_period(dut, case, fclk, code, duty_error, start_side=0):
    """start_side -1 or 1 puts the code a quarter window below or above the crossing, 0 on it.

    The samples at that code are mixed, so each start from reset is a new draw of the search.
    """
    params = case.parameters("tt")
    probe = Loop(params, fclk, duty_error=duty_error)
    half = probe.period_ps * (1 - probe.duty) + probe.detector.offset_fall_ps
    factor = (half + start_side * probe.detector.window_fall_ps / 4) / probe.master_delay(code)
    loop = Loop(params, fclk, seed=case.seed, scale=Profile([(0.0, factor)]), duty_error=duty_error)
    crossing = crossing_of(loop, lock_target(loop), factor)

    harness = TopHarness(dut, loop)
    await harness.start()
    lock_us = []
    for start in range(HALF_PERIOD_STARTS):
        if start:
            await harness.reset()
        lock_us.append(lock_time_us(harness, await acquire(harness)))
        await hold(case, harness, crossing, HOLD_CLOCKS // 2)
        case.check(not any(record["range_error"] or record["lost"] for record in harness.records),
                   f"lost or range error after start {start + 1}")
    case.note(f"duty {loop.duty:.2f} scale {factor:.3f} crossing {crossing:.1f} "
              f"lock {' '.join(f'{t:.2f}' for t in lock_us)} us")


# R2 and a line too short: no lock anywhere

async def no_lock(case, harness, clocks):
    records = [await harness.clock() for _ in range(clocks)]
    case.check(not any(record["locked"] for record in records), "lock flag set")
    tail = records[-100:]
    case.check(all(record["range_error"] for record in tail), "no range error held")
    case.check(all(record["register_code"] == 0 for record in tail), "loop not parked at n = 0")
    return records


async def case_range_above_lock(dut, case):
    loop = case.loop("tt", 400e6)
    crossing = crossing_of(loop, lock_target(loop))
    double = crossing_of(loop, 2 * loop.period_ps + loop.detector.offset_ps)
    stop = int(crossing) // 16 + 1
    range_low = stop + 1
    if range_low * 16 > double:
        raise Abort(f"the 2T crossing at {double:.1f} lies below the range, so the case shows nothing")
    harness = TopHarness(dut, loop)
    await harness.start(range_low=range_low)
    records = await no_lock(case, harness, 600)
    highest = max(record["register_code"] for record in records)
    case.check(highest <= 16 * stop, f"search went on to code {highest}")
    case.note(f"RANGE low {range_low}, crossings T {crossing:.1f} 2T {double:.1f}, highest code {highest}")


async def case_short_line(dut, case):
    probe = case.loop("tt", 300e6)
    factor = 0.9 * probe.period_ps / probe.master_delay(255)
    loop = case.loop("tt", 300e6, scale=Profile([(0.0, factor)]))
    harness = TopHarness(dut, loop)
    await harness.start()
    await no_lock(case, harness, 400)
    status = await harness.status()
    case.check(status["range_error"] and not status["locked"], f"STATUS reads {status}")
    case.note(f"longest master delay {loop.master_delay(255, factor=factor):.0f} ps against {loop.period_ps:.0f} ps")


# S1: leaving override or characterization restarts the search

async def case_override_release(dut, case):
    loop = case.loop("tt", 400e6)
    crossing = crossing_of(loop, lock_target(loop))
    target = round(crossing_of(loop, 2 * loop.period_ps + loop.detector.offset_ps))
    harness = TopHarness(dut, loop)
    await harness.start()
    await acquire(harness)
    await harness.control(override_code=target, override_enable=1)
    record = await harness.run(60)
    case.check(record["code"] == target and record["slave_code"] == target, "bus does not carry the override code")
    await harness.control(override_enable=0)
    await relock_from_zero(case, harness, crossing)
    case.note(f"override {target}, relock codes {sorted({r['code'] for r in harness.records[-HOLD_CLOCKS:]})}, "
              f"crossing {crossing:.1f}")


async def case_characterize_release(dut, case):
    loop = case.loop("tt", 400e6)
    crossing = crossing_of(loop, lock_target(loop))
    last = round(crossing_of(loop, 2 * loop.period_ps + loop.detector.offset_ps))
    harness = TopHarness(dut, loop)
    await harness.start()
    await acquire(harness)
    await harness.control(char_first=round(crossing), char_last=last, char_samples=1, char_slave=0, characterize=1)
    finished = await sweep(harness, 8 * (last - round(crossing)) + 200)
    if finished is None:
        raise Abort("the sweep did not finish")
    result, done = finished
    await harness.control(characterize=0)
    await relock_from_zero(case, harness, crossing)
    case.note(f"sweep ended at {done['code']}, relock codes "
              f"{sorted({r['code'] for r in harness.records[-HOLD_CLOCKS:]})}, crossing {crossing:.1f}")


# Characterization of the master and of the slave

async def case_characterize(dut, case, slave, window_ps=None):
    params = case.parameters("tt")
    if window_ps is not None:
        params = dataclasses.replace(params, detector=dataclasses.replace(
            params.detector, window_ps=window_ps, window_fall_ps=window_ps))
    loop = Loop(params, 400e6, seed=case.seed)
    harness = TopHarness(dut, loop)
    await harness.start()
    await acquire(harness)
    await harness.run(8)
    held = harness.records[-1]["code"]
    crossing = crossing_of(loop, lock_target(loop), held_code=held if slave else None)
    first, last = max(0, round(crossing) - 20), min(255, round(crossing) + 20)
    samples = 31
    await harness.control(char_first=first, char_last=last, char_samples=samples, char_slave=int(slave),
                          characterize=1)

    finished = await sweep(harness, (last - first + 1) * (samples + 3) + 200)
    if finished is None:
        raise Abort("the sweep did not finish")
    result = finished[0]
    # from two clocks after entry, as the bus takes them to reach the sweep's first setting
    entry = next(index for index, record in enumerate(harness.records) if record["state"] == CHARACTERIZE)
    held = harness.records[entry]["code"]
    sweep_records = harness.records[entry + 2:]
    if slave:
        case.check(all(record["select_slave"] for record in sweep_records), "detector_select_slave low in a slave sweep")
        case.check(all(record["code"] == held for record in sweep_records), "master moved in a slave sweep")
    else:
        case.check(not any(record["select_slave"] for record in sweep_records),
                   "detector_select_slave high in a master sweep")
        case.check(all(record["slave_code"] == record["code"] for record in sweep_records),
                   "slave differs in a master sweep")

    codes = range(first, last + 1)
    delays = [loop.master_delay(held, n) if slave else loop.master_delay(n) for n in codes]
    expected = figures.sweep_expectation([loop.high_probability(tau) for tau in delays], first, samples)
    if expected is None:
        raise Abort("the model has no transition inside the sweep")
    (lock_low, lock_high), (width_low, width_high) = expected
    lock_code, width, transitions = result["lock_code"], result["width"], result["transitions"]
    case.check(lock_low <= lock_code <= lock_high, "char_lock_code")
    case.check(width_low <= width <= width_high, "char_width")
    case.check(transitions == 1, "char_transitions")
    case.note(f"lock_code {lock_code} width {width} transitions {transitions}, "
              f"model {lock_low}..{lock_high} and {width_low}..{width_high}")


# Q4: votes at a pair across a coarse boundary

PAIR_RIGHT_CHANCE = 0.7
PAIR_UPDATES = 4000


def majority_right(chances):
    """Chance that a majority of three samples reads right, each right with its own chance."""
    a, b, c = chances
    return a * b + a * c + b * c - 2 * a * b * c


def pair_votes(codes, lower):
    """Votes at the lower code of a pair, split by the step that brought the code there.

    From the register code at each update: (right after a step down, votes after a step down,
    right after a step up, votes after a step up, updates outside the pair, updates).
    """
    moves = [(before, after) for before, after in zip(codes, codes[1:]) if after != before]
    down = up = down_right = up_right = 0
    for (came_from, code), (_, going) in zip(moves, moves[1:]):
        if code != lower:
            continue
        if came_from > code:
            down += 1
            down_right += going > code
        else:
            up += 1
            up_right += going > code
    outside = sum(after not in (lower, lower + 1) for _, after in moves)
    return down_right, down, up_right, up, outside, len(moves)


async def case_boundary_pair(dut, case, fclk):
    """The line scaled so that the crossing lies midway between (c, 15) and (c + 1, 0) at tt, and the
    detector's window opened so that each code of the pair reads right 7 times in 10.

    A step down passes the bus state (c, 16), whose measured delay lies near the upper code's. The
    vote at the lower code after a step down must be right more often than midway between three
    settled samples and one sample taken at (c, 16).
    """
    params = case.parameters("tt")
    probe = Loop(params, fclk)
    target = lock_target(probe)
    upper = 16 * round(crossing_of(probe, target) / 16)
    lower = upper - 1
    if not 16 <= upper <= 240:
        raise Abort(f"no coarse boundary inside the range near the crossing at {upper}")
    factor = 2 * target / (probe.master_delay(lower) + probe.master_delay(upper))
    distance = factor * (probe.master_delay(upper) - probe.master_delay(lower)) / 2
    window = distance / (PAIR_RIGHT_CHANCE - 0.5)
    params = dataclasses.replace(params, detector=dataclasses.replace(params.detector, window_ps=window))
    loop = Loop(params, fclk, seed=case.seed, scale=Profile([(0.0, factor)]))

    between = loop.high_probability(loop.master_delay(0, factor=factor, boundary=upper // 16 - 1))
    settled = majority_right([PAIR_RIGHT_CHANCE] * 3)
    unsettled = majority_right([between, PAIR_RIGHT_CHANCE, PAIR_RIGHT_CHANCE])
    least = (settled + unsettled) / 2

    harness = TopHarness(dut, loop)
    await harness.start()
    await acquire(harness)
    start = len(harness.records)
    codes = [harness.records[-1]["register_code"]]
    updates = 0
    while updates < PAIR_UPDATES:
        codes.append((await harness.clock())["register_code"])
        updates += codes[-1] != codes[-2]
    records = harness.records[start:]
    case.check(all(record["locked"] and not record["lost"] for record in records),
               "lock flag dropped or lost set while dithering")

    down_right, down, up_right, up, outside, updates = pair_votes(codes, lower)
    case.note(f"pair {lower}/{upper} scale {factor:.4f} window {window:.1f} ps, (c, 16) reads right "
              f"{between:.2f}, at {lower} right after a step down {down_right}/{down} against {settled:.3f} "
              f"settled and {unsettled:.3f} with (c, 16), after a step up {up_right}/{up}, "
              f"{outside} of {updates} updates outside the pair")
    if case.check(down >= PAIR_UPDATES // 4, f"only {down} steps down onto code {lower}"):
        case.check(down_right / down >= least,
                   f"vote at {lower} after a step down right {down_right / down:.3f} of the time, "
                   f"at least {least:.3f} expected")


# L3: loss of lock keeps tracking

async def locked_at(dut, case, corner="tt", fclk=300e6):
    profile = Profile()
    loop = case.loop(corner, fclk, scale=profile)
    harness = TopHarness(dut, loop)
    await harness.start()
    await acquire(harness)
    await harness.run(20)
    return loop, profile, harness


async def track_shift(case, harness, profile, shift, span_clocks, clocks):
    """Move the lock point down by shift codes over span_clocks and watch the loop follow."""
    loop = harness.loop
    crossing = crossing_of(loop, lock_target(loop))
    factor = loop.master_delay(crossing) / loop.master_delay(crossing - shift)
    now = harness.records[-1]["t_ns"]
    span_ns = span_clocks * 4 * loop.period_ps / 1000
    profile.points = [(now, 1.0), (now + span_ns, factor)]
    start = len(harness.records)
    await harness.run(clocks)
    records = harness.records[start:]
    new_crossing = crossing_of(loop, lock_target(loop), factor)
    one_code_per_update(case, records)

    lost = next((index for index, record in enumerate(records) if record["lost"]), None)
    if case.check(lost is not None, "lost never rose"):
        case.check(not records[lost]["locked"], "lock flag still set with lost")
        relocked = next((record for record in records[lost:] if record["locked"]), None)
        case.check(relocked is not None, "no lock flag after the shift")
    tail = records[-HOLD_CLOCKS // 2:]
    codes = sorted({record["code"] for record in tail})
    case.check(codes[0] >= new_crossing - CODE_TOLERANCE and codes[-1] <= new_crossing + CODE_TOLERANCE,
               f"codes {codes[0]}..{codes[-1]} against the new crossing at {new_crossing:.1f}")
    case.check(min(record["code"] for record in records) >= new_crossing - CODE_TOLERANCE, "code went below the new lock")
    return crossing, new_crossing, lost


async def case_drift(dut, case):
    loop, profile, harness = await locked_at(dut, case)
    # 1.25 codes per update, faster than the loop can follow
    crossing, new_crossing, lost = await track_shift(case, harness, profile, 20, 64, 64 + HOLD_CLOCKS + 40)
    case.note(f"crossing {crossing:.1f} to {new_crossing:.1f}, lost after "
              f"{'-' if lost is None else lost} clocks")


async def case_supply_step(dut, case):
    loop, profile, harness = await locked_at(dut, case)
    crossing, new_crossing, lost = await track_shift(case, harness, profile, 9, 0, 12 * UPDATE_CLOCKS + HOLD_CLOCKS)
    case.note(f"crossing {crossing:.1f} to {new_crossing:.1f}, lost after "
              f"{'-' if lost is None else lost} clocks")


async def case_slave_held(dut, case):
    loop, profile, harness = await locked_at(dut, case)
    crossing = crossing_of(loop, lock_target(loop))
    start = len(harness.records)
    await harness.control(restart=True)
    if await harness.run_until(lambda record: record["state"] != TRACK, 4 * CROSSING_CLOCKS) is None:
        raise Abort("the restart never left tracking")
    await acquire(harness)
    records = harness.records[start:]
    first = next(index for index, record in enumerate(records) if record["state"] != TRACK)
    held = harness.records[start + first - 1]["slave_code"]
    searching = [record for record in records if record["state"] in (SETTLE, SEARCH)]
    case.check(any(record["code"] == 0 for record in searching), "restart did not search from n = 0")
    moved = sorted({record["slave_code"] for record in searching if record["slave_code"] != held})
    case.check(not moved, f"slave left {held} during the search: {moved[:6]}")
    await hold(case, harness, crossing)
    tail = harness.records[-HOLD_CLOCKS:]
    case.check(all(record["slave_code"] == record["code"] for record in tail), "slave does not follow after the search")
    case.note(f"slave held at {held} over {len(searching)} search clocks")


async def case_range_end(dut, case):
    """The lock point leaves RANGE downward: tracking follows to the window end, then searches."""
    profile = Profile()
    loop = case.loop("tt", 300e6, scale=profile)
    crossing = crossing_of(loop, lock_target(loop))
    range_low = int(crossing) // 16 - 1
    window_low = 16 * (range_low - 1)
    harness = TopHarness(dut, loop)
    await harness.start(range_low=range_low)
    await acquire(harness)
    await harness.run(20)
    factor = loop.master_delay(crossing) / loop.master_delay(window_low - 8)
    now = harness.records[-1]["t_ns"]
    profile.points = [(now, 1.0), (now, factor)]

    start = len(harness.records)
    walk_limit = (round(crossing) - window_low + 8) * UPDATE_CLOCKS
    if await harness.run_until(lambda record: record["state"] != TRACK, walk_limit) is None:
        raise Abort("tracking never left the window")
    walk = harness.records[start:-1]
    one_code_per_update(case, walk)
    last_tracked = walk[-1]["code"]
    case.check(last_tracked == window_low, f"search started at code {last_tracked}, the window ends at {window_low}")

    start = len(harness.records) - 1
    await harness.run(300)
    after = harness.records[start:]
    case.check(any(record["state"] == SETTLE and record["code"] == 0 for record in after), "no search from n = 0")
    case.check(all(record["slave_code"] == last_tracked for record in after),
               f"slave left {last_tracked} during the search")
    case.check(not any(record["locked"] for record in after), "lock flag set outside RANGE")
    case.check(after[-1]["range_error"] == 1, "no range error")
    case.note(f"RANGE low {range_low}, walked {round(crossing)} to {last_tracked}, new crossing "
              f"{crossing_of(loop, lock_target(loop), factor):.1f}")


# L4: freeze holds the slave, the master tracks on and loss detection goes on

def master_moves(case, records):
    """Moves of the register code, each checked to be one code and at most one an update."""
    changes = [index for index in range(1, len(records))
               if records[index]["register_code"] != records[index - 1]["register_code"]]
    steps = [abs(records[index]["register_code"] - records[index - 1]["register_code"]) for index in changes]
    case.check(max(steps, default=0) <= 1, f"code jumped by {max(steps, default=0)}")
    case.check(all(b - a >= UPDATE_CLOCKS for a, b in zip(changes, changes[1:])), "more than one code per update")
    return len(changes)


async def freeze_and_hold(harness):
    """Set freeze and wait until it has reached the loop. Returns the slave's held code."""
    await harness.control(freeze=1)
    await harness.run(CROSSING_CLOCKS)
    return harness.records[-1]["slave_code"]


async def release(harness, limit=4 * CROSSING_CLOCKS):
    """Clear freeze and wait until the slave has taken the master's code again."""
    await harness.control(freeze=0)
    joined = await harness.run_until(lambda record: record["slave_code"] == record["code"]
                                     and record["code"] == record["register_code"], limit)
    if joined is None:
        raise Abort(f"the slave did not take the master's code within {limit} clocks of the release")


async def case_freeze_no_drift(dut, case):
    loop, profile, harness = await locked_at(dut, case, "tt", 400e6)
    crossing = crossing_of(loop, lock_target(loop))
    start = len(harness.records)
    held = await freeze_and_hold(harness)
    frozen_start = len(harness.records)
    await harness.run(200)
    frozen = harness.records[frozen_start:]
    case.check(all(record["slave_code"] == held for record in frozen), f"slave left {held} while frozen")
    case.check(all(record["state"] == TRACK for record in frozen), "the loop left tracking while frozen")
    moves = master_moves(case, frozen)
    codes = sorted({record["register_code"] for record in frozen})
    case.check(moves >= 200 // UPDATE_CLOCKS - 2 and len(codes) >= 2, f"master stopped dithering while frozen: "
               f"{moves} moves over codes {codes}")
    case.check(all(abs(code - held) <= 3 for code in codes), f"master codes {codes} against the held code {held}")

    await release(harness)
    await hold(case, harness, crossing)
    records = harness.records[start:]
    case.check(all(record["locked"] for record in records), "lock flag dropped under or after freeze")
    case.check(not any(record["lost"] for record in records), "lost set under or after freeze")
    case.note(f"held {held}, master codes {codes} with {moves} moves in 200 frozen clocks, crossing {crossing:.1f}")


async def case_freeze(dut, case):
    loop, profile, harness = await locked_at(dut, case)
    held = await freeze_and_hold(harness)
    crossing = crossing_of(loop, lock_target(loop))
    factor = loop.master_delay(crossing) / loop.master_delay(crossing - 10)
    new_crossing = crossing_of(loop, lock_target(loop), factor)
    now = harness.records[-1]["t_ns"]
    profile.points = [(now, 1.0), (now, factor)]
    start = len(harness.records)
    await harness.run(15 * UPDATE_CLOCKS)
    await harness.control(restart=True)
    await harness.run(3 + 20)
    frozen = harness.records[start:]
    case.check(all(record["slave_code"] == held for record in frozen), f"slave left {held} while frozen")
    case.check(all(record["state"] == TRACK for record in frozen), "the loop left tracking while frozen")
    master_moves(case, frozen)
    case.check(abs(frozen[-1]["register_code"] - new_crossing) <= CODE_TOLERANCE,
               f"master at {frozen[-1]['register_code']} against the new crossing at {new_crossing:.1f}")
    lost = next((index for index, record in enumerate(frozen) if record["lost"]), None)
    distance = None
    if case.check(lost is not None, "lost never rose while frozen"):
        distance = abs(frozen[lost]["register_code"] - held)
        case.check(distance == 4, f"lost rose {distance} codes from the held code")
        case.check(not any(record["locked"] for record in frozen[lost:]), "lock flag set with lost while frozen")
        case.check(all(record["lost"] for record in frozen[lost:]), "lost cleared while frozen")

    await release(harness)
    start = len(harness.records)
    await harness.run(16 * UPDATE_CLOCKS)
    one_code_per_update(case, harness.records[start:])
    case.check(any(record["locked"] for record in harness.records[start:]), "no lock flag after freeze")
    await hold(case, harness, new_crossing, HOLD_CLOCKS // 2, after_loss=True)
    case.check(harness.records[-1]["lost"], "lost cleared without a restart")
    case.note(f"held {held}, lost {'-' if distance is None else distance} codes from it after "
              f"{'-' if lost is None else lost} clocks, new crossing {new_crossing:.1f}")


# L8: entering override or characterization clears the lock flag

async def case_entry_clears_lock(dut, case, mode):
    loop = case.loop("tt", 300e6)
    harness = TopHarness(dut, loop)
    await harness.start()
    await acquire(harness)
    await harness.run(8)
    code = harness.records[-1]["register_code"]
    start = len(harness.records)
    if mode == "override":
        await harness.control(override_code=code, override_enable=1)
    else:
        await harness.control(char_first=code, char_last=code, char_samples=15, char_slave=0, characterize=1)
    await harness.run(20)
    records = harness.records[start:]
    entry = next((index for index, record in enumerate(records) if record["state"] in (OVERRIDE, CHARACTERIZE)), None)
    if entry is None:
        raise Abort(f"the loop never entered {mode}")
    case.check(not any(record["locked"] for record in records[entry:]), "lock flag still set in " + mode)
    status = await harness.status()
    case.check(not status["locked"], f"STATUS.LOCKED reads 1 in {mode}")
    flags = "".join(str(record["locked"]) for record in records[max(0, entry - 1):entry + 5])
    case.note(f"lock flag {flags} from the clock before entry, STATUS.LOCKED {status['locked']}")


# Register block: reset values, read-back, unmapped addresses

async def case_register_access(dut, case):
    loop = case.loop("tt", 400e6)
    harness = TopHarness(dut, loop)
    await harness.start(enable=0)
    port = harness.port
    expected = {MAP.CTRL_ADDR: 0, MAP.RANGE_ADDR: 0xF00, MAP.OVERRIDE_ADDR: 0, MAP.CODE_ADDR: 0,
                MAP.CHAR_CONFIG_ADDR: 0x0FFF00, MAP.CHAR_RESULT_ADDR: 0}
    await harness.run(2 * CROSSING_CLOCKS)
    for address, value in expected.items():
        read = await port.read(address)
        case.check(read == value, f"{address:#04x} reads {read:#x} after reset, not {value:#x}")
    status = await port.read(MAP.STATUS_ADDR)
    case.check(status == MAP.STATE_IDLE << MAP.STATUS_STATE_SHIFT, f"STATUS reads {status:#x} after reset")

    # read-back of the writable fields, restart reading 0
    writes = {MAP.CTRL_ADDR: (0x1F, 0x1B), MAP.RANGE_ADDR: (0xFFFF_F5A3, 0x5_03), MAP.OVERRIDE_ADDR: (0xFFFF_FE81, 0x081),
              MAP.CHAR_CONFIG_ADDR: (0xFF07_3412, 0x07_3412)}
    for address, (value, back) in writes.items():
        await port.write(address, value)
        read = await port.read(address)
        case.check(read == back, f"{address:#04x} reads {read:#x} after writing {value:#x}, not {back:#x}")
    await port.write(MAP.CTRL_ADDR, 0)
    await port.write(MAP.OVERRIDE_ADDR, 0)

    # read-only registers ignore writes
    for address in (MAP.CODE_ADDR, MAP.CHAR_RESULT_ADDR):
        await port.write(address, 0xFFFF_FFFF)
        read = await port.read(address)
        case.check(read == 0, f"{address:#04x} took a write ({read:#x})")

    # every other address answers pslverr, for reads and writes
    errors = 0
    for address in (0x1C, 0x20, 0x40, 0x80, 0xFC, 0x01, 0x02, 0x0D):
        for value in (None, 0x1234):
            try:
                await port.transfer(address, value)
            except RegisterError:
                errors += 1
    case.check(errors == 16, f"{errors} of 16 unmapped transfers answered pslverr")
    read = await port.read(MAP.RANGE_ADDR)
    case.check(read == 0x503, f"RANGE reads {read:#x} after the unmapped writes")
    case.note(f"reset values and read-back as mapped, {errors} pslverr")


# R10: the override enable never applies with a stale code

async def case_override_back_to_back(dut, case, pclk_ratio):
    """Two override codes written back to back and then one after the other, then the release,
    with pclk at pclk_ratio times clk."""
    loop = case.loop("tt", 400e6)
    harness = TopHarness(dut, loop, pclk_ns=4 * loop.period_ps / 1000 / pclk_ratio)
    await harness.start()
    await acquire(harness)
    await harness.run(HOLD_CLOCKS // 2)
    crossing = crossing_of(loop, lock_target(loop))
    tracked = {record["code"] for record in harness.records[-HOLD_CLOCKS // 2:]}

    # both codes in the coarse code of the dither, so the bus reaches each in one move
    coarse = min(tracked) // 16
    first, second = [16 * coarse + fine for fine in (3, 12, 5, 10) if 16 * coarse + fine not in tracked][:2]
    allowed = tracked | {first, second}

    # Back to back, where the second write overtakes the first in the crossing,
    # then spaced, so that the loop takes both codes in turn
    start = len(harness.records)
    port = harness.port
    await port.write(MAP.OVERRIDE_ADDR, first | 1 << MAP.OVERRIDE_ENABLE_BIT)
    await port.write(MAP.OVERRIDE_ADDR, second | 1 << MAP.OVERRIDE_ENABLE_BIT)
    busy = (await harness.status())["busy"]
    await harness.wait_not_busy()
    await harness.run(CROSSING_CLOCKS)
    case.check(busy == 1, "STATUS.BUSY low right after the writes")
    for code in (first, second):
        await port.write(MAP.OVERRIDE_ADDR, code | 1 << MAP.OVERRIDE_ENABLE_BIT)
        await harness.wait_not_busy()
        await harness.run(CROSSING_CLOCKS)
    held = harness.records[-1]
    case.check(held["code"] == second and held["slave_code"] == second and held["state"] == OVERRIDE,
               f"bus at {held['code']}/{held['slave_code']} in state {held['state']} after the writes")

    await port.write(MAP.OVERRIDE_ADDR, second)
    release = len(harness.records)
    await relock_from_zero(case, harness, crossing)
    records = harness.records[start:]
    overriding = [record for record in records if record["state"] == OVERRIDE]
    before = harness.records[start:start + next(
        index for index, record in enumerate(records) if record["state"] == OVERRIDE)]
    until_release = harness.records[start:release] + list(
        itertools.takewhile(lambda record: record["state"] == OVERRIDE, harness.records[release:]))
    # the slave holds the tracked code through the search and follows the master from tracking on
    until_tracking = harness.records[start:release] + list(
        itertools.takewhile(lambda record: record["state"] != TRACK, harness.records[release:]))

    # the codes the loop applies and the bus states the segments see
    case.check(all(record["register_code"] in (first, second) for record in overriding),
               f"override state with codes {sorted({r['register_code'] for r in overriding} - {first, second})}")
    case.check(all(record["register_code"] in tracked for record in before), "code left the dither before override")
    stray = sorted({record["code"] for record in until_release} - allowed)
    case.check(not stray, f"master bus at {stray} during the override writes")
    stray = sorted({record["slave_code"] for record in until_tracking} - allowed)
    case.check(not stray, f"slave bus at {stray} from the writes to the end of the search")
    status = await harness.status()
    case.check(not status["no_clock"] and not status["timeout"], f"STATUS reads {status}")
    seen = [code for code, _ in itertools.groupby(record["register_code"] for record in overriding)]
    case.note(f"pclk {pclk_ratio:g} x clk, dither {sorted(tracked)}, override {first} then {second}, "
              f"codes applied {seen}, {len(overriding)} clocks in override")


# R11: strobe clock stopped, NO_CLOCK, TIMEOUT and their clear

NO_CLOCK_CYCLES = 32
NO_CLOCK_WAIT = 4 * NO_CLOCK_CYCLES
TIMEOUT_CYCLES = 800
# flag delay beyond its count, in pclk cycles: the heartbeat's last toggle, synchronisers, STATUS polls
FLAG_SLACK_CYCLES = 16


async def wait_for_flag(harness, name, limit):
    """Poll STATUS until name reads 1, at most limit pclk cycles. Returns the STATUS or None."""
    start = get_sim_time("fs")
    while get_sim_time("fs") - start < limit * harness.pclk_period_fs:
        status = await harness.status()
        if status[name]:
            return status
    return None


async def case_clock_stopped(dut, case, after_lock):
    loop = case.loop("tt", 300e6)
    harness = TopHarness(dut, loop)
    await harness.start()
    if after_lock:
        await acquire(harness)
        await harness.run(20)
    else:
        await harness.run(40)
    running = await harness.status()
    case.check(not running["no_clock"] and not running["timeout"], f"STATUS reads {running} with the clock running")

    await harness.stop_clock()
    stopped_at = get_sim_time("fs")
    status = await wait_for_flag(harness, "no_clock", NO_CLOCK_WAIT)
    if status is None:
        raise Abort(f"no NO_CLOCK within {NO_CLOCK_WAIT} pclk cycles of the stop")
    detected_ns = (get_sim_time("fs") - stopped_at) / 1e6
    pclk_ns = harness.pclk_period_fs / 1e6
    case.check(abs(detected_ns / pclk_ns - NO_CLOCK_CYCLES) <= FLAG_SLACK_CYCLES,
               f"NO_CLOCK {detected_ns:.0f} ns after the stop, {NO_CLOCK_CYCLES} pclk cycles expected")
    synchronised = harness.read("status_locked")
    case.check(not status["locked"], "STATUS.LOCKED reads 1 with the clock stopped")
    case.check(synchronised == after_lock, f"synchronised lock flag {synchronised}")

    # TIMEOUT 8 us after enable without lock, never after lock
    timeout = await wait_for_flag(harness, "timeout", TIMEOUT_CYCLES + 100)
    timeout_us = (get_sim_time("fs") - harness.enable_fs) / 1e9
    status = await harness.status()
    if after_lock:
        case.check(timeout is None, "TIMEOUT set after lock")
    else:
        case.check(timeout is not None, "no TIMEOUT")
        case.check(abs(timeout_us * 1000 / pclk_ns - TIMEOUT_CYCLES) <= FLAG_SLACK_CYCLES,
                   f"TIMEOUT {timeout_us:.2f} us after enable, {TIMEOUT_CYCLES} pclk cycles expected")
        case.check(status["no_clock"] and not status["locked"], f"STATUS reads {status} at the timeout")

        # a clear while the clock is missing comes back at once, TIMEOUT stays clear until enable rises again
        await harness.port.write(MAP.STATUS_ADDR, 1 << MAP.STATUS_NO_CLOCK_BIT | 1 << MAP.STATUS_TIMEOUT_BIT)
        status = await harness.status()
        case.check(status["no_clock"] and not status["timeout"], f"STATUS reads {status} after the clear")
        await harness.pclk_cycles(TIMEOUT_CYCLES + 100)
        case.check(not (await harness.status())["timeout"], "TIMEOUT set again without a new enable")
        await harness.port.write(MAP.CTRL_ADDR, 0)
        await harness.port.write(MAP.CTRL_ADDR, 1 << MAP.CTRL_ENABLE_BIT)
        case.check(await wait_for_flag(harness, "timeout", TIMEOUT_CYCLES + 100) is not None,
                   "no TIMEOUT after enable rose again")

    # clock back, the loop goes on; LOCKED stays 0 until NO_CLOCK is cleared
    harness.start_clock()
    if after_lock:
        await harness.run(40)
    else:
        await acquire(harness)
        await harness.run(20)
    case.check(harness.records[-1]["locked"], "no lock flag with the clock back")
    status = await harness.status()
    case.check(status["no_clock"] and not status["locked"], f"STATUS reads {status} with the clock back")
    await harness.port.write(MAP.STATUS_ADDR, 0)
    case.check((await harness.status())["no_clock"], "a write of 0 cleared NO_CLOCK")
    await harness.port.write(MAP.STATUS_ADDR, 1 << MAP.STATUS_NO_CLOCK_BIT | 1 << MAP.STATUS_TIMEOUT_BIT)
    status = await harness.status()
    case.check(status["locked"] and not status["no_clock"] and not status["timeout"],
               f"STATUS reads {status} after the clear")
    case.note(f"NO_CLOCK {detected_ns:.0f} ns after the stop, "
              f"{'no TIMEOUT' if after_lock else f'TIMEOUT {timeout_us:.2f} us after enable'}, "
              f"STATUS after the clear LOCKED {status['locked']} NO_CLOCK {status['no_clock']} "
              f"TIMEOUT {status['timeout']}")


CASES = {
    **{f"lock_{corner}_{mhz}mhz": functools.partial(case_lock, corner=corner, fclk=mhz * 1e6)
       for corner in CORNERS for mhz in (300, 400)},
    **{f"half_period_c3_{mhz}mhz_duty{sign}2": functools.partial(case_half_period, fclk=mhz * 1e6, code=48,
                                                                 duty_error=0.02 if sign == "+" else -0.02)
       for mhz in (300, 400) for sign in "-+"},
    **{f"half_period_c0_{where}_duty{sign}2": functools.partial(
        case_half_period, fclk=400e6, code=0, duty_error=0.02 if sign == "+" else -0.02,
        start_side=-1 if where == "below" else 1)
       for where in ("below", "above") for sign in "-+"},
    "range_above_lock": case_range_above_lock,
    "short_line": case_short_line,
    "override_release": case_override_release,
    "characterize_release": case_characterize_release,
    "characterize_master": functools.partial(case_characterize, slave=False),
    "characterize_slave": functools.partial(case_characterize, slave=True),
    "characterize_slave_wide_window": functools.partial(case_characterize, slave=True, window_ps=20.0),
    **{f"boundary_pair_{mhz}mhz": functools.partial(case_boundary_pair, fclk=mhz * 1e6) for mhz in (300, 400)},
    "loss_of_lock_drift": case_drift,
    "loss_of_lock_supply_step": case_supply_step,
    "slave_held_in_search": case_slave_held,
    "range_end_restart": case_range_end,
    "freeze": case_freeze,
    "freeze_no_drift": case_freeze_no_drift,
    "override_clears_lock": functools.partial(case_entry_clears_lock, mode="override"),
    "characterize_clears_lock": functools.partial(case_entry_clears_lock, mode="characterize"),
    "register_access": case_register_access,
    "override_back_to_back_pclk_fast": functools.partial(case_override_back_to_back, pclk_ratio=4.0),
    "override_back_to_back_pclk_slow": functools.partial(case_override_back_to_back, pclk_ratio=0.5),
    "clock_stopped_before_lock": functools.partial(case_clock_stopped, after_lock=False),
    "clock_stopped_after_lock": functools.partial(case_clock_stopped, after_lock=True),
}


async def judge(dut, cases):
    """Run the case that WURTAP_CASE names from cases and write its verdict to WURTAP_VERDICT."""
    name = os.environ["WURTAP_CASE"]
    case = Case(name)
    try:
        await cases[name](dut, case)
    except Abort as error:
        case.failures.append(str(error))
    except (parameters.ParameterError, LogicError, BusError, RegisterError) as error:
        case.failures.append(f"{type(error).__name__}: {error}")
    verdict = {"name": name, "passed": not case.failures, "failures": case.failures, "notes": case.notes}
    Path(os.environ["WURTAP_VERDICT"]).write_text(json.dumps(verdict))


@cocotb.test()
async def bench_case(dut):
    await judge(dut, CASES)

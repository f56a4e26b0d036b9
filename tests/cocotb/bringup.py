"""Bring-up library against wurtap_top and the model, each register access of the C code resumed into the
simulator."""
import functools
import os

import cocotb
from cocotb.task import bridge, resume

from cases import CODE_TOLERANCE, CORNERS, TRACK, Abort, crossing_of, judge, lock_target
from model import figures
from model.loop import Profile
from model.registers import MAP, RegisterError, TopHarness
from sw.bringup import LIBRARY, Bringup, BringupError, BusFault, Registers

# TIMEOUT sets after 8 us, about 270 reads of three pclk cycles, so lock reaches its error first
SHORT_READS = 64
LOCK_READS = 1000
SWEEP_READS = 20000
SWEEP_HALF_SPAN = 20
SWEEP_SAMPLES = 31
HOLD_CLOCKS = 40
# logic clocks between a change of the loop and its reading in STATUS or CODE
READ_LAG_CLOCKS = 8
# the slave's own offsets move its crossing a few codes from the master's lock code
SLAVE_CODE_TOLERANCE = 4


class Device:
    """The library on a register port. Each call runs in a thread of its own and every register
    access it makes is resumed into the simulator."""

    def __init__(self, harness):
        self.harness = harness
        self.library = Bringup(os.environ.get("WURTAP_BRINGUP_LIBRARY", LIBRARY))
        self.accesses = 0
        self.registers = Registers(resume(self.read), resume(self.write))

    async def read(self, address):
        self.accesses += 1
        try:
            return await self.harness.port.read(address)
        except RegisterError as error:
            raise BusFault(str(error)) from None

    async def write(self, address, value):
        self.accesses += 1
        try:
            await self.harness.port.write(address, value)
        except RegisterError as error:
            raise BusFault(str(error)) from None

    async def call(self, name, *arguments):
        function = getattr(self.library, name)
        return await bridge(function)(self.registers, *arguments)


async def started(dut, loop):
    harness = TopHarness(dut, loop)
    await harness.start()
    try:
        device = Device(harness)
    except BringupError as error:
        raise Abort(str(error)) from None
    return harness, device


async def reset(case, harness, device):
    result = await device.call("reset", SHORT_READS)
    case.check(result == "ok", f"reset returned {result}")
    last = harness.records[-1]
    case.check(last["state"] == MAP.STATE_IDLE and not last["locked"] and not last["range_error"],
               f"the loop reads state {last['state']} locked {last['locked']} after reset")


def bus_codes_since(harness, start):
    return {record["code"] for record in harness.records[max(0, start - READ_LAG_CLOCKS):]}


# Reset, range, lock, code readback and a master sweep

async def case_bringup(dut, case, corner, fclk):
    loop = case.loop(corner, fclk)
    crossing = crossing_of(loop, lock_target(loop))
    harness, device = await started(dut, loop)
    await reset(case, harness, device)

    before = device.accesses
    result = await device.call("set_range", 9, 2, SHORT_READS)
    case.check(result == "range_order" and device.accesses == before, f"RANGE 9..2 returned {result}")
    result = await device.call("set_range", 0, 15, SHORT_READS)
    case.check(result == "ok", f"RANGE 0..15 returned {result}")

    # lock
    start = len(harness.records)
    result = await device.call("lock", LOCK_READS)
    if not case.check(result == "ok", f"lock returned {result}"):
        raise Abort(f"no lock, {device.accesses - before} register accesses")
    flag = next((index for index in range(start, len(harness.records)) if harness.records[index]["locked"]), None)
    if not case.check(flag is not None, "lock returned ok without the loop's lock flag"):
        raise Abort("no lock flag")
    lock_clocks = len(harness.records) - start

    # code readback against the bus and the dither pair
    await harness.run(HOLD_CLOCKS)
    start = len(harness.records)
    result, code, state = await device.call("read_code")
    await harness.run(2)
    case.check(result == "ok", f"read_code returned {result}")
    case.check(state == TRACK, f"STATUS.STATE {state} in lock")
    case.check(code in bus_codes_since(harness, start), f"CODE {code} against bus codes "
               f"{sorted(bus_codes_since(harness, start))}")
    dither = sorted({record["code"] for record in harness.records[flag:]})
    case.check(code in dither, f"CODE {code} outside the dither codes {dither}")
    case.check(dither[0] >= crossing - CODE_TOLERANCE and dither[-1] <= crossing + CODE_TOLERANCE,
               f"dither codes {dither} against the crossing at {crossing:.1f}")

    # under freeze the slave bus stands still, while CODE is still the master's and dithers next to it
    await harness.control(freeze=1)
    await harness.run(2 * READ_LAG_CLOCKS)
    start = len(harness.records)
    result, frozen, state = await device.call("read_code")
    await harness.run(2)
    held = {record["slave_code"] for record in harness.records[start - READ_LAG_CLOCKS:]}
    case.check(result == "ok" and frozen in bus_codes_since(harness, start),
               f"frozen CODE {frozen} against bus codes {sorted(bus_codes_since(harness, start))}")
    case.check(len(held) == 1 and abs(frozen - min(held)) <= 3,
               f"slave codes {sorted(held)} under freeze, CODE {frozen}")
    await harness.control(freeze=0)

    # master sweep around the lock code
    first, last = max(0, code - SWEEP_HALF_SPAN), min(255, code + SWEEP_HALF_SPAN)
    start = len(harness.records)
    result, lock_code, width, transitions = await device.call("characterize", first, last, SWEEP_SAMPLES, 0,
                                                              SWEEP_READS)
    case.check(result == "ok", f"characterize returned {result}")
    swept = harness.records[start:]
    case.check(any(record["state"] == MAP.STATE_CHARACTERIZE for record in swept), "the loop never swept")
    case.check(not any(record["select_slave"] for record in swept), "detector_select_slave high in a master sweep")
    delays = [loop.master_delay(n) for n in range(first, last + 1)]
    expected = figures.sweep_expectation([loop.high_probability(tau) for tau in delays], first, SWEEP_SAMPLES)
    if expected is None:
        raise Abort("the model has no transition inside the sweep")
    (lock_low, lock_high), (width_low, width_high) = expected
    case.check(lock_low <= lock_code <= lock_high, f"sweep lock code {lock_code}, model {lock_low}..{lock_high}")
    case.check(width_low <= width <= width_high, f"sweep width {width}, model {width_low}..{width_high}")
    case.check(transitions == 1, f"{transitions} transitions")
    case.check(abs(lock_code - code) <= CODE_TOLERANCE, f"sweep lock code {lock_code} against CODE {code}")

    # the sweep closed, lock again
    result = await device.call("lock", LOCK_READS)
    case.check(result == "ok", f"lock after the sweep returned {result}")
    case.note(f"lock in {lock_clocks} clocks, CODE {code} dither {dither} crossing {crossing:.1f}, "
              f"frozen CODE {frozen} slave {min(held)}, sweep {first}..{last} lock code {lock_code} width {width} "
              f"transitions {transitions}, {device.accesses} register accesses")


# Slave sweep after a master sweep, whose DONE still reads 1 when the slave sweep is started

async def case_bringup_slave(dut, case):
    loop = case.loop("tt", 400e6)
    harness, device = await started(dut, loop)
    await reset(case, harness, device)
    result = await device.call("lock", LOCK_READS)
    if not case.check(result == "ok", f"lock returned {result}"):
        raise Abort("no lock")
    await harness.run(HOLD_CLOCKS)
    result, code, state = await device.call("read_code")
    case.check(result == "ok" and state == TRACK, f"read_code returned {result}, state {state}")
    master = await device.call("characterize", max(0, code - 8), min(255, code + 8), 15, 0, SWEEP_READS)
    case.check(master[0] == "ok", f"master sweep returned {master[0]}")
    case.check((await harness.char_result())["done"], "DONE clear after the master sweep")
    result = await device.call("lock", LOCK_READS)
    case.check(result == "ok", f"lock after the master sweep returned {result}")
    await harness.run(HOLD_CLOCKS)
    result, code, state = await device.call("read_code")
    case.check(result == "ok" and state == TRACK, f"read_code returned {result}, state {state}")

    start = len(harness.records)
    # the sweep runs around the slave's own crossing with the master at the tracked code
    crossing = crossing_of(loop, lock_target(loop), held_code=code)
    first, last = max(0, round(crossing) - SWEEP_HALF_SPAN), min(255, round(crossing) + SWEEP_HALF_SPAN)
    result, lock_code, width, transitions = await device.call("characterize", first, last, SWEEP_SAMPLES, 1,
                                                              SWEEP_READS)
    case.check(result == "ok", f"characterize returned {result}")
    swept = [record for record in harness.records[start:] if record["state"] == MAP.STATE_CHARACTERIZE]
    if not swept:
        raise Abort("the loop never swept")
    # two clocks after entry, as the bus takes them to reach the sweep's first setting
    held = swept[0]["code"]
    case.check(all(record["select_slave"] for record in swept[2:]), "detector_select_slave low in a slave sweep")
    case.check(all(record["code"] == held for record in swept[2:]), "master moved in a slave sweep")

    delays = [loop.master_delay(held, n) for n in range(first, last + 1)]
    expected = figures.sweep_expectation([loop.high_probability(tau) for tau in delays], first, SWEEP_SAMPLES)
    if expected is None:
        raise Abort("the model has no transition inside the sweep")
    (lock_low, lock_high), _ = expected
    case.check(lock_low <= lock_code <= lock_high, f"sweep lock code {lock_code}, model {lock_low}..{lock_high}")
    case.check(transitions == 1, f"{transitions} transitions")
    case.check(abs(lock_code - code) <= SLAVE_CODE_TOLERANCE, f"slave lock code {lock_code} against CODE {code}")
    case.note(f"master sweep lock code {master[1]}, master held at {held}, slave crossing {crossing:.1f}, "
              f"sweep {first}..{last} lock code {lock_code} width {width} transitions {transitions}")


# A line too short to reach one period

async def case_bringup_short_line(dut, case):
    probe = case.loop("tt", 300e6)
    factor = 0.9 * probe.period_ps / probe.master_delay(255)
    loop = case.loop("tt", 300e6, scale=Profile([(0.0, factor)]))
    harness, device = await started(dut, loop)
    await reset(case, harness, device)
    start = len(harness.records)
    outcome = await device.call("lock", LOCK_READS)
    case.check(outcome in ("range_error", "timeout"), f"lock returned {outcome}")
    case.check(not any(record["locked"] for record in harness.records[start:]), "lock flag set")
    result, code, state = await device.call("read_code")
    case.check(result == "ok" and state == MAP.STATE_RANGE_ERROR and code == 0,
               f"read_code returned {result}, CODE {code}, state {state}")
    case.note(f"lock returned {outcome} after {len(harness.records) - start} clocks, longest master delay "
              f"{loop.master_delay(255, factor=factor):.0f} ps against {loop.period_ps:.0f} ps")


# Strobe clock stopped in the search, then back

async def case_bringup_no_clock(dut, case):
    loop = case.loop("tt", 300e6)
    crossing = crossing_of(loop, lock_target(loop))
    harness, device = await started(dut, loop)
    await reset(case, harness, device)
    result = await device.call("lock", 8)
    case.check(result == "poll_limit", f"lock with 8 reads returned {result}")

    await harness.stop_clock()
    state = harness.records[-1]["state"]
    outcomes = [await device.call("lock", LOCK_READS), await device.call("reset", SHORT_READS)]
    case.check(outcomes == ["no_clock", "no_clock"], f"lock and reset returned {outcomes} with the clock stopped")

    harness.start_clock()
    await harness.run(HOLD_CLOCKS)
    await reset(case, harness, device)
    result = await device.call("lock", LOCK_READS)
    case.check(result == "ok", f"lock with the clock back returned {result}")
    result, code, _ = await device.call("read_code")
    case.check(abs(code - crossing) <= CODE_TOLERANCE, f"CODE {code} against the crossing at {crossing:.1f}")
    case.note(f"clock stopped in state {state}, then {outcomes}, CODE {code} with the clock back")


CASES = {
    **{f"bringup_{corner}_{mhz}mhz": functools.partial(case_bringup, corner=corner, fclk=mhz * 1e6)
       for corner in CORNERS for mhz in (300, 400)},
    "bringup_slave_sweep": case_bringup_slave,
    "bringup_short_line": case_bringup_short_line,
    "bringup_no_clock": case_bringup_no_clock,
}


@cocotb.test()
async def bringup_case(dut):
    await judge(dut, CASES)

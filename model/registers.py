"""APB register port of wurtap_top and the model harness that runs behind it."""
import re
import types
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Event, FallingEdge, Lock, ReadOnly, RisingEdge, Timer

from .harness import BRING_UP, RESET_CLOCKS, Clocked, LogicError
from .loop import bus_state

HEADER = Path(__file__).resolve().parent.parent / "sw" / "wurtap_regs.h"
DEFINE = re.compile(r"^\s*#define\s+WURTAP_(\w+)(?:\s+(\S+))?")
VALUE = re.compile(r"^(0[xX][0-9a-fA-F]+|\d+)[uU]?$")

PCLK_NS = 10.0
WAIT_STATE_LIMIT = 16
BUSY_POLL_LIMIT = 200


class RegisterError(RuntimeError):
    pass


def header_fields(path=HEADER):
    """{name less WURTAP_: value} of every macro with a value. An unreadable value fails."""
    fields = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = DEFINE.match(line)
        if not match or match.group(2) is None:
            continue
        value = VALUE.match(match.group(2))
        if value is None:
            raise RegisterError(f"{path}:{number}: {match.group(1)} has no number ({match.group(2)})")
        fields[match.group(1)] = int(value.group(1), 0)
    if not fields:
        raise RegisterError(f"{path} defines no register fields")
    return fields


MAP = types.SimpleNamespace(**header_fields())


def field(value, name):
    """Field name (for example "STATUS_STATE") of a register value."""
    return (value >> getattr(MAP, name + "_SHIFT")) & ((1 << getattr(MAP, name + "_WIDTH")) - 1)


def bit(value, name):
    return (value >> getattr(MAP, name + "_BIT")) & 1


class RegisterPort:
    """APB master on the pclk of a wurtap_top, one transfer at a time.

    Transfers that follow each other without a pause run back to back, two pclk cycles each.
    """

    def __init__(self, dut):
        self.dut = dut
        self.lock = Lock()
        self.last_access_fs = None
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0

    async def write(self, address, value):
        await self.transfer(address, value)

    async def read(self, address):
        return await self.transfer(address)

    async def transfer(self, address, value=None):
        """A write when value is given, else a read, which returns prdata. pslverr raises."""
        dut = self.dut
        async with self.lock:
            if self.last_access_fs != get_sim_time("fs"):
                await RisingEdge(dut.pclk)

            # setup
            dut.paddr.value = address
            dut.pwrite.value = int(value is not None)
            dut.pwdata.value = 0 if value is None else value
            dut.psel.value = 1
            dut.penable.value = 0
            await RisingEdge(dut.pclk)

            # access
            dut.penable.value = 1
            for _ in range(WAIT_STATE_LIMIT):
                await ReadOnly()
                if str(dut.pready.value) == "1":
                    break
                await RisingEdge(dut.pclk)
            else:
                raise RegisterError(f"no pready within {WAIT_STATE_LIMIT} cycles at {address:#04x}")
            error, data = str(dut.pslverr.value), str(dut.prdata.value)
            await RisingEdge(dut.pclk)
            dut.psel.value = 0
            dut.penable.value = 0
            self.last_access_fs = get_sim_time("fs")

        if error != "0":
            raise RegisterError(f"pslverr {error} at {address:#04x}")
        if value is not None:
            return None
        try:
            return int(data, 2)
        except ValueError:
            raise RegisterError(f"prdata {data} at {address:#04x} is not a number") from None


def control_words(controls):
    """Register values of CTRL, RANGE, OVERRIDE and CHAR_CONFIG from the control names of wurtap_logic."""
    ctrl = 0
    for name in ("enable", "freeze", "characterize", "char_slave"):
        ctrl |= (int(controls[name]) & 1) << getattr(MAP, f"CTRL_{name.upper()}_BIT")
    return {
        MAP.CTRL_ADDR: ctrl,
        MAP.RANGE_ADDR: (controls["range_low"] << MAP.RANGE_LOW_SHIFT)
        | (controls["range_high"] << MAP.RANGE_HIGH_SHIFT),
        MAP.OVERRIDE_ADDR: (controls["override_code"] << MAP.OVERRIDE_CODE_SHIFT)
        | (int(controls["override_enable"]) << MAP.OVERRIDE_ENABLE_BIT),
        MAP.CHAR_CONFIG_ADDR: (controls["char_first"] << MAP.CHAR_CONFIG_FIRST_SHIFT)
        | (controls["char_last"] << MAP.CHAR_CONFIG_LAST_SHIFT)
        | (controls["char_samples"] << MAP.CHAR_CONFIG_SAMPLES_SHIFT),
    }


class TopHarness(Clocked):
    """The model behind a wurtap_top, with every control written through the register port.

    After start() the model takes one step per logic clock in the background, on the falling clk
    edge as in model.harness.Harness, and keeps the same records. Test code can meanwhile read and
    write registers, or wait for records with clock(), run() and run_until().
    """

    def __init__(self, dut, loop, pclk_ns=PCLK_NS):
        self.dut = dut
        self.loop = loop
        # four reference periods, even in fs so that both halves are equal
        self.clock_period_fs = 2 * round(2000 * loop.period_ps)
        self.pclk_period_fs = 2 * round(pclk_ns * 5e5)
        self.port = RegisterPort(dut)
        self.controls = dict(BRING_UP)
        self.records = []
        self.clocks = 0
        self.enable_ns = None
        self.enable_fs = None
        self.error = None
        self.clock_driver = None
        self.stepper = None
        self.stepped = Event()

    # Clocks and reset

    async def start(self, **controls):
        """Start both clocks, reset both domains and write the bring-up registers (enable high)."""
        self.dut.early.value = 0
        self.dut.rst_n.value = 0
        self.dut.presetn.value = 0
        self.start_clock()
        # pclk starts a third of its period late, so its edges do not sit on clk's
        cocotb.start_soon(self.start_pclk())
        self.controls = {**BRING_UP, **controls}
        await self.reset()

    async def start_pclk(self):
        await Timer(self.pclk_period_fs // 3, unit="fs")
        Clock(self.dut.pclk, self.pclk_period_fs, unit="fs").start(start_high=False)

    def start_clock(self):
        self.dut.clk.value = 0
        self.clock_driver = Clock(self.dut.clk, self.clock_period_fs, unit="fs")
        self.clock_driver.start(start_high=False)

    async def stop_clock(self):
        """Stop clk low after its next falling edge, as a stopped strobe clock leaves the divider."""
        await FallingEdge(self.dut.clk)
        self.clock_driver.stop()
        self.dut.clk.value = 0

    async def reset(self):
        """Reset both domains with the clocks running and write the controls again, as they stood.

        The records start over at the release of rst_n.
        """
        if self.stepper is not None:
            self.stepper.cancel()
            self.stepper = None
        self.dut.rst_n.value = 0
        self.dut.presetn.value = 0
        self.dut.early.value = 0
        for _ in range(RESET_CLOCKS):
            await FallingEdge(self.dut.pclk)
        self.dut.presetn.value = 1
        for _ in range(RESET_CLOCKS):
            await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.records = []
        self.clocks = 0
        self.error = None
        self.stepper = cocotb.start_soon(self.step_forever())
        await self.bring_up()

    async def bring_up(self):
        """The words first, then CTRL once they have crossed, so the loop starts on them."""
        words = control_words(self.controls)
        for address in (MAP.RANGE_ADDR, MAP.OVERRIDE_ADDR, MAP.CHAR_CONFIG_ADDR):
            await self.port.write(address, words[address])
        await self.wait_not_busy()
        await self.port.write(MAP.CTRL_ADDR, words[MAP.CTRL_ADDR])
        self.enable_ns = self.clocks * 4 * self.loop.period_ps / 1000 if self.controls["enable"] else None
        self.enable_fs = get_sim_time("fs")

    # Registers

    async def wait_not_busy(self, limit=BUSY_POLL_LIMIT):
        for _ in range(limit):
            if not bit(await self.port.read(MAP.STATUS_ADDR), "STATUS_BUSY"):
                return
        raise RegisterError(f"STATUS.BUSY still set after {limit} reads")

    async def control(self, restart=False, **changes):
        """Write the registers that hold changed controls (names as on wurtap_logic).

        Changed words go first, and CTRL waits until they have crossed. restart writes CTRL once
        more with its restart bit.
        """
        unknown = set(changes) - set(BRING_UP) - {"restart"}
        if unknown:
            raise RegisterError(f"no control {', '.join(sorted(unknown))}")
        before = control_words(self.controls)
        self.controls.update({name: int(value) for name, value in changes.items()})
        after = control_words(self.controls)
        written = False
        for address in (MAP.RANGE_ADDR, MAP.OVERRIDE_ADDR, MAP.CHAR_CONFIG_ADDR):
            if after[address] != before[address]:
                await self.port.write(address, after[address])
                written = True
        if after[MAP.CTRL_ADDR] != before[MAP.CTRL_ADDR] or restart:
            if written:
                await self.wait_not_busy()
            restart_bit = int(bool(restart)) << MAP.CTRL_RESTART_BIT
            await self.port.write(MAP.CTRL_ADDR, after[MAP.CTRL_ADDR] | restart_bit)

    async def status(self):
        """STATUS as a dict of its fields."""
        value = await self.port.read(MAP.STATUS_ADDR)
        flags = {name.lower(): bit(value, "STATUS_" + name)
                 for name in ("LOCKED", "LOST", "RANGE_ERROR", "NO_CLOCK", "TIMEOUT", "BUSY")}
        return {**flags, "state": field(value, "STATUS_STATE")}

    async def char_result(self):
        value = await self.port.read(MAP.CHAR_RESULT_ADDR)
        return {"lock_code": field(value, "CHAR_RESULT_LOCK_CODE"), "width": field(value, "CHAR_RESULT_WIDTH"),
                "transitions": field(value, "CHAR_RESULT_TRANSITIONS"), "done": bit(value, "CHAR_RESULT_DONE")}

    async def pclk_cycles(self, count):
        await ClockCycles(self.dut.pclk, count)

    # Model steps

    def read(self, name):
        try:
            return int(getattr(self.dut, name).value)
        except ValueError:
            raise LogicError(f"{name} is unknown ({getattr(self.dut, name).value})") from None

    async def step_forever(self):
        try:
            while True:
                await FallingEdge(self.dut.clk)
                self.records.append(self.step())
                self.notify()
        except (LogicError, ValueError) as error:
            self.error = error
            self.notify()

    def notify(self):
        event, self.stepped = self.stepped, Event()
        event.set()

    def step(self):
        """One logic clock: read the buses, take one model step, drive early."""
        read = self.read
        code, boundary = bus_state(read("sel_a"), read("sel_b"), read("blend"))
        slave_code, slave_boundary = bus_state(read("slave_sel_a"), read("slave_sel_b"), read("slave_blend"))
        # time of the rising edge that set this state, rst_n being released on a falling edge
        self.clocks += 1
        t_ns = (self.clocks - 0.5) * 4 * self.loop.period_ps / 1000
        tau, early, rise, fall = self.loop.step(t_ns, code, slave_code, read("line_enable"),
                                                read("detector_select_slave"), boundary, slave_boundary)
        self.dut.early.value = early
        return {
            "t_ns": t_ns, "code": code, "slave_code": slave_code, "early": early,
            "locked": read("locked"), "lost": read("lost"), "range_error": read("range_error"),
            "slave_rise_ps": rise, "slave_fall_ps": fall, "tau_ps": tau,
            "register_code": read("code"), "state": read("state"),
            "select_slave": read("detector_select_slave"),
        }

    async def clock(self):
        """The record of the next logic clock."""
        if self.error is None:
            await self.stepped.wait()
        if self.error is not None:
            raise self.error
        return self.records[-1]

"""The RTL's loops closed around the model in cocotb, one model step per logic clock."""
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

from .loop import bus_state

RESET_CLOCKS = 5

BRING_UP = {
    "enable": 1, "freeze": 0, "restart": 0, "characterize": 0, "range_low": 0, "range_high": 15,
    "override_enable": 0, "override_code": 0, "char_first": 0, "char_last": 255, "char_samples": 15,
    "char_slave": 0,
}


class LogicError(RuntimeError):
    pass


class Clocked:
    """run and run_until over a harness's clock(), which returns the record of the next logic clock."""

    async def run(self, count):
        for _ in range(count):
            await self.clock()
        return self.records[-1]

    async def run_until(self, condition, limit):
        """Clock until condition(record) holds, at most limit clocks. Returns the record or None."""
        for _ in range(limit):
            record = await self.clock()
            if condition(record):
                return record
        return None


class Harness(Clocked):
    """Drives clk, rst_n and early of a wurtap_logic port list and keeps one record per logic clock.

    The bus is read and early is written on the falling clk edge, so the sample taken at the next
    rising edge sees the bus that the last rising edge set, as the detector does.
    """

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        # four reference periods, even in fs so that both halves are equal
        self.clock_period_fs = 2 * round(2000 * loop.period_ps)
        self.release_fs = None
        self.records = []

    def set(self, **controls):
        for name, value in controls.items():
            getattr(self.dut, name).value = int(value)

    def read(self, name):
        try:
            return int(getattr(self.dut, name).value)
        except ValueError:
            raise LogicError(f"{name} is unknown ({getattr(self.dut, name).value})") from None

    async def start(self, **controls):
        """Bring-up values (enable high), reset for a few clocks, then release at a falling edge."""
        self.set(**{**BRING_UP, **controls}, early=0, rst_n=0)
        Clock(self.dut.clk, self.clock_period_fs, unit="fs").start(start_high=False)
        await self.reset()

    async def reset(self):
        """Reset again with the clock running. The records start over."""
        self.set(rst_n=0, early=0)
        for _ in range(RESET_CLOCKS):
            await FallingEdge(self.dut.clk)
        self.set(rst_n=1)
        self.release_fs = get_sim_time("fs")
        self.records = []

    async def clock(self):
        """One logic clock: read the buses, take one model step, drive early."""
        await FallingEdge(self.dut.clk)
        read = self.read
        code, boundary = bus_state(read("sel_a"), read("sel_b"), read("blend"))
        slave_code, slave_boundary = bus_state(read("slave_sel_a"), read("slave_sel_b"), read("slave_blend"))
        # time of the rising edge that set this state, reset being released on a falling edge
        clocks = round((get_sim_time("fs") - self.release_fs) / self.clock_period_fs)
        t_ns = (clocks - 0.5) * 4 * self.loop.period_ps / 1000
        tau, early, rise, fall = self.loop.step(t_ns, code, slave_code, read("line_enable"),
                                                read("detector_select_slave"), boundary, slave_boundary)
        self.dut.early.value = early
        record = {
            "t_ns": t_ns, "code": code, "slave_code": slave_code, "early": early,
            "locked": read("locked"), "lost": read("lost"), "range_error": read("range_error"),
            "slave_rise_ps": rise, "slave_fall_ps": fall, "tau_ps": tau,
            "register_code": read("code"), "state": read("state"),
            "select_slave": read("detector_select_slave"),
        }
        self.records.append(record)
        return record

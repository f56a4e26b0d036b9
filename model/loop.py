"""Loop equations: segment delays, master and slave delay, detector."""
import numpy as np

STAGES = 9
SLICES = 16
LAST_CODE = 255
MASTER = ("segment1", "segment2", "segment3", "segment4")
RISE, FALL = 0, 1


class BusError(ValueError):
    pass


def lowest_set_bit(value):
    return (value & -value).bit_length() - 1


def bus_state(sel_a, sel_b, blend):
    """(code, c) of a segment bus: its delay code, and c where it holds the decoder's state (c, 16)
    between coarse codes c and c + 1, else None.

    That state reads as code 16c + 16 and differs from its bus only in the idle line, which waits one
    coarse step ahead of the weighted edge instead of one behind it. The idle edge couples into the
    interpolator's summing node, so the state has a delay of its own (Parameters.boundary_ps, measured
    by the line bench) and is never taken from the step table.
    """
    full = (1 << STAGES) - 1
    for name, select in (("sel_a", sel_a), ("sel_b", sel_b)):
        if select == 0 or select != (full << lowest_set_bit(select)) & full:
            raise BusError(f"{name} = {select:#05x} is not a thermometer select")
    if blend & (blend + 1) or blend >= 1 << SLICES:
        raise BusError(f"blend = {blend:#06x} is not a thermometer code")

    # the turnaround is the lowest set bit of the select
    stage_a, stage_b = lowest_set_bit(sel_a), lowest_set_bit(sel_b)
    slices_b = blend.bit_length()
    if stage_a == stage_b:
        boundary = 2 * stage_a if slices_b == SLICES else None
        return 2 * SLICES * stage_a + slices_b, boundary
    if stage_a == stage_b + 1:
        boundary = 2 * stage_b + 1 if slices_b == 0 else None
        return SLICES * (2 * stage_b + 1) + SLICES - slices_b, boundary
    raise BusError(f"lines A and B at stages {stage_a} and {stage_b} are not neighbours")


def ramp(distance, window):
    """Probability of a high sample at a distance (ps) on the high side of a crossing."""
    if window == 0:
        return 1.0 if distance > 0 else 0.5 if distance == 0 else 0.0
    return min(1.0, max(0.0, 0.5 + distance / window))


class Profile:
    """Delay scale factor over time: linear between (t_ns, factor) points and held beyond them.

    Two points at one time make a step.
    """

    def __init__(self, points=((0.0, 1.0),)):
        self.points = [(float(t), float(factor)) for t, factor in points]
        if not self.points or any(t1 < t0 for (t0, _), (t1, _) in zip(self.points, self.points[1:])):
            raise ValueError("profile points must be given in time order")

    def __call__(self, t_ns):
        if t_ns < self.points[0][0]:
            return self.points[0][1]
        for (t0, f0), (t1, f1) in zip(self.points, self.points[1:]):
            if t_ns < t1:
                return f0 + (f1 - f0) * (t_ns - t0) / (t1 - t0)
        return self.points[-1][1]


class Loop:
    """The analog side of the loop at one frequency, one step per logic clock.

    scale(t_ns) multiplies every segment delay and duty_error is added to the duty cycle of fb.
    """

    def __init__(self, parameters, fclk, seed=1, scale=None, duty_error=0.0):
        self.parameters = parameters
        self.period_ps = 1e12 / fclk
        self.offsets = parameters.offsets_at(fclk)
        self.duty = parameters.duty_at(fclk) + duty_error
        if not 0 < self.duty < 1:
            raise ValueError(f"duty cycle {self.duty} of fb is outside 0..1")
        self.detector = parameters.detector
        self.scale = scale if scale is not None else (lambda t_ns: 1.0)
        self.random = np.random.default_rng(seed)
        self.tables = (parameters.rise_ps, parameters.fall_ps)

    def segment(self, n, edge, boundary=None):
        """Table delay of one segment for a rising (RISE) or falling (FALL) input edge, at code n or,
        with boundary c, in the decoder's state (c, 16)."""
        if boundary is not None:
            return self.parameters.boundary_ps[boundary][edge]
        return float(np.interp(n, self.parameters.codes, self.tables[edge]))

    def master_delay(self, code, slave_code=None, factor=1.0, boundary=None, slave_boundary=None):
        """Delay of the compared fb edge, with the slave in segment 4's place when slave_code is given."""
        total = 0.0
        for index, name in enumerate(MASTER):
            # the segments invert, so the edge alternates from the compared one
            edge = (self.parameters.compared_edge + index) % 2
            n, state = code, boundary
            if name == "segment4" and slave_code is not None:
                n, state, name = slave_code, slave_boundary, "slave"
            total += self.segment(n, edge, state) + self.offsets[name][edge]
        return factor * total

    def crossing(self, target_ps, held_code=None):
        """Fractional code where the master delay reaches target_ps, 0 if it starts above, None if never.

        With held_code the master stays there and the slave, in segment 4's place, is swept.
        """
        def delay(n):
            return self.master_delay(held_code, n) if held_code is not None else self.master_delay(n)

        previous = delay(0)
        if previous >= target_ps:
            return 0.0
        for n in range(1, LAST_CODE + 1):
            now = delay(n)
            if now >= target_ps:
                return n - 1 + (target_ps - previous) / (now - previous)
            previous = now
        return None

    def slave_delays(self, code, factor=1.0, boundary=None):
        """Slave delay of a rising and of a falling strobe edge."""
        return tuple(factor * (self.segment(code, edge, boundary) + self.offsets["slave"][edge])
                     for edge in (RISE, FALL))

    def high_probability(self, tau):
        """Chance that the detector reads fb high, with fb's rising edge tau after the reference.

        fb is high at the reference edge while T(1 - D) < tau < T, repeating every period, and each
        crossing has its own offset and window.
        """
        period = self.period_ps
        fall_point = period * (1 - self.duty)
        phase = tau % period
        if phase < fall_point / 2:
            return ramp(self.detector.offset_ps - phase, self.detector.window_ps)
        if phase < (fall_point + period) / 2:
            return ramp(phase - fall_point - self.detector.offset_fall_ps, self.detector.window_fall_ps)
        return ramp(self.detector.offset_ps - (phase - period), self.detector.window_ps)

    def step(self, t_ns, code, slave_code, line_enable, select_slave, boundary=None, slave_boundary=None):
        """One logic clock: (tau, early, slave rise, slave fall), delays in ps. boundary and
        slave_boundary give c where a bus holds the state (c, 16)."""
        factor = self.scale(t_ns)
        tau = self.master_delay(code, slave_code if select_slave else None, factor, boundary, slave_boundary)
        # with the line off, fb rests low
        probability = self.high_probability(tau) if line_enable else 0.0
        early = int(self.random.random() < probability)
        rise, fall = self.slave_delays(slave_code, factor, slave_boundary)
        return tau, early, rise, fall

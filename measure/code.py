"""Delay code to segment bus, as the logic's decoder drives it."""

STAGES = 9
SLICES = 16
CODES = 256


def decode(n):
    """Code n = 16c + f to (stage of line A, stage of line B, slices on line B)."""
    if not 0 <= n < CODES:
        raise ValueError(f"code {n} is outside 0..{CODES - 1}")
    coarse, fine = divmod(n, SLICES)
    on_b = fine if coarse % 2 == 0 else SLICES - fine
    return (coarse + 1) >> 1, coarse >> 1, on_b


def bits(state):
    """Bus levels for a decoded state: sel_a[0..8], sel_b[0..8], blend[0..15].

    A line's select is a thermometer, high at its turnaround stage and every stage beyond, so the
    stages past the turnaround park with their return output high.
    """
    stage_a, stage_b, on_b = state
    sel_a = [int(k >= stage_a) for k in range(STAGES)]
    sel_b = [int(k >= stage_b) for k in range(STAGES)]
    blend = [int(k < on_b) for k in range(SLICES)]
    return sel_a + sel_b + blend


def boundary(c):
    """The decoder's state (c, 16) between coarse codes c and c + 1: both lines where code 16c puts
    them and every slice on the late line, before the idle line moves on."""
    if not 0 <= c < CODES // SLICES - 1:
        raise ValueError(f"there is no coarse code after {c}")
    stage_a, stage_b, _ = decode(SLICES * c)
    return stage_a, stage_b, SLICES if c % 2 == 0 else 0


def steps(old, new):
    """Bus states from code old to code new (one apart), with a coarse change split in two.

    A line moves only while it carries no weight: going up, the blend moves first and the idle
    line follows; going down, the idle line moves back first and the blend follows.
    """
    if abs(new - old) != 1:
        raise ValueError(f"codes {old} and {new} are not neighbours")
    before, after = decode(old), decode(new)
    if before[:2] == after[:2]:
        return [after]
    if new > old:
        return [(before[0], before[1], after[2]), after]
    return [(after[0], after[1], before[2]), after]


def carries_weight(state):
    """Which lines carry weight: (line A, line B)."""
    on_b = state[2]
    return on_b < SLICES, on_b > 0

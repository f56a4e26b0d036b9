"""Random jitter of an edge from node noise densities and kicked-edge sensitivities."""
import math

# The edge time moves by t = sum over nodes N of the integral of h_N(t) i_N(t) dt, where h_N is
# the output edge's shift per coulomb put into N at time t and i_N is the white noise current
# that N's own devices put into it. With i_N's two-sided density S_N(t) / 2 (ngspice gives the
# one-sided S_N), the variance is
#     sigma^2 = sum over N of the integral of (S_N(t) / 2) h_N(t)^2 dt


class NoiseError(ValueError):
    pass


def _table(rows, what, node):
    if not rows:
        raise NoiseError(f"{node}: no {what}")
    for t, value in rows:
        if not (math.isfinite(t) and math.isfinite(value)):
            raise NoiseError(f"{node}: {what} is not a finite number near t = {t}")
    times = [t for t, _ in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise NoiseError(f"{node}: {what} times do not increase")
    return rows


def interpolate(rows, t):
    """Linear between samples, held at the end values outside them."""
    if t <= rows[0][0]:
        return rows[0][1]
    if t >= rows[-1][0]:
        return rows[-1][1]
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise NoiseError(f"time {t} not covered")


def node_variance(noise, sensitivity, node="node"):
    """Edge time variance (s^2) from one node.

    noise holds (time, one-sided density in A^2/Hz) across the node's edge, at least two points,
    and sensitivity (time, seconds per coulomb) from at least one kick.
    """
    noise = _table(noise, "noise density", node)
    sensitivity = _table(sensitivity, "sensitivity", node)
    if len(noise) < 2:
        raise NoiseError(f"{node}: one noise point spans no time")
    if any(density < 0 for _, density in noise):
        raise NoiseError(f"{node}: negative noise density")

    # both curves are piecewise linear, so integrate on the union of their sample times
    start, stop = noise[0][0], noise[-1][0]
    grid = sorted({t for t, _ in noise} | {t for t, _ in sensitivity if start < t < stop})
    total = 0.0
    for t0, t1 in zip(grid, grid[1:]):
        middle = (t0 + t1) / 2
        # Simpson's rule is exact for the cubic product of a linear density and a squared line
        values = [interpolate(noise, t) / 2 * interpolate(sensitivity, t) ** 2 for t in (t0, middle, t1)]
        total += (t1 - t0) * (values[0] + 4 * values[1] + values[2]) / 6
    return total


def edge_variances(noise, sensitivity):
    """Variance of each node, {node: s^2}, from {node: noise rows} and {node: sensitivity rows}.

    Every node with noise needs a sensitivity and the other way round.
    """
    if not noise:
        raise NoiseError("no node has noise")
    missing = sorted(set(noise) ^ set(sensitivity))
    if missing:
        raise NoiseError(f"noise or sensitivity missing for {', '.join(missing)}")
    return {node: node_variance(noise[node], sensitivity[node], node) for node in noise}


def by_block(variances, block_of):
    """Sum node variances by block, {block: s^2}."""
    blocks = {}
    for node, variance in variances.items():
        blocks[block_of[node]] = blocks.get(block_of[node], 0.0) + variance
    return blocks


def shares(blocks):
    """Each block's share of the total variance, in percent."""
    total = sum(blocks.values())
    if not total > 0:
        raise NoiseError("total variance is not positive")
    return {block: 100 * variance / total for block, variance in blocks.items()}


def worse_edge(rise, fall):
    """("rise" or "fall", rms) of the edge with the larger rms jitter."""
    for value in (rise, fall):
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"jitter {value} is not a non-negative number")
    return ("rise", rise) if rise >= fall else ("fall", fall)


# Flicker noise. A density S(f) = S_w (1 + f_c / f) seen through an edge that samples it over
# t_edge passes frequencies up to about 1 / t_edge, so its flicker part adds
#     2 t_edge f_c ln(f_high / f_low)
# of the white variance, with f_high = 1 / t_edge and f_low set by how long the edges are watched.

def flicker_corner(low_density, white_density, low_frequency):
    """Corner frequency f_c (Hz) from the density at low_frequency and the white density."""
    for value in (low_density, white_density, low_frequency):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"flicker corner from {value}: not a positive number")
    return low_frequency * max(0.0, low_density / white_density - 1)


def flicker_share(edge_time, corner, lowest_frequency):
    """Flicker variance as a share of the white variance of a node whose edge lasts edge_time."""
    if not (math.isfinite(edge_time) and edge_time > 0):
        raise NoiseError(f"edge time {edge_time} is not positive")
    if not (math.isfinite(corner) and corner >= 0):
        raise NoiseError(f"flicker corner {corner} is not a non-negative number")
    highest = 1 / edge_time
    if not lowest_frequency < highest:
        raise NoiseError(f"lowest frequency {lowest_frequency} is not below 1 / t_edge = {highest}")
    return 2 * edge_time * corner * math.log(highest / lowest_frequency)

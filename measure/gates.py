"""Delay of each gate along a path, from the 50 % crossings of every node on it."""
from measure import edges


def polarities(entry, gates):
    """Whether each node moves with the entry node, walking gates of (name, source, target, inverting).

    A node reached twice with opposite senses means the gate list is wrong, not the circuit.
    """
    sense = {entry: True}
    for name, source, target, inverting in gates:
        if source not in sense:
            raise ValueError(f"gate {name} starts at {source}, which no earlier gate reaches")
        moved = sense[source] != inverting
        if sense.setdefault(target, moved) != moved:
            raise ValueError(f"gate {name} reaches {target} with the opposite sense")
    return sense


def node_times(times, waves, entry, sense, level, rising):
    """Crossing time of every node for the last edge that entered rising (or falling) and left
    through every node, as {node: time}."""
    entries = edges.crossings(times, waves[entry], level, rising)
    if not entries:
        raise edges.WaveformError(f"no {'rising' if rising else 'falling'} edge at {entry}")
    found = {start: {entry: start} for start in entries}
    for node, follows in sense.items():
        if node == entry:
            continue
        if node not in waves:
            raise edges.WaveformError(f"no waveform for {node}")
        exits = edges.crossings(times, waves[node], level, rising == follows)
        for start, end in edges.pair(entries, exits):
            found[start][node] = end
    complete = [start for start in entries if len(found[start]) == len(sense)]
    if not complete:
        raise edges.WaveformError(f"no {'rising' if rising else 'falling'} edge left through every node")
    return found[complete[-1]]


def gate_delays(times, waves, entry, gates, level):
    """{gate: (rise, fall)}: each gate's delay for the edge that entered the path rising and for the
    one that entered it falling, in the units of times."""
    sense = polarities(entry, gates)
    rise = node_times(times, waves, entry, sense, level, True)
    fall = node_times(times, waves, entry, sense, level, False)
    return {name: (rise[target] - rise[source], fall[target] - fall[source]) for name, source, target, _ in gates}


def largest_difference(table):
    """(gate, rise less fall) of the gate whose rise and fall delays differ most, either way."""
    if not table:
        raise ValueError("no gates")
    name = max(table, key=lambda gate: abs(table[gate][0] - table[gate][1]))
    return name, table[name][0] - table[name][1]

# Balance stimulus
from dataclasses import dataclass

import numpy as np

PERIOD = 2e-9
EDGE = 50e-12
LEAD = 0.5e-9           # inputs held before the first cut edge
STEP = 5e-12            # sample grid of recorded segments
DROPPED = 2
ORDER = 3               # every history of three values; DROPPED must be at least ORDER - 1
PIECE_CYCLES = 64
DRIVER_DELAY = 200e-12  # value edge of an ideal driver after its spacer edge
SIMPLIFY_V = 0.5e-3     # greatest error of a simplified PWL source


def de_bruijn(count, order=ORDER):
    """Cyclic de Bruijn sequence over range(count) in which every run of order symbols occurs once,
    the least in lexical order."""
    if count < 1:
        raise ValueError(f"a de Bruijn sequence needs at least one symbol, not {count}")
    if not isinstance(order, int) or order < 1:
        raise ValueError(f"the order must be a whole count of symbols, not {order!r}")
    # Lyndon words in lexical order
    sequence = []
    word = [0] * (order + 1)

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, count):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return sequence


@dataclass(frozen=True)
class Piece:
    """A run of cycles: the first DROPPED are settling cycles, the others are counted.

    lead is the symbol before the first cycle and tail the symbol after the last, which set the
    input segments on either side."""
    index: int
    lead: int
    cycles: tuple
    tail: int

    def pairs(self):
        """(previous, symbol) of every input segment, the trailing one included."""
        symbols = [self.lead, *self.cycles, self.tail]
        return list(zip(symbols[:-1], symbols[1:]))

    def counted(self):
        """(cycle index, previous, symbol) of every counted cycle."""
        pairs = self.pairs()
        return [(i, *pairs[i]) for i in range(DROPPED, len(self.cycles))]


def pieces(count, piece_cycles=PIECE_CYCLES, order=ORDER):
    """The de Bruijn sequence over count symbols, cut into pieces of at most piece_cycles counted cycles.

    Each piece starts with the DROPPED symbols that precede it in the cyclic sequence, so the counted
    cycles of all pieces together hold every run of order symbols exactly once, as the last symbol of
    its run."""
    if order - 1 > DROPPED:
        raise ValueError(f"order {order} needs {order - 1} settling cycles, and a piece drops {DROPPED}")
    if not isinstance(piece_cycles, int) or piece_cycles < 1:
        raise ValueError(f"piece size must be a whole count of cycles, not {piece_cycles!r}")
    cyclic = de_bruijn(count, order)
    size = len(cyclic)
    result = []
    for start in range(0, size, piece_cycles):
        body = cyclic[start:start + piece_cycles]
        prefix = [cyclic[(start - DROPPED + k) % size] for k in range(DROPPED)]
        result.append(Piece(len(result), cyclic[(start - DROPPED - 1) % size], tuple(prefix + body),
                            cyclic[(start + len(body)) % size]))
    return result


@dataclass(frozen=True)
class Timeline:
    """Clock and segment times of one run.

    The partner's outputs are cut at the edges where it holds them (rising for a P-form partner,
    falling for an N-form one); cut edge i is at LEAD + i * PERIOD and segment i runs to cut edge i + 1.
    The cell under test evaluates cycle i in the half period after cut edge i + 1."""
    partner_form: str
    cycles: int

    def cut(self, i):
        return LEAD + i * PERIOD

    @property
    def stop(self):
        return self.cut(self.cycles + 2)

    @property
    def cut_rising(self):
        return self.partner_form == "P"

    def window_start(self, i):
        """Rising CLK edge that opens the cell's window of cycle i."""
        return self.cut(i + 1) - (0 if self.cut_rising else PERIOD / 2)

    def clock(self, vdd):
        """PWL points of a square clock with EDGE ramps, centred on their 50% crossings."""
        level = 0.0 if self.cut_rising else vdd
        points = [(0.0, level)]
        t = self.cut(0)
        while t < self.stop:
            other = vdd - level
            points += [(t - EDGE / 2, level), (t + EDGE / 2, other)]
            level = other
            t += PERIOD / 2
        points.append((self.stop, level))
        return points


def rails_of(value, vdd):
    """(T, F) levels of a valid pair."""
    return (vdd, 0.0) if value else (0.0, vdd)


def ideal_segment(driver_form, previous, value, vdd, spacer_at, delay=DRIVER_DELAY):
    """One PERIOD of an ideal driver on the STEP grid, shape (2, samples) for rails T and F.

    The pair holds previous, ramps to the spacer of the driver's form at spacer_at and takes value
    delay later."""
    spacer = 0.0 if driver_form == "N" else vdd
    grid = np.arange(round(PERIOD / STEP)) * STEP
    segment = []
    for held, final in zip(rails_of(previous, vdd), rails_of(value, vdd)):
        corners = [(0.0, held), (spacer_at, held), (spacer_at + EDGE, spacer),
                   (spacer_at + delay, spacer), (spacer_at + delay + EDGE, final), (PERIOD, final)]
        times, levels = [], []
        for t, v in corners:
            if times and t <= times[-1]:
                continue
            times.append(t)
            levels.append(v)
        segment.append(np.interp(grid, times, levels))
    return np.array(segment)


def cut(time, rails, timeline, cycles):
    """Samples of each rail on the STEP grid over segment i, for every i in cycles; shape (rails, samples)."""
    samples = round(PERIOD / STEP)
    result = {}
    for i in cycles:
        grid = timeline.cut(i) + np.arange(samples) * STEP
        if grid[-1] > time[-1]:
            raise ValueError(f"the recording ends at {time[-1] * 1e9:.3f} ns, inside segment {i}")
        result[i] = np.array([np.interp(grid, time, rail) for rail in rails])
    return result


def splice(segments, timeline):
    """Segments placed back to back from cut edge 0, with the first level held from time 0.

    Returns the times and an array of shape (rails, samples)."""
    samples = round(PERIOD / STEP)
    body = np.concatenate(segments, axis=1)
    times = timeline.cut(0) + np.arange(len(segments) * samples) * STEP
    return np.concatenate([[0.0], times]), np.concatenate([body[:, :1], body], axis=1)


def simplify(times, levels, tolerance=SIMPLIFY_V):
    """Indices of the corners to keep so the PWL through them stays within tolerance of every sample."""
    keep = np.zeros(len(times), dtype=bool)
    keep[0] = keep[-1] = True
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        chord = levels[first] + (levels[last] - levels[first]) * (times[inner] - times[first]) / (
            times[last] - times[first])
        error = np.abs(levels[inner] - chord)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def pwl(points):
    """An ngspice pwl() argument, four points to a line."""
    pairs = [f"{t:.6e} {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def source(name, node, times, levels, tolerance=SIMPLIFY_V):
    """A PWL voltage source to ground through the kept corners of a sampled waveform."""
    kept = simplify(np.asarray(times), np.asarray(levels), tolerance)
    return f"{name} {node} 0 " + pwl(zip(np.asarray(times)[kept], np.asarray(levels)[kept]))

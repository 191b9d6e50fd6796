# Retention run
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells, spice
from .context import BenchError, local
from .margins import (EDGE, Clock, Deck, drive_inputs, dynamic_nodes, held_level, off_rail, output_levels,
                      place, precharge_clock, read_measures)

CORNER = "ss_125C_1v60"

# 500 ns phases are those of a 1 MHz clock, the slowest that the library states
HOLD = 500e-9
WARM = 2e-9
BOUND = 0.10
MAX_STEP = "1n"
JOBS = 2


@dataclass
class Reading:
    cell: str
    node: str
    level: int      # level the node holds
    volts: float
    vdd: float

    @property
    def off(self):
        return off_rail(self.volts, self.level, self.vdd)


def clock(cell):
    """A first cycle of short phases, then an evaluation and a hold of 500 ns each."""
    ramps = [WARM, 2 * WARM, 3 * WARM]
    ramps += [ramps[-1] + HOLD * k for k in (1, 2, 3)]
    return Clock(ramps, EDGE, precharge_clock(cell))


def build(context):
    """The deck with one instance for each value; returns the deck and what each measure reads."""
    cell = context.cell
    timing = clock(cell)
    deck = Deck(context.netlists, max_step=MAX_STEP)
    deck.source("ret_clk", "ret_clk", timing.points())
    reads = []
    values = cell.values()
    for index, value in enumerate(values):
        name = f"ret{index}"
        others = [other for other in values if output_levels(cell, other) != output_levels(cell, value)]
        first = others[0] if others else value
        nodes = place(deck, cell, name, "ret_clk")
        drive_inputs(deck, cell, nodes, timing, [first, value, first])

        # dynamic nodes at the end of the second evaluation, outputs at the end of the hold after it
        for node in dynamic_nodes(cell):
            measure = f"{name}_{node.name}"
            deck.find(measure, f"x{name}.{node.name}", timing.start(4))
            reads.append((measure, node.name.upper(), held_level(cell, node, value)))
        for (output, rail), level in output_levels(cell, value).items():
            measure = f"{name}_{output}_{rail}".lower()
            deck.find(measure, nodes[f"{output}_{rail}"], timing.start(5))
            reads.append((measure, f"{output}_{rail}", level))
    deck.until(timing.start(5) + EDGE)
    title = f"retention of {cell.name} at {context.corner.name}"
    return deck, reads, deck.text(title, context.header)


def measure(context):
    """Readings of one cell; raises BenchError when the run fails or prints no value."""
    deck, reads, text = build(context)
    try:
        output = spice.run(text, context.folder, "retention")
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    measured = read_measures(output, deck.wanted)
    vdd = context.corner.vdd
    return [Reading(context.cell.name, node, level, measured[name], vdd) for name, node, level in reads]


def run_cell(cell_name, corner_name, folder):
    return measure(local(cell_name, corner_name, folder))


def worst(readings):
    """The reading furthest from its rail for each node and held level."""
    kept = {}
    for reading in readings:
        key = (reading.cell, reading.node, reading.level)
        if key not in kept or reading.off > kept[key].off:
            kept[key] = reading
    return sorted(kept.values(), key=lambda r: (r.node, -r.level))


def report(results, corner_name):
    """The report text and whether every node and run passed."""
    corner = spice.corner(corner_name)
    lines = [
        "# Retention",
        "",
        f"Each held node is read at the end of a {HOLD * 1e9:g} ns hold at {corner.process}, "
        f"{corner.vdd:.2f} V and {corner.temp:g} C ({corner.name}), on the extracted netlists with one "
        f"partner latch on each output pair. Dynamic nodes are read at the end of the evaluation phase and "
        f"outputs at the end of the hold phase that follows it. A node passes when it lies within "
        f"{100 * BOUND:g}% of the supply from the rail it holds.",
        "",
        "| Cell | Node | Held level | Level at the end (% of supply) | Off rail (% of supply) | Result |",
        "|---|---|---|---|---|---|",
    ]
    passed = True
    failures = []
    for cell_name, outcome in results:
        if isinstance(outcome, Exception):
            failures.append(f"{cell_name}: the run failed: {outcome}")
            passed = False
            continue
        for reading in worst(outcome):
            good = reading.off <= BOUND
            passed &= good
            lines.append(f"| {cell_name} | {reading.node} | {reading.level} | "
                         f"{100 * reading.volts / reading.vdd:.2f} | {100 * reading.off:.2f} | "
                         f"{'PASS' if good else 'FAIL'} |")
    if failures:
        lines += ["", "Runs that failed:", ""] + [f"- {text}" for text in failures]
    lines += ["", f"Result: {'PASS' if passed else 'FAIL'}", ""]
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etsdr.bench.retention",
                                     description="Retention of every held node through 500 ns phases.")
    parser.add_argument("cells", nargs="*", help="cells to run (default: every drawn cell)")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "retention"))
    args = parser.parse_args(argv)

    try:
        spice.corner(args.corner)
        names = args.cells or [cell.name for cell in cells.every_drawn()]
        for name in names:
            cells.get(*cells.split(name))
    except (spice.SpiceError, cells.UnknownCell) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)

    # run two cells at a time, each in its own folder
    def one(name):
        print(f"retention: {name} at {args.corner}", flush=True)
        try:
            readings = run_cell(name, args.corner, out / name)
        except (BenchError, spice.SpiceError) as error:
            print(f"retention: {name} failed: {error}", flush=True)
            return name, error
        print(f"retention: {name} done", flush=True)
        return name, readings

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, names))

    text, passed = report(results, args.corner)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.md").write_text(text)
    print(text)
    print(f"retention: wrote {out / 'report.md'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

# Margins bench
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells, spice
from . import stimulus
from .context import BenchError, local, subckt_ports

# clock of the clock-pin and early benches
PERIOD = 2e-9
EDGE = 50e-12

# inputs go to the spacer and then to their value at these times after the middle of the precharging edge
INPUT_SLEW = 50e-12
SPACER_DELAY = 25e-12
VALID_DELAY = 350e-12

# keeper aggressor, after a first cycle of 2 ns phases and in a second of 4 ns phases
AGGRESSOR_EDGE = 20e-12
AGGRESSOR_CAP = "1f"
KEEPER_WARM = 2e-9
KEEPER_HALF = 4e-9

# triangular clock of the slow-clock bench, after a flat precharge phase
SLOW_EDGE = 2e-9
SLOW_REST = 1e-9

# An output or held node is right when it lies within this share of the supply from its rail.
RIGHT = 0.10

WARM_CYCLES = 2
STEP = "5p"
MAX_STEP = "20p"

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+(at|from)\s*=.*)?$")


@dataclass(frozen=True)
class Node:
    name: str       # net name inside the cell, lower case
    output: str
    rail: str


@dataclass
class Clock:
    ramps: list     # start time of every ramp after t = 0
    edge: float
    rest: int       # CLK level (0 or 1) before the first ramp

    def start(self, phase):
        return 0.0 if phase == 0 else self.ramps[phase - 1]

    def middle(self, phase):
        return self.ramps[phase - 1] + self.edge / 2

    def level(self, phase):
        return self.rest if phase % 2 == 0 else 1 - self.rest

    def points(self):
        points = [(0.0, self.rest)]
        for k, time in enumerate(self.ramps, start=1):
            points += [(time, self.level(k - 1)), (time + self.edge, self.level(k))]
        return points

    @property
    def end(self):
        return self.ramps[-1] + self.edge


def square(cycles, half, edge=EDGE, rest=0):
    """A precharge phase first, then evaluation, each half long, up to the end of the last hold."""
    return Clock([half * k for k in range(1, 2 * cycles + 2)], edge, rest)


def triangle(cycles, edge=SLOW_EDGE, rest_time=SLOW_REST, rest=0):
    return Clock([rest_time + edge * k for k in range(2 * cycles + 1)], edge, rest)


def seconds(time):
    return f"{time:.6e}"


def pwl(points):
    """A PWL source text from (time, bit) points; a point at the time of the one before is dropped."""
    kept = []
    for time, level in points:
        if kept and time <= kept[-1][0] + 1e-15:
            if level != kept[-1][1]:
                raise BenchError(f"waveform steps at {time:.3e} s")
            continue
        kept.append((time, level))
    return "pwl(" + " ".join(f"{seconds(time)} {'{vdd}' if level else 0}" for time, level in kept) + ")"


def de_bruijn(count):
    """A sequence over range(count) in which every ordered pair occurs once, as a line, not a ring."""
    ring = stimulus.de_bruijn(count, order=2)
    return ring + ring[:1]


# Cell nodes and levels

def dynamic_nodes(cell):
    """The precharged nodes of each output pair, as labelled in the layout's top cell."""
    prefix = "x" if cell.form == "N" else "z"
    nodes = []
    for output in cell.outputs:
        for rail in "TF":
            name = f"{prefix}_{rail}" if len(cell.outputs) == 1 else f"{prefix}_{output}_{rail}"
            nodes.append(Node(name.lower(), output, rail))
    return nodes


def rail_level(bit, rail):
    return bit if rail == "T" else 1 - bit


def output_levels(cell, value):
    """(output, rail) -> 0 or 1 for one input value."""
    outputs = cell.outputs_for(value)
    return {(name, rail): rail_level(outputs[name], rail) for name in cell.outputs for rail in "TF"}


def held_level(cell, node, value):
    """Level of a dynamic node after evaluation: it falls (N) or rises (P) where its output rail rises."""
    return 1 - output_levels(cell, value)[(node.output, node.rail)]


def input_spacer(cell):
    return 1 if cell.form == "N" else 0


def output_spacer(cell):
    return 0 if cell.form == "N" else 1


def precharge_clock(cell):
    return 0 if cell.form == "N" else 1


def precharged_level(cell):
    return 1 if cell.form == "N" else 0


def off_rail(volts, bit, vdd):
    """Distance of a level from the rail of a bit, as a share of the supply."""
    return abs(volts - bit * vdd) / vdd


def is_wrong(volts, bit, vdd):
    return off_rail(volts, bit, vdd) > RIGHT


def value_text(cell, value):
    return " ".join(f"{name}={value[name]}" for name in cell.inputs)


def partner_cell(cell):
    try:
        return cells.get(*cells.split(cell.partner))
    except cells.UnknownCell as error:
        raise BenchError(str(error)) from None


# Deck building

@dataclass
class Deck:
    netlists: str
    lines: list = field(default_factory=list)
    initial: dict = field(default_factory=dict)
    wanted: list = field(default_factory=list)
    stop: float = 0.0
    max_step: str = MAX_STEP

    def add(self, text):
        self.lines.append(text)

    def source(self, name, node, points):
        self.add(f"v{name} {node} 0 {pwl(points)}")

    def measure(self, name, text):
        self.add(f".meas tran {name} {text}")
        self.wanted.append(name)

    def find(self, name, node, time):
        self.measure(name, f"find v({node}) at={seconds(time)}")

    def until(self, time):
        self.stop = max(self.stop, time)

    def instance(self, name, subckt, nodes):
        """One subcircuit instance, with nodes given by port name."""
        ports = [port.upper() for port in subckt_ports(self.netlists, subckt)]
        missing = [port for port in ports if port not in nodes]
        if missing:
            raise BenchError(f"{subckt}: no node for port {', '.join(missing)}")
        self.add(f"x{name} " + " ".join(nodes[port] for port in ports) + f" {subckt}")

    def text(self, title, header):
        lines = [f"* {title}", header.rstrip(), spice.OPTIONS, self.netlists.rstrip(), "vpwr vpwr 0 {vdd}"]
        lines += self.lines
        if self.initial:
            lines.append(".ic " + " ".join(f"v({node})={level}" for node, level in self.initial.items()))
        lines.append(f".tran {STEP} {seconds(self.stop)} 0 {self.max_step}")
        lines.append(".end")
        return "\n".join(lines) + "\n"


def place(deck, cell, name, clock, load_clock=None):
    """The cell with one partner latch on each output pair; returns port -> node of the cell."""
    partner = partner_cell(cell)
    nodes = {port: f"{name}_{port.lower()}" for port in cell.ports()}
    nodes.update(CLK=clock, VPWR="vpwr", VGND="0")
    deck.instance(name, cell.name, nodes)
    for output in cell.outputs:
        load = f"{name}_l{output.lower()}"
        pins = {port: f"{load}_{port.lower()}" for port in partner.ports()}
        pins.update(CLK=load_clock or clock, VPWR="vpwr", VGND="0")
        (data,) = partner.inputs
        pins[f"{data}_T"] = nodes[f"{output}_T"]
        pins[f"{data}_F"] = nodes[f"{output}_F"]
        deck.instance(load, partner.name, pins)
        for pair in partner.outputs:
            for rail in "TF":
                deck.initial[pins[f"{pair}_{rail}"]] = "{vdd}" if output_spacer(partner) else 0
        for rail in "TF":
            deck.initial[nodes[f"{output}_{rail}"]] = "{vdd}" if output_spacer(cell) else 0
    return nodes


def drive_inputs(deck, cell, nodes, clock, values):
    """Input sources that follow the protocol: spacer after each precharging edge, then the value."""
    spacer = input_spacer(cell)
    for data in cell.inputs:
        for rail in "TF":
            points = [(0.0, spacer)]
            for cycle, value in enumerate(values):
                level = rail_level(value[data], rail)
                if cycle == 0:
                    base = 0.0
                else:
                    base = clock.middle(2 * cycle)
                    previous = points[-1][1]
                    points += [(base + SPACER_DELAY, previous), (base + SPACER_DELAY + INPUT_SLEW, spacer)]
                points += [(base + VALID_DELAY, spacer), (base + VALID_DELAY + INPUT_SLEW, level)]
            after = clock.middle(2 * len(values))
            points += [(after + SPACER_DELAY, points[-1][1]), (after + SPACER_DELAY + INPUT_SLEW, spacer)]
            node = nodes[f"{data}_{rail}"]
            deck.source(node, node, points)


def charge_meter(deck, name, source):
    """A node whose voltage is the charge drawn from a source, in fC (a unit gain into 1 fF).

    The resistor gives the node a DC path, and the node starts at 0 V, because any DC current of the
    source would otherwise set it far from zero at the operating point."""
    node = f"{name}_charge"
    deck.add(f"f{name}_charge {node} 0 {source} 1")
    deck.add(f"c{name}_charge {node} 0 1f")
    deck.add(f"r{name}_charge {node} 0 1e15")
    deck.initial[node] = 0
    return node


def read_measures(output, wanted):
    """name -> value of every wanted measure that ngspice printed; a missing or garbled one raises."""
    found = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in wanted:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled value for {match.group(1)}: {line.strip()}") from None
    for name in wanted:
        if name not in found:
            raise BenchError(f"ngspice printed no value for {name}")
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is {found[name]}")
    return found


# Figures from measured values

def greatest_half(charges, vdd):
    """Greatest charge moved through the clock pin in one half period, over the supply, in fF.

    charges are the meter readings (fC) at successive edges. The falling half returns charge to the
    source, so its size counts."""
    if len(charges) < 3:
        raise BenchError("fewer than two half periods to measure")
    return max(abs(later - earlier) for earlier, later in zip(charges, charges[1:])) / vdd


def greatest_droop(levels, high, vdd):
    """Greatest fall from VPWR (high) or rise from VGND, as a share of the supply in %."""
    if not levels:
        raise BenchError("no precharged node to measure")
    droops = [(vdd - level) if high else level for level in levels]
    return max(0.0, 100 * max(droops) / vdd)


# Sections of the deck

class ClockCap:
    """Charge from the CLK source between successive edges, over every value and transition."""

    def __init__(self, cell):
        self.cell = cell
        values = cell.values()
        sequence = [values[k] for k in de_bruijn(len(values))]
        self.values = [sequence[-1]] * WARM_CYCLES + sequence
        self.clock = square(len(self.values), PERIOD / 2, rest=precharge_clock(cell))

    def build(self, deck):
        clock = self.clock
        deck.source("cap_clk", "cap_clk", clock.points())
        deck.source("cap_clkload", "cap_clkload", clock.points())
        meter = charge_meter(deck, "cap", "vcap_clk")
        self.nodes = place(deck, self.cell, "cap", "cap_clk", "cap_clkload")
        drive_inputs(deck, self.cell, self.nodes, clock, self.values)

        # meter readings at every edge after the dropped cycles; the last hold is left out, because its
        # inputs stay at the spacer
        self.edges = list(range(2 * WARM_CYCLES, 2 * len(self.values) + 1))
        for phase in self.edges:
            deck.find(f"cap_edge{phase}", meter, clock.start(phase))

        # outputs at the end of every evaluation, before the precharging edge
        self.checks = []
        for cycle in range(1, len(self.values)):
            time = clock.start(2 * cycle + 2)
            for output in self.cell.outputs:
                for rail in "TF":
                    name = f"cap_c{cycle}_{output}_{rail}".lower()
                    deck.find(name, self.nodes[f"{output}_{rail}"], time)
                    self.checks.append((name, cycle, output, rail))
        deck.until(clock.end + EDGE)

    def figures(self, measured, vdd, errors):
        late = []
        for name, cycle, output, rail in self.checks:
            value = self.values[cycle]
            bit = output_levels(self.cell, value)[(output, rail)]
            if is_wrong(measured[name], bit, vdd):
                late.append(f"{output}_{rail} is {measured[name]:.3f} V against {bit * vdd:g} V at the end of "
                            f"evaluation {cycle} ({value_text(self.cell, value)})")
        if late:
            errors.append(f"{len(late)} of {len(self.checks)} outputs are more than {100 * RIGHT:g}% of the "
                          f"supply from their rail at the end of the {PERIOD / 2 * 1e9:g} ns evaluation phase "
                          f"(first: {late[0]}), so the cell is late or wrong and its clock charge is not "
                          f"measured")
        charges = [measured[f"cap_edge{phase}"] for phase in self.edges]
        return {"clock_cap_ff": greatest_half(charges, vdd)}


class EarlyDroop:
    """Power-up with both outputs at the spacer and the inputs at their precharged level."""

    def __init__(self, cell):
        self.cell = cell

    def build(self, deck):
        cell = self.cell
        deck.add(f"vearly_clk early_clk 0 {'{vdd}' if precharge_clock(cell) else 0}")
        nodes = place(deck, cell, "early", "early_clk")
        for data in cell.inputs:
            for rail in "TF":
                node = nodes[f"{data}_{rail}"]
                deck.add(f"v{node} {node} 0 {'{vdd}' if input_spacer(cell) else 0}")
        kind = "min" if precharged_level(cell) else "max"
        self.names = []
        for node in dynamic_nodes(cell):
            name = f"early_{node.name}"
            deck.measure(name, f"{kind} v(xearly.{node.name}) from=0 to={seconds(PERIOD / 2)}")
            self.names.append(name)
        deck.until(PERIOD / 2 + EDGE)

    def figures(self, measured, vdd, errors):
        levels = [measured[name] for name in self.names]
        return {"early_droop_pct": greatest_droop(levels, precharged_level(self.cell) == 1, vdd)}


@dataclass
class Target:
    name: str       # instance name
    label: str      # node or port name, upper case
    inside: bool    # a node inside the cell rather than an output port
    level: int      # level the node holds
    phase: int      # phase in which it holds
    values: list    # value of the first and of the second cycle


class Keeper:
    """One aggressor on one held node per instance, in the middle of its hold."""

    def __init__(self, cell):
        self.cell = cell
        ramps = [KEEPER_WARM * k for k in (1, 2, 3)]
        ramps += [ramps[-1] + KEEPER_HALF * k for k in (1, 2)]
        self.clock = Clock(ramps, EDGE, precharge_clock(cell))
        self.targets = []

        # dynamic nodes hold during the second evaluation, outputs during the hold after it
        for node in dynamic_nodes(cell):
            for level in (0, 1):
                self._add(node.name.upper(), True, level, 3, lambda v: held_level(cell, node, v))
        for output in cell.outputs:
            for rail in "TF":
                for level in (0, 1):
                    self._add(f"{output}_{rail}", False, level, 4,
                              lambda v: output_levels(cell, v)[(output, rail)])

    def _add(self, label, inside, level, phase, level_of):
        """A target held by the first value that gives its level, after a cycle of another value."""
        values = self.cell.values()
        chosen = [value for value in values if level_of(value) == level]
        if not chosen:
            return
        others = [value for value in values if level_of(value) != level]
        first = others[0] if others else chosen[0]
        name = f"keep{len(self.targets)}"
        self.targets.append(Target(name, label, inside, level, phase, [first, chosen[0]]))

    def build(self, deck):
        clock = self.clock
        deck.source("keep_clk", "keep_clk", clock.points())
        self.reads = []
        for target in self.targets:
            nodes = place(deck, self.cell, target.name, "keep_clk")
            drive_inputs(deck, self.cell, nodes, clock, target.values)
            probe = f"x{target.name}.{target.label.lower()}" if target.inside else nodes[target.label]

            # one threatening edge in the middle of the hold, kept to the end of the run
            start = (clock.start(target.phase) + clock.start(target.phase + 1)) / 2
            deck.source(f"{target.name}_agg", f"{target.name}_agg",
                        [(0.0, target.level), (start, target.level),
                         (start + AGGRESSOR_EDGE, 1 - target.level)])
            deck.add(f"c{target.name}_agg {target.name}_agg {probe} {AGGRESSOR_CAP}")

            # the held node before and after, and every output at the end of the phase
            end = clock.start(target.phase + 1)
            kind = "max" if target.level == 0 else "min"
            deck.find(f"{target.name}_before", probe, start)
            deck.measure(f"{target.name}_extreme",
                         f"{kind} v({probe}) from={seconds(start)} to={seconds(end)}")
            outputs = []
            for output in self.cell.outputs:
                for rail in "TF":
                    name = f"{target.name}_{output}_{rail}".lower()
                    deck.find(name, nodes[f"{output}_{rail}"], end)
                    outputs.append((name, output, rail))
            self.reads.append((target, outputs))
        deck.until(clock.start(5) + EDGE)

    def figures(self, measured, vdd, errors):
        upsets = 0
        excursion = 0.0
        for target, outputs in self.reads:
            before = measured[f"{target.name}_before"]
            if is_wrong(before, target.level, vdd):
                errors.append(f"{target.label} is {before:.3f} V just before its aggressor, more than "
                              f"{100 * RIGHT:g}% of the supply from {target.level * vdd:g} V, so the cell "
                              f"has not settled in the {KEEPER_HALF * 1e9:g} ns phase")
                continue
            excursion = max(excursion, abs(measured[f"{target.name}_extreme"] - before))
            expected = output_levels(self.cell, target.values[1])
            upsets += sum(is_wrong(measured[name], expected[(output, rail)], vdd)
                          for name, output, rail in outputs)
        return {"keeper_upsets": float(upsets), "keeper_droop_pct": 100 * excursion / vdd}


class SlowClock:
    """Every value once under a triangular clock; outputs read at the end of evaluation and of the hold."""

    def __init__(self, cell):
        self.cell = cell
        values = cell.values()
        self.values = [values[-1]] + values
        self.clock = triangle(len(self.values), rest=precharge_clock(cell))

    def build(self, deck):
        clock = self.clock
        deck.source("slow_clk", "slow_clk", clock.points())
        nodes = place(deck, self.cell, "slow", "slow_clk")
        drive_inputs(deck, self.cell, nodes, clock, self.values)

        # the end of the hold is the start of the next evaluating edge, before the outputs reset
        self.reads = []
        for cycle in range(1, len(self.values)):
            times = {"e": clock.middle(2 * cycle + 2), "h": clock.start(2 * cycle + 3)}
            for moment, time in times.items():
                for output in self.cell.outputs:
                    for rail in "TF":
                        name = f"slow_c{cycle}{moment}_{output}_{rail}".lower()
                        deck.find(name, nodes[f"{output}_{rail}"], time)
                        self.reads.append((name, cycle, output, rail))
        deck.until(clock.end)

    def figures(self, measured, vdd, errors):
        count = 0
        for name, cycle, output, rail in self.reads:
            bit = output_levels(self.cell, self.values[cycle])[(output, rail)]
            count += is_wrong(measured[name], bit, vdd)
        return {"slow_clock_errors": float(count)}


SECTIONS = (ClockCap, EarlyDroop, Keeper, SlowClock)
ORDER = ("clock_cap_ff", "early_droop_pct", "keeper_upsets", "keeper_droop_pct", "slow_clock_errors")


def measure(context, sections=SECTIONS):
    """Run the sections side by side in one deck; returns their figures and the errors they found."""
    cell = context.cell
    where = f"{cell.name} at {context.corner.name}"
    deck = Deck(context.netlists)
    parts = [section(cell) for section in sections]
    for part in parts:
        part.build(deck)
    text = deck.text(f"margins bench of {where}", context.header)

    print(f"margins: {where}, {len(deck.wanted)} measures, in {context.folder}", file=sys.stderr)
    try:
        output = spice.run(text, context.folder, "margins")
        measured = read_measures(output, deck.wanted)
    except (spice.SpiceError, BenchError) as error:
        raise BenchError(f"{where}: {error}") from None

    errors = []
    found = {}
    for part in parts:
        found.update(part.figures(measured, context.corner.vdd, errors))
    return {name: found[name] for name in ORDER if name in found}, errors


def signoff_bench(context):
    """Figures of the margins bench; any late or wrong output or unsettled node raises BenchError."""
    figures, errors = measure(context)
    if errors:
        known = ", ".join(f"{name} {value:.4g}" for name, value in figures.items())
        where = f"{context.cell.name} at {context.corner.name}"
        raise BenchError(f"{where}: " + "; ".join(errors) + f" (also measured: {known})")
    return figures


def run_local(cell_name, corner_name, folder):
    """The bench on build/extracted, from the shell; prints and returns the figures."""
    context = local(cell_name, corner_name, Path(folder))
    figures = signoff_bench(context)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main(argv):
    if len(argv) < 1:
        print("usage: python3 -m etsdr.bench.margins CELL [CORNER ...]", file=sys.stderr)
        return 2
    cell_name, corners = argv[0], argv[1:] or list(spice.SIGNOFF_CORNERS)
    failed = False
    for corner_name in corners:
        folder = spice.ROOT / "build" / "margins" / cell_name / corner_name
        print(f"{cell_name} at {corner_name}, in {folder}")
        try:
            run_local(cell_name, corner_name, folder)
        except (BenchError, spice.SpiceError) as error:
            print(f"failed: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# Balance bench
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import cells, spice
from . import stimulus
from .context import BenchError, local, subckt_ports
from .stimulus import DROPPED, EDGE, PERIOD, Timeline

LOADS = {"latch": "ned_{cell}", "max": "ned_max_load_{cell}"}
LIMITS = spice.ROOT / "signoff" / "etsdr.limits.toml"
LOCAL_RUNS = spice.ROOT / "build" / "balance"

TMAX = 20e-12
VALID = 0.10            # share of the supply within which a rail counts as high or low
JOINT = 0.05            # greatest step where two recorded segments meet, as a share of the supply
INTEGRATOR_F = 1e-12    # the VPWR charge is integrated on this capacitor, so 1 mV is 1 fC
WORKERS = 2
DATA = "balance.dat"


class DataError(BenchError):
    """Data that ngspice wrote and the bench cannot use."""


# netlists

def instance(label, name, nets, netlists):
    """An instance line of a subcircuit, with nets given by port name."""
    ports = subckt_ports(netlists, name)
    by_port = {port.lower(): net for port, net in nets.items()}
    missing = [port for port in ports if port.lower() not in by_port]
    unknown = set(by_port) - {port.lower() for port in ports}
    if missing or unknown:
        raise BenchError(f"{name} has ports {' '.join(ports)}; the bench connects {' '.join(nets)}")
    return f"{label} {' '.join(by_port[port.lower()] for port in ports)} {name}"


def header_vdd(context):
    """The corner's supply, which must agree with the header's .param vdd where it sets one."""
    vdd = context.corner.vdd
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", context.header, re.M | re.I)
    if match and abs(float(match.group(1)) - vdd) > 1e-6:
        raise BenchError(f"the header sets vdd={match.group(1)}, but {context.corner.name} has {vdd:g} V")
    return vdd


def output_rails(cell):
    return [f"{pin}_{rail}" for pin in cell.outputs for rail in "TF"]


def deck(title, context, lines, probes, stop):
    """A transient deck that writes CLK and the probes, on one time scale, to DATA."""
    return "\n".join([
        f"* {title}",
        context.header.rstrip(),
        spice.OPTIONS,
        context.netlists.rstrip(),
        *lines,
        f".tran {stimulus.STEP:g} {stop:.6e} 0 {TMAX:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata {DATA} v(clk) " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
        "",
    ])


def simulate(text, folder, name, columns, stop):
    """Run a deck in its own folder and read what it wrote."""
    folder = Path(folder)
    (folder / DATA).unlink(missing_ok=True)
    spice.run(text, folder, name)
    return read_data(folder / DATA, ["v(clk)", *columns], stop)


# ngspice data

def read_data(path, columns, until):
    """Columns of a wrdata file (single time scale, with names) as arrays, keyed by vector name.

    The file must hold every wanted column, finite numbers only and a rising time that reaches until."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"no data from ngspice: {error}") from None
    if text and not text.endswith("\n"):
        raise DataError(f"{path} ends inside a row")
    rows = text.splitlines()
    if len(rows) < 3:
        raise DataError(f"{path} holds {len(rows)} lines, not a transient")
    names = rows[0].split()
    if not names or names[0] != "time":
        raise DataError(f"{path} does not start with a header of vector names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != len(names):
            raise DataError(f"{path}, line {number}: {len(words)} values, not {len(names)}")
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{path}, line {number}: unreadable number") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise DataError(f"{path}, line {row + 2}: a value that is not a finite number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise in every row")
    if time[-1] < until - 1e-12:
        raise DataError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before {until * 1e9:.3f} ns")
    data = {name: table[:, names.index(name)] for name in columns}
    data["time"] = time
    return data


def crossings(time, wave, level, rising):
    """Times at which a waveform crosses level upwards (rising) or downwards, interpolated."""
    above = wave >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    w0, w1 = wave[index], wave[index + 1]
    return time[index] + (level - w0) / (w1 - w0) * (time[index + 1] - time[index])


def match_edges(measured, nominal, what):
    """The measured edge nearest each nominal time; every nominal edge must have one within a quarter period."""
    result = []
    for t in nominal:
        if len(measured) == 0:
            raise DataError(f"no {what} in the data")
        nearest = measured[np.argmin(np.abs(measured - t))]
        if abs(nearest - t) > PERIOD / 4:
            raise DataError(f"no {what} near {t * 1e9:.3f} ns in the data")
        result.append(nearest)
    return np.array(result)


# figures

def window_charges(time, charge, edges):
    """Charge drawn between consecutive edges, from the running charge integral."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise BenchError("fewer than two window edges")
    if np.any(np.diff(edges) <= 0):
        raise BenchError("window edges do not rise")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise BenchError(f"window edges from {edges[0] * 1e9:.3f} to {edges[-1] * 1e9:.3f} ns "
                         f"lie outside the data ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return np.diff(np.interp(edges, time, charge))


def _charges(charges):
    q = np.asarray(charges, dtype=float)
    if q.size == 0:
        raise BenchError("no charges")
    if not np.all(np.isfinite(q)):
        raise BenchError("a charge is not a finite number")
    if np.any(q <= 0):
        raise BenchError(f"a cycle drew no charge from VPWR (least {q.min():g})")
    return q


def ned_pct(charges):
    """Normalised energy deviation, 100 (Q max - Q min) / Q max."""
    q = _charges(charges)
    return 100 * (q.max() - q.min()) / q.max()


def nsd_pct(charges):
    """Normalised standard deviation, 100 sigma / mean, with the population standard deviation."""
    q = _charges(charges)
    return 100 * q.std(ddof=0) / q.mean()


def split_means(previous, values, charges):
    """Mean charge of the cycles whose value repeats (every input pair) and of those whose value changes."""
    if not len(previous) == len(values) == len(charges):
        raise BenchError("values and charges differ in number")
    repeat = [q for before, now, q in zip(previous, values, charges) if before == now]
    change = [q for before, now, q in zip(previous, values, charges) if before != now]
    if not repeat or not change:
        raise BenchError(f"{len(repeat)} repeat and {len(change)} change cycles; both kinds are needed")
    return float(np.mean(repeat)), float(np.mean(change))


def figures_of(previous, values, charges):
    q = _charges(charges)
    repeat, change = split_means(previous, values, q)
    return {
        "ned_pct": float(ned_pct(q)),
        "nsd_pct": float(nsd_pct(q)),
        "qmin_fc": float(q.min()),
        "qmax_fc": float(q.max()),
        "qmean_repeat_fc": repeat,
        "qmean_change_fc": change,
        "cycles": float(len(q)),
    }


# speed and function

def value_text(value):
    return ", ".join(f"{name}={bit}" for name, bit in value.items())


def expected_rails(cell, value):
    rails = {}
    for name, bit in cell.outputs_for(value).items():
        rails[f"{name}_T"] = bit
        rails[f"{name}_F"] = 1 - bit
    return rails


def check_cycles(time, rails, form, vdd, cycles):
    """Raise BenchError at the first cycle whose outputs miss the spacer after the reset edge or
    the value at the check time.

    cycles holds (name, reset time, check time, expected rail -> 0 or 1); rails maps rail -> samples."""
    low, high = VALID * vdd, (1 - VALID) * vdd
    pairs = sorted({rail[:-2] for rail in rails})
    for name, reset, check, expected in cycles:
        inside = (time > reset) & (time <= check)
        if not np.any(inside):
            raise BenchError(f"{name}: no data between {reset * 1e9:.3f} and {check * 1e9:.3f} ns")

        # find the spacer after the reset edge, naming the rail nearest to missing it
        for pair in pairs:
            true, false = rails[pair + "_T"][inside], rails[pair + "_F"][inside]
            if form == "N":
                worse = np.maximum(true, false)
                at = int(np.argmin(worse))
                missed = worse[at] >= low
            else:
                worse = np.minimum(true, false)
                at = int(np.argmax(worse))
                missed = worse[at] <= high
            if missed:
                rail = pair + ("_T" if (true[at] == worse[at]) else "_F")
                spacer = "0/0" if form == "N" else "1/1"
                raise BenchError(f"{name}: {rail} is {worse[at]:.3f} V where {pair} comes nearest to the spacer "
                                 f"{spacer} after the reset edge at {reset * 1e9:.3f} ns, not within {VALID:.0%} "
                                 f"of the supply; the reset is missing or late")

        # check the value at the end of evaluation
        for rail, bit in expected.items():
            level = float(np.interp(check, time, rails[rail]))
            if (bit and level < high) or (not bit and level > low):
                side = "high" if bit else "low"
                raise BenchError(f"{name}: {rail} is {level:.3f} V at {check * 1e9:.3f} ns, not within "
                                 f"{VALID:.0%} of the {side} rail; the value is wrong or late")


def phases(time, clk, vdd, form, starts):
    """(reset, check) of the evaluation that follows each nominal evaluation start.

    The reset edge opens evaluation (rising for N-form, falling for P-form) and the check is EDGE ahead
    of the edge that closes it."""
    rising = crossings(time, clk, vdd / 2, True)
    falling = crossings(time, clk, vdd / 2, False)
    opening, closing = (rising, falling) if form == "N" else (falling, rising)
    resets = match_edges(opening, starts, "reset edge of CLK")
    closes = match_edges(closing, [t + PERIOD / 2 for t in starts], "closing edge of CLK")
    return [(reset, close - EDGE) for reset, close in zip(resets, closes)]


# recording of the partner latch

def record(context, folder):
    """Output segments of the partner latch, keyed by (previous value, value) of its input.

    The partner runs from ideal inputs and drives the first input pair of an instance of the cell
    under test; each segment is one PERIOD on the STEP grid, from one holding edge to the next."""
    cell = context.cell
    partner = cells.get(*cells.split(cell.partner))
    vdd = header_vdd(context)
    piece = stimulus.pieces(2, order=2)[0]
    timeline = Timeline(partner.form, len(piece.cycles))
    pairs = piece.pairs()

    # drive the partner with ideal inputs shaped as the cell under test's outputs
    lines = [f"vpart vdd_part 0 {vdd:g}", f"vload vdd_load 0 {vdd:g}",
             f"vclk clk 0 {stimulus.pwl(timeline.clock(vdd))}"]
    driven = [stimulus.ideal_segment(cell.form, before, now, vdd, 0.0) for before, now in pairs]
    times, levels = stimulus.splice(driven, timeline)
    pin = partner.inputs[0]
    for k, rail in enumerate("TF"):
        lines.append(stimulus.source(f"vp_{rail.lower()}", f"p_{rail.lower()}", times, levels[k]))
    lines.append(instance("xpart", partner.name, {
        f"{pin}_T": "p_t", f"{pin}_F": "p_f", "CLK": "clk", f"{partner.outputs[0]}_T": "r_t",
        f"{partner.outputs[0]}_F": "r_f", "VPWR": "vdd_part", "VGND": "0"}, context.netlists))

    # load it with one input pair of the cell under test, whose other pairs follow the partner's shape
    nets = {"CLK": "clk", "VPWR": "vdd_load", "VGND": "0"}
    for name in cell.outputs:
        nets.update({f"{name}_T": f"l{name.lower()}_t", f"{name}_F": f"l{name.lower()}_f"})
    for index, name in enumerate(cell.inputs):
        if index == 0:
            nets.update({f"{name}_T": "r_t", f"{name}_F": "r_f"})
            continue
        shaped = [stimulus.ideal_segment(partner.form, before, now, vdd, PERIOD / 2) for before, now in pairs]
        times, levels = stimulus.splice(shaped, timeline)
        for k, rail in enumerate("TF"):
            node = f"o{name.lower()}_{rail.lower()}"
            lines.append(stimulus.source(f"v{node}", node, times, levels[k]))
            nets[f"{name}_{rail}"] = node
    lines.append(instance("xload", cell.name, nets, context.netlists))

    text = deck(f"recording of {partner.name} driving {cell.name} at {context.corner.name}", context, lines,
                ["r_t", "r_f"], timeline.stop)
    data = simulate(text, folder, "record", ["v(r_t)", "v(r_f)"], timeline.stop)

    # check the partner itself, because a late partner gives segments that are no latch's waveform
    time = data["time"]
    out = partner.outputs[0]
    rails = {f"{out}_T": data["v(r_t)"], f"{out}_F": data["v(r_f)"]}
    counted = range(DROPPED, len(piece.cycles))
    starts = [timeline.cut(i) + PERIOD / 2 for i in counted]
    cycles = [(f"recording of {partner.name}, cycle {i} ({pin}={pairs[i][1]})", reset, check,
               {f"{out}_T": pairs[i][1], f"{out}_F": 1 - pairs[i][1]})
              for i, (reset, check) in zip(counted, phases(time, data["v(clk)"], vdd, partner.form, starts))]
    check_cycles(time, rails, partner.form, vdd, cycles)

    segments = stimulus.cut(time, [rails[f"{out}_T"], rails[f"{out}_F"]], timeline, counted)
    result = {pairs[i]: segments[i] for i in counted}
    if len(result) != 4:
        raise BenchError(f"the recording holds the pairs {sorted(result)}, not all four")
    check_joints(result, vdd)
    return result


def check_joints(segments, vdd):
    """Every segment that can follow another must start where the other ends, within JOINT of the supply."""
    for (before, held), first in segments.items():
        for (start, now), second in segments.items():
            if start != held:
                continue
            jump = float(np.max(np.abs(second[:, 0] - first[:, -1])))
            if jump > JOINT * vdd:
                raise BenchError(f"segment {start}->{now} starts {jump * 1e3:.0f} mV away from the end of "
                                 f"segment {before}->{held}; the partner's held level is not steady at the cut")


# cell under test

def run_piece(context, piece, segments, load, folder):
    """Charges of the counted cycles of one piece, after the speed and function check."""
    cell = context.cell
    vdd = header_vdd(context)
    values = cell.values()
    timeline = Timeline("P" if cell.form == "N" else "N", len(piece.cycles))
    pairs = piece.pairs()

    lines = [f"vdut vdd_dut 0 {vdd:g}", f"vclk clk 0 {stimulus.pwl(timeline.clock(vdd))}"]

    # splice the inputs from the recorded segments, one pair at a time
    nets = {"CLK": "clk", "VPWR": "vdd_dut", "VGND": "0"}
    for name in cell.inputs:
        bits = [(values[before][name], values[now][name]) for before, now in pairs]
        times, levels = stimulus.splice([segments[bit_pair] for bit_pair in bits], timeline)
        for k, rail in enumerate("TF"):
            node = f"{name.lower()}_{rail.lower()}"
            lines.append(stimulus.source(f"v{node}", node, times, levels[k]))
            nets[f"{name}_{rail}"] = node
    for rail in output_rails(cell):
        nets[rail] = rail.lower()
    lines.append(instance("xdut", cell.name, nets, context.netlists))

    # load every output rail
    if load == "latch":
        partner = cells.get(*cells.split(cell.partner))
        lines.append(f"vload vdd_load 0 {vdd:g}")
        pin = partner.inputs[0]
        for name in cell.outputs:
            lines.append(instance(f"xload_{name.lower()}", partner.name, {
                f"{pin}_T": f"{name.lower()}_t", f"{pin}_F": f"{name.lower()}_f", "CLK": "clk",
                f"{partner.outputs[0]}_T": f"load_{name.lower()}_t",
                f"{partner.outputs[0]}_F": f"load_{name.lower()}_f",
                "VPWR": "vdd_load", "VGND": "0"}, context.netlists))
    elif load == "max":
        for rail in output_rails(cell):
            lines.append(f"cload_{rail.lower()} {rail.lower()} 0 {cell.max_capacitance_ff:g}f")
    else:
        raise BenchError(f"unknown load {load!r}; the loads are {', '.join(LOADS)}")

    # integrate the charge drawn from the cell's own VPWR
    lines += ["fcharge charge 0 vdut 1", f"ccharge charge 0 {INTEGRATOR_F:g}", "rcharge charge 0 1e15",
              ".ic v(charge)=0"]

    probes = ["charge"] + [rail.lower() for rail in output_rails(cell)]
    text = deck(f"balance of {cell.name} at {context.corner.name}, piece {piece.index}, load {load}",
                context, lines, probes, timeline.stop)
    data = simulate(text, folder, f"piece{piece.index}", [f"v({probe})" for probe in probes], timeline.stop)
    time = data["time"]

    # check speed and function of every counted cycle
    counted = piece.counted()
    starts = [timeline.cut(i + 1) for i, _, _ in counted]
    rails = {rail: data[f"v({rail.lower()})"] for rail in output_rails(cell)}
    cycles = [(f"piece {piece.index} cycle {i} ({value_text(values[now])})", reset, check,
               expected_rails(cell, values[now]))
              for (i, _, now), (reset, check) in zip(counted, phases(time, data["v(clk)"], vdd, cell.form, starts))]
    check_cycles(time, rails, cell.form, vdd, cycles)

    # sum the charge from each rising CLK edge to the next
    opening = crossings(time, data["v(clk)"], vdd / 2, rising=True)
    nominal = [timeline.window_start(i) for i in range(counted[0][0], counted[-1][0] + 2)]
    edges = match_edges(opening, nominal, "window edge of CLK")
    charges = window_charges(time, data["v(charge)"] * INTEGRATOR_F / 1e-15, edges)
    return [values[before] for _, before, _ in counted], [values[now] for _, _, now in counted], list(charges)


def measure(context, load, segments=None, piece_cycles=stimulus.PIECE_CYCLES, workers=WORKERS):
    """Figures of the balance bench; segments replace the recording where given."""
    if load not in LOADS:
        raise BenchError(f"unknown load {load!r}; the loads are {', '.join(LOADS)}")
    folder = Path(context.folder)
    if segments is None:
        segments = record(context, folder / "record")
    work = stimulus.pieces(len(context.cell.values()), piece_cycles)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(work)))) as pool:
        results = list(pool.map(lambda piece: run_piece(context, piece, segments, load,
                                                        folder / f"piece{piece.index}"), work))
    previous, values, charges = [], [], []
    for before, now, q in results:
        previous += before
        values += now
        charges += q
    return figures_of(previous, values, charges)


# entry points

def signoff_bench(context, load):
    """Figures of a [[bench]] command that sign-off runs."""
    return measure(context, load)


def run_local(cell_name, corner_name, load, folder=None, netlist=None):
    """Figures of one cell, corner and load on the extracted netlists, run in folder/CELL/CORNER/LOAD
    (build/balance by default)."""
    if load not in LOADS:
        raise BenchError(f"unknown load {load!r}; the loads are {', '.join(LOADS)}")
    root = Path(folder) if folder else LOCAL_RUNS
    try:
        context = local(cell_name, corner_name, root / cell_name / corner_name / load, netlist=netlist)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    return measure(context, load)


def target(cell_name, load, limits=LIMITS):
    """The NED target of a cell and load, in percent, from the specification."""
    if load not in LOADS:
        raise BenchError(f"unknown load {load!r}; the loads are {', '.join(LOADS)}")
    row = LOADS[load].format(cell=cell_name)
    try:
        specification = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the specification {limits}: {error}") from None
    for spec in specification.get("spec", []):
        if spec.get("name") == row:
            value = spec.get("max")
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"specification row {row} has no numeric max")
            return float(value)
    raise BenchError(f"the specification {limits} has no row {row}")


def verdict(ned, target_pct):
    return "PASS" if ned <= target_pct else "MISS"


def report(figures, target_pct):
    """The charge table with the NED target and the verdict, as `etsdr balance` prints it."""
    rows = [
        ("Q min", f"{figures['qmin_fc']:.3f} fC"),
        ("Q max", f"{figures['qmax_fc']:.3f} fC"),
        ("Q mean, value repeats", f"{figures['qmean_repeat_fc']:.3f} fC"),
        ("Q mean, value changes", f"{figures['qmean_change_fc']:.3f} fC"),
        ("NED", f"{figures['ned_pct']:.3f} %"),
        ("NSD", f"{figures['nsd_pct']:.3f} %"),
        ("cycles", f"{figures['cycles']:.0f}"),
        ("NED target", f"{target_pct:g} %"),
    ]
    width = max(len(name) for name, _ in rows)
    lines = [f"{name:<{width}}  {text}" for name, text in rows]
    lines.append(f"{'verdict':<{width}}  {verdict(figures['ned_pct'], target_pct)}")
    return "\n".join(lines)

# Pair wiring capacitance
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells

# the extracted wiring of the two nets of a pair must agree within this, in percent of the larger
LIMIT_PERCENT = 1.0

PENDING_PREFIX = "layout:pairs:"

EXTRACT_COMMAND = "signoff extract signoff/etsdr.toml -D out={build} -j N --out {build}/extract --to {build}/extracted"

RUN_KEYS = {"cell": str, "seed": int, "tries": int, "route_seconds": float, "command": str, "drawn_from": str,
            "columns": int, "crossings": str}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}

# SPICE scale factors are case-insensitive (1F is one femtofarad), and a unit F may follow one
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.I)

DOT_COMMANDS = (".subckt", ".ends", ".end", ".global")


class PairError(RuntimeError):
    """A netlist, build note or pending list that can't be read, or a net that is not there."""


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple
    wiring: dict
    device_nets: frozenset

    def capacitance(self, net):
        """Wiring capacitance of a net in fF; 0 for a net that only devices touch."""
        key = net.lower()
        if key in self.wiring:
            return self.wiring[key]
        if key in self.device_nets:
            return 0.0
        raise PairError(f"{self.path}: no net {net} in {self.cell}, neither on a device nor on a capacitor")


@dataclass(frozen=True)
class Pair:
    name: str
    true_ff: float
    false_ff: float

    @property
    def difference(self):
        larger = max(self.true_ff, self.false_ff)
        if larger == 0:
            return 0.0
        return (larger - min(self.true_ff, self.false_ff)) / larger * 100

    @property
    def over(self):
        return self.difference > LIMIT_PERCENT

    def figures(self):
        return f"{self.name} {self.true_ff:.3f}/{self.false_ff:.3f} fF ({self.difference:.2f}%)"


@dataclass(frozen=True)
class Run:
    cell: str
    seed: int
    tries: int
    route_seconds: float
    command: str
    drawn_from: str
    columns: int
    crossings: str


@dataclass(frozen=True)
class Result:
    cell: str
    pairs: list
    run: Run

    @property
    def over(self):
        return [pair for pair in self.pairs if pair.over]


def farads(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def logical_lines(path):
    """(line number, text) of each SPICE line, with its + continuations joined."""
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise PairError(f"{path}: not a text netlist ({error})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        text = raw.split(";", 1)[0]
        text = re.split(r"\s\$", text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise PairError(f"{path}:{number}: continuation line with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def read_netlist(path, cell):
    """Wiring capacitance in fF of every net of a cell in a flat netlist written by signoff extract."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"no extracted netlist {path}; run `make extract` first")

    ports = None
    inside = False
    wiring = {}
    device_nets = set()
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        # keep key=value parameters in one word
        words = re.sub(r"\s*=\s*", "=", text).split()
        first = words[0].lower()

        # dot commands
        if first.startswith("."):
            if first not in DOT_COMMANDS:
                raise PairError(f"{where}: {words[0]} is not read here: {text}")
            if first == ".subckt":
                if len(words) < 2:
                    raise PairError(f"{where}: .subckt without a name")
                if words[1].lower() != cell.lower():
                    raise PairError(f"{where}: subcircuit {words[1]}, but the netlist must hold {cell} alone")
                if ports is not None:
                    raise PairError(f"{where}: a second subcircuit {cell}")
                ports = tuple(words[2:])
                inside = True
            elif first == ".ends":
                inside = False
            continue

        if not inside:
            raise PairError(f"{where}: element outside the subcircuit {cell}: {text}")

        # capacitors
        if first.startswith("c"):
            if len(words) != 4:
                raise PairError(f"{where}: a capacitor needs two nodes and a value, and nothing more: {text}")
            try:
                value = farads(words[3]) * 1e15
            except ValueError:
                raise PairError(f"{where}: capacitor {words[0]} has no value that SPICE reads: {words[3]}") from None
            for net in {words[1].lower(), words[2].lower()}:
                wiring[net] = wiring.get(net, 0.0) + value
            continue

        # transistors and subcircuit devices
        if first[0] in "mx":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < (5 if first[0] == "m" else 2):
                raise PairError(f"{where}: device {words[0]} lacks its nodes or its model: {text}")
            device_nets.update(word.lower() for word in nodes[:-1])
            continue

        # A resistor splits a net into pieces, or joins labels, so no sum per name would be right.
        raise PairError(f"{where}: element {words[0]} is not read here; the pair table takes a C-only "
                        f"extraction of transistors and capacitors")

    if ports is None:
        raise PairError(f"{path}: no subcircuit {cell}")
    if inside:
        raise PairError(f"{path}: the subcircuit {cell} has no .ends")
    return Netlist(path, cell, ports, wiring, frozenset(device_nets))


def pair_names(cell):
    """Base names of every NAME_T net of a cell whose NAME_F twin exists, sorted."""
    nets = set(cell.ports())
    for device in cell.devices():
        nets.update(device.nets())
    names = {net[:-2] for net in nets if net.endswith("_T") and net[:-2] + "_F" in nets}
    return sorted(names, key=lambda name: (name.lower(), name))


def compare(netlist, names):
    return [Pair(name, netlist.capacitance(f"{name}_T"), netlist.capacitance(f"{name}_F")) for name in names]


def read_run(build, name):
    """Build note of a cell, as etsdr build writes it into BUILD/layout, and the path of its file."""
    path = Path(build) / "layout" / f"{name}.json"
    if not path.is_file():
        raise PairError(f"no build note {path}; draw the cell with `make cells`")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PairError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise PairError(f"{path}: not a JSON object")
    if set(record) != set(RUN_KEYS):
        raise PairError(f"{path}: the keys are {', '.join(sorted(record))}, "
                        f"expected exactly {', '.join(sorted(RUN_KEYS))}")

    # check each type; a bool is an int in Python but never a seed or a count
    for key, kind in RUN_KEYS.items():
        value = record[key]
        good = isinstance(value, kind) and not isinstance(value, bool)
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if not good:
            raise PairError(f"{path}: {key} is {value!r}, not a {kind.__name__}")
    if record["cell"] != name:
        raise PairError(f"{path}: the record is of {record['cell']}, not {name}")
    if record["tries"] < 1 or record["route_seconds"] < 0 or not record["command"].strip():
        raise PairError(f"{path}: tries, route_seconds or command out of range: {record}")
    return Run(**{key: record[key] for key in RUN_KEYS}), path


def sentence(run):
    tries = f"{run.tries} {'try' if run.tries == 1 else 'tries'}"
    width = f"{run.columns} columns wide, with crossings {run.crossings}"
    if run.drawn_from == "router":
        return (f"Drawn by ``{run.command}`` with seed {run.seed}, {width}. The router took "
                f"{run.route_seconds:.1f} s in {tries}.")
    if run.drawn_from.startswith("frame record "):
        return (f"Drawn by ``{run.command}`` with the routes of the {run.drawn_from} kept, {width}. The rest "
                f"was routed with seed {run.seed} in {run.route_seconds:.1f} s after {tries}.")
    return (f"Drawn by ``{run.command}`` from the {run.drawn_from}, {width}, whose routes were found with "
            f"seed {run.seed} after {tries}.")


def measure(cell, build, log=print):
    build = Path(build)
    run, record = read_run(build, cell.name)
    path = build / "extracted" / f"{cell.name}.spice"
    log(f"pairs: reading {path}")
    netlist = read_netlist(path, cell.name)

    # A netlist older than the build note belongs to an earlier drawing of the cell.
    if path.stat().st_mtime < record.stat().st_mtime:
        raise PairError(f"{path} is older than {record}, so it was extracted from an earlier drawing; "
                        f"run `make extract`")
    return Result(cell.name, compare(netlist, pair_names(cell)), run)


def expected_reason(result):
    return ", ".join(pair.figures() for pair in result.over)


def expected_row(result):
    return f"{PENDING_PREFIX}{result.cell}  {expected_reason(result)}"


def read_pending(path):
    """{key: reason} of the project's layout:pairs rows in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"no pending list {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if not key.startswith(PENDING_PREFIX):
            continue
        if not re.match(r"\S+\s{2,}\S", line.strip()):
            raise PairError(f"{path}:{number}: {key} needs two or more spaces and then its reason")
        if key in rows:
            raise PairError(f"{path}:{number}: a second row {key}")
        rows[key] = reason[0].strip()
    return rows


def pending_problems(results, rows):
    """Rows that the pending list lacks, and rows that stand for cells within the limit."""
    problems = []
    drawn = {result.cell for result in results}
    for result in results:
        key = PENDING_PREFIX + result.cell
        if result.over and key not in rows:
            problems.append(f"the pending list has no row {key}; add this row:\n    {expected_row(result)}")
        elif not result.over and key in rows:
            problems.append(f"the pending list has the row {key}, but every pair of {result.cell} "
                            f"is within {LIMIT_PERCENT:g}%; remove it")
    for key in sorted(rows):
        if key.removeprefix(PENDING_PREFIX) not in drawn:
            problems.append(f"the pending list has the row {key}, which names no drawn cell; remove it")
    return problems


def table(result):
    lines = [
        f".. list-table:: Pairs of {result.cell}",
        "   :header-rows: 1",
        "",
        "   * - Pair",
        "     - C of _T (fF)",
        "     - C of _F (fF)",
        "     - Difference (%)",
        f"     - Within {LIMIT_PERCENT:g}%",
    ]
    for pair in result.pairs:
        lines += [
            f"   * - {pair.name}",
            f"     - {pair.true_ff:.3f}",
            f"     - {pair.false_ff:.3f}",
            f"     - {pair.difference:.2f}",
            f"     - {'no' if pair.over else 'yes'}",
        ]
    return lines


def page(results, build, command):
    limit = f"{LIMIT_PERCENT:g}%"
    build = Path(build).as_posix()
    make = "make extract" if build == "build" else f"make extract OUT={build}"
    lines = [
        f".. Generated by {command}. Edit the generator rather than this page.",
        "",
        "Wiring balance of the pairs",
        "===========================",
        "",
        "The upper half of every cell is its lower half turned by 180 degrees about the centre of the cell, "
        "with each _T net exchanged for its _F twin. The two nets of a pair (D_T and D_F, Q_T and Q_F, "
        "the dynamic nodes and the internal twins such as h_T and h_F) should therefore carry the same "
        f"wiring. Their extracted wiring capacitances must agree within {limit}.",
        "",
        "Measuring the pairs",
        "-------------------",
        "",
        "The wiring capacitance of a net is the sum of every extracted capacitor with a terminal on the net, "
        "whatever the other terminal is (VGND, VPWR or another signal). A coupling capacitor between the two "
        "nets of a pair counts for both. The gate and junction capacitance of the devices is not wiring and "
        "is left out. The difference is the larger capacitance less the smaller, in percent of the larger, "
        f"and a pair is within the limit when it is {limit} or less. The last column compares the unrounded "
        "difference.",
        "",
        "The figures were made by these runs, from the top of the repository:",
        "",
        "#. Each cell was drawn by the command given under its table.",
        f"#. ``{make}`` extracted every cell into ``{build}/extracted``. It runs "
        f"``{EXTRACT_COMMAND.format(build=build)}``.",
        f"#. ``{command}`` read those netlists and the build notes in ``{build}/layout``, "
        "and wrote this page.",
        "",
        f"A cell with a pair over {limit} must have a row ``{PENDING_PREFIX}CELL`` in the pending list "
        "(``signoff/pending``) that gives the figures of each such pair, and a cell within the limit must "
        "have none. The generator prints each pair over the limit and the row that it expects, so you can "
        "paste the row. It exits with 1 when the pending list does not agree with the tables. After a change "
        "to a cell, run ``make cells``, ``make extract`` and ``make layout-doc`` to write this page again.",
    ]
    for result in results:
        run = result.run
        count = len(result.over)
        lines += [
            "",
            result.cell,
            "-" * len(result.cell),
            "",
            sentence(run),
            "",
            *table(result),
            "",
            f"{count} of {len(result.pairs)} pairs {'is' if count == 1 else 'are'} over {limit}."
            if count else f"Every pair is within {limit}.",
        ]
    return "\n".join(lines) + "\n"


def generate(cell_list, build, out, pending, command, log=print):
    """Write the page and check the pending list; returns the problems found in the pending list."""
    results = [measure(cell, build, log) for cell in cell_list]
    rows = read_pending(pending)

    # report each cell
    for result in results:
        log(f"pairs: {result.cell}: {len(result.pairs)} pairs, {len(result.over)} over {LIMIT_PERCENT:g}%")
        for pair in result.over:
            log(f"pairs: {result.cell}: over the limit: {pair.figures()}")
        if result.over:
            log(f"pairs: expected pending row: {expected_row(result)}")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page(results, build, command))
    log(f"pairs: wrote {out}")

    # compare with the pending list
    problems = pending_problems(results, rows)
    for result in results:
        key = PENDING_PREFIX + result.cell
        if result.over and key in rows and rows[key] != expected_reason(result):
            log(f"pairs: note: the row {key} does not give the present figures:\n    {expected_row(result)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m etsdr.layout.pairs",
                                     description="Write the pair wiring-capacitance tables of every drawn cell "
                                     "and check them against the pending list.")
    parser.add_argument("--build", default="build", metavar="DIR",
                        help="folder that holds layout/ and extracted/ (default build)")
    parser.add_argument("-o", "--out", default="doc/layout.rst", metavar="FILE",
                        help="page to write (default doc/layout.rst)")
    parser.add_argument("--pending", default="signoff/pending", metavar="FILE",
                        help="pending list (default signoff/pending)")
    args = parser.parse_args(argv)

    command = f"python3 -m etsdr.layout.pairs --build {args.build} -o {args.out}"
    if args.pending != "signoff/pending":
        command += f" --pending {args.pending}"
    try:
        problems = generate(cells.every_drawn(), args.build, args.out, args.pending, command)
    except (PairError, OSError) as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 2
    if problems:
        for problem in problems:
            print(f"pairs: {problem}", file=sys.stderr)
        return 1
    print("pairs: the pending list agrees with the tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())

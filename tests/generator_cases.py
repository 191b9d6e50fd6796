#!/usr/bin/env python3
# Generator cases
import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from etsdr import cells
from etsdr.circuit import swap_net
from etsdr.layout import pairs
from etsdr.layout.template import turned_device
from etsdr.layout.pairs import LIMIT_PERCENT, Pair, PairError

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases" / "generator"
PENDING = ROOT / "signoff" / "pending"
CONFIG = "signoff/cases.toml"
CHECKS = ("drc", "lvs")
PREFIX = "generator:"

CROSSINGS = re.compile(r"(\d+) needed, (\d+) offered, (\d+) by jumper")
SIZE = re.compile(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")
FRAME_TRY = re.compile(r"frame (\S+) kept, try (\d+) of (\d+), (\S+) columns: ")
WHOLE_TRY = re.compile(r"try (\d+) of (\d+): ")
PROOF = re.compile(r"  proof filter: (unroutable|feasible|undecided)\b")
CROSSING_UNDER = re.compile(r"the crossing count admits no network order under (\d+) columns")
CROSSING_RANGE = re.compile(r"the crossing count admits no network order from (\d+) to (\d+) columns")
CROSSING_WHOLE = re.compile(r"no order of (\d+) columns leaves a way across the centre line")
FRAME_REASONS = ("no frame record for", "the frame record", "the placement table does not hold the frame's rows",
                 "the network inside the frame's row")


class CaseError(RuntimeError):
    """A build note, log, LEF or report of a case that can't be read."""


def say(text):
    print(text, flush=True)


def read_case(path):
    """The cell base of a case file, from its CELL line."""
    for line in path.read_text().splitlines():
        if line.startswith("CELL = "):
            return line.split("=", 1)[1].strip().strip('"')
    raise ValueError(f"{path} has no CELL line")


def pending_rows(path):
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


# build notes

@dataclass(frozen=True)
class Note:
    run: pairs.Run
    how: str
    needed: int
    offered: int
    by_jumper: int


def drawn_how(drawn_from):
    if drawn_from.startswith("frame record "):
        return "frame kept"
    if drawn_from == "router":
        return "routed whole"
    if drawn_from.startswith("route record "):
        return "route record"
    raise CaseError(f"drawn_from is {drawn_from!r}, which names neither a frame record, the router "
                    f"nor a route record")


def read_note(folder, cell):
    """The build note of a case's cell, checked key by key, with its way of drawing and crossing counts."""
    try:
        run, path = pairs.read_run(folder, cell)
    except PairError as error:
        raise CaseError(str(error)) from None
    match = CROSSINGS.fullmatch(run.crossings)
    if not match:
        raise CaseError(f"{path}: crossings is {run.crossings!r}, not 'N needed, M offered, J by jumper'")
    if run.columns < 1:
        raise CaseError(f"{path}: columns is {run.columns}")
    needed, offered, by_jumper = (int(group) for group in match.groups())
    return Note(run, drawn_how(run.drawn_from), needed, offered, by_jumper)


def lef_width(path, cell):
    """Width in um of a cell from the SIZE line of its macro."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"no LEF of {cell}: {error}") from None
    start = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.M)
    end = re.search(rf"^\s*END\s+{re.escape(cell)}\s*$", text, re.M)
    if not start or not end or end.start() < start.end():
        raise CaseError(f"{path}: no macro {cell}")
    sizes = SIZE.findall(text[start.end():end.start()])
    if len(sizes) != 1:
        raise CaseError(f"{path}: the macro {cell} has {len(sizes)} SIZE lines, not one")
    try:
        width = float(sizes[0][0])
    except ValueError:
        raise CaseError(f"{path}: SIZE {sizes[0][0]} is not a number") from None
    if width <= 0:
        raise CaseError(f"{path}: SIZE {sizes[0][0]} is not a width")
    return width


# build logs

@dataclass
class Tries:
    tried: int = 0
    refused: int = 0
    not_routed: int = 0
    skipped: int = 0
    routed: int = 0

    def text(self):
        parts = [f"{self.tried} {'try' if self.tried == 1 else 'tries'}",
                 f"{self.refused} refused by the proof filter", f"{self.not_routed} not routed"]
        if self.skipped:
            parts.append(f"{self.skipped} left unrouted past the limit")
        if self.routed:
            parts.append(f"{self.routed} routed")
        return ", ".join(parts)


@dataclass
class LogSummary:
    frame: Tries = field(default_factory=Tries)
    whole: Tries = field(default_factory=Tries)
    frame_reason: str = ""
    frame_error: str = ""
    routed_whole: bool = False
    crossing: list = field(default_factory=list)
    last_error: str = ""

    def frame_text(self):
        if not self.frame.tried:
            return "no frame lines" + (f" ({self.frame_reason})" if self.frame_reason else "")
        text = "frame kept: " + self.frame.text()
        return text + (f" (last: {self.frame_error})" if self.frame_error and not self.frame.routed else "")

    def whole_text(self):
        if not self.routed_whole:
            return "not routed whole"
        return "whole cell: " + self.whole.text()

    def text(self):
        parts = [self.frame_text()]
        if self.crossing:
            parts.append("crossing count refused " + ", ".join(self.crossing))
        parts.append(self.whole_text())
        parts.append(f"last error: {self.last_error}" if self.last_error else "no error line")
        return "; ".join(parts)


def read_log(text, cell):
    """What an etsdr build log says of the frame-kept tries, the crossing count and the whole-cell tries."""
    if not text.strip():
        raise CaseError("the build log is empty")
    summary = LogSummary()
    tries = None
    after_traceback = False
    prefix = f"{cell}: "
    for raw in text.splitlines():
        line = raw[len(prefix):] if raw.startswith(prefix) else raw

        # count each try and its outcome
        if FRAME_TRY.match(line):
            tries = summary.frame
            tries.tried += 1
        elif line == "routing the whole cell":
            summary.routed_whole = True
            tries = None
        elif summary.routed_whole and WHOLE_TRY.match(line):
            tries = summary.whole
            tries.tried += 1
        elif summary.routed_whole and line.startswith("the placement table does not route the circuit"):
            summary.whole.tried += 1
            summary.whole.not_routed += 1
            tries = None
        elif summary.routed_whole and line.startswith("routed with seed"):
            summary.whole.tried += 1
            summary.whole.routed += 1
        elif tries is not None and PROOF.match(line):
            tries.refused += PROOF.match(line).group(1) == "unroutable"
        elif tries is summary.frame and tries is not None:
            if line.startswith("  not routed with the frame kept: "):
                tries.not_routed += "the proof filter proves it unroutable" not in line
                summary.frame_error = line.split(": ", 1)[1].removeprefix(prefix)
            elif line.startswith("  not routed: "):
                tries.skipped += 1
            elif line.startswith("  routed with the frame kept"):
                tries.routed += 1
        elif tries is summary.whole:
            if line.startswith(("  not routed: ", "  cannot be drawn: ")):
                tries.not_routed += 1
            elif line.startswith("  routed with seed"):
                tries.routed += 1

        # note the widths refused for want of crossings, once each
        found = [f"every width under {match.group(1)} columns" for match in CROSSING_UNDER.finditer(line)]
        found += [f"{match.group(1)} to {match.group(2)} columns" for match in CROSSING_RANGE.finditer(line)]
        found += [f"{match.group(1)} columns (whole cell)" for match in CROSSING_WHOLE.finditer(line)]
        summary.crossing += [item for item in found if item not in summary.crossing]

        # keep why no frame try was made, and the last error
        if line.startswith(FRAME_REASONS):
            summary.frame_reason = line
        if line.startswith("Traceback "):
            after_traceback = True
        elif after_traceback and line.strip() and not raw.startswith(" "):
            summary.last_error = line
            after_traceback = False
        if line.startswith("etsdr build: "):
            summary.last_error = line
    return summary


# sign-off reports

def verdict(report, cell):
    """drc and lvs of one cell from a sign-off report, its own item and sub-items such as CELL/port_order
    together; anything unread is a failure."""
    try:
        data = json.loads(Path(report).read_text())
        checks = data["checks"]
        if not isinstance(checks, dict):
            raise ValueError("checks is not an object")
    except (OSError, ValueError, KeyError, TypeError) as error:
        return {check: f"no report ({error})" for check in CHECKS}
    result = {}
    for check in CHECKS:
        items = checks.get(check, {}).get("items") if isinstance(checks.get(check), dict) else None
        if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
            result[check] = f"no {check} items in {report}"
            continue
        own = [i for i in items if i.get("name") == cell]
        parts = [i for i in items if str(i.get("name", "")).startswith(cell + "/")]
        if len(own) != 1:
            result[check] = f"no {check} item for {cell}" if not own else f"{len(own)} {check} items for {cell}"
            continue
        failed = [i for i in own + parts if i.get("status") != "pass"]
        result[check] = "pass" if not failed else "; ".join(
            f"{i.get('name')}: {i.get('text') or i.get('status') or 'no status'}" for i in failed)
    return result


def report_version(report):
    try:
        return str(json.loads(Path(report).read_text())["version"])
    except (OSError, ValueError, KeyError, TypeError):
        return None


# pairs

def pair_verdict(name, true_ff, false_ff):
    """A pair of the case's extracted cell; its over property applies the 1% rule."""
    return Pair(name, true_ff, false_ff)


def worst(found):
    """The pair with the largest difference, the first of equals."""
    if not found:
        raise CaseError("no pairs to judge")
    return max(found, key=lambda pair: pair.difference)


# cases

@dataclass
class Case:
    name: str
    cell: str
    folder: Path
    log: Path
    drawn: bool = False
    note: Note = None
    width: float = None
    summary: LogSummary = None
    checks: dict = field(default_factory=dict)
    pairs: list = None
    unjudged: str = ""         # why the pairs are reported but not judged
    misses: list = field(default_factory=list)
    version: str = None
    seconds: float = 0.0

    @property
    def clean(self):
        return not self.misses

    def pairs_text(self):
        if self.pairs is None:
            return "not measured"
        over = [pair for pair in self.pairs if pair.over]
        if self.unjudged:
            return f"not judged, because {self.unjudged}: {len(over)} of {len(self.pairs)} over {LIMIT_PERCENT:g}%"
        if over:
            return f"{len(over)} of {len(self.pairs)} over {LIMIT_PERCENT:g}%"
        return f"{len(self.pairs)} within {LIMIT_PERCENT:g}%, worst {worst(self.pairs).figures()}"


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def case_signoff(name, cell, folder, log, arguments):
    """A sign-off command on a case's own cell and folder, in the variant etsdr-NAME."""
    command = ["signoff", *arguments[:1], CONFIG, "-D", f"out={relative(folder)}", "-D", f"case={name}",
               "-D", f"cell={cell}", *arguments[1:]]
    with open(log, "a") as output:
        output.write("$ " + " ".join(command) + "\n")
        output.flush()
        return subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode


def run_case(path, out_root):
    """Draw one case into its own folder, judge it by drc and lvs, and measure
    its pairs when it is clean."""
    name = path.stem
    cell_object = cells.from_file(path, 1)
    cell = cell_object.name
    folder = out_root / name
    shutil.rmtree(folder, ignore_errors=True)
    case = Case(name, cell, folder, out_root / f"{name}.log")
    started = time.monotonic()

    # draw the case
    with open(case.log, "w") as output:
        drawn = subprocess.run([sys.executable, "-m", "etsdr", "build", read_case(path), "--drive", "1",
                                "--circuit", str(relative(path)), "--layout-only", "-o", str(folder)],
                               cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    text = ""
    try:
        text = case.log.read_text()
        case.summary = read_log(text, cell)
    except (OSError, CaseError) as error:
        case.misses.append(f"log: {error}")
    if drawn.returncode:
        if case.summary is not None and not case.summary.last_error and text.strip():
            case.summary.last_error = [line for line in text.splitlines() if line.strip()][-1]
        case.misses.append(f"not drawn: etsdr build exited {drawn.returncode}, see {relative(case.log)}")
        case.seconds = time.monotonic() - started
        return case
    case.drawn = True
    try:
        case.note = read_note(folder, cell)
    except CaseError as error:
        case.misses.append(f"note: {error}")
    try:
        case.width = lef_width(folder / "lef" / f"{cell}.lef", cell)
    except CaseError as error:
        case.misses.append(f"width: {error}")

    # judge by drc and lvs
    report = folder / "signoff"
    case_signoff(name, cell, folder, case.log, ["run", "--out", str(relative(report)), "--only", ",".join(CHECKS)])
    case.checks = verdict(report / "report.json", cell)
    case.version = report_version(report / "report.json")
    case.misses += [f"{check}: {value}" for check, value in case.checks.items() if value != "pass"]

    # extract a clean cell and measure its pairs
    if not case.misses:
        code = case_signoff(name, cell, folder, case.log, ["extract", "-j", "1", "--out", str(relative(folder / "extract")),
                                                     "--to", str(relative(folder / "extracted")), cell])
        try:
            if code:
                raise CaseError(f"signoff extract exited {code}, see {relative(case.log)}")
            case.pairs = pairs.measure(cell_object, folder, log=lambda text: None).pairs
            worst(case.pairs)
        except (CaseError, PairError) as error:
            case.pairs = None
            case.misses.append(f"pairs: {error}")
        else:
            misses, case.unjudged = pair_misses(cell_object, case.pairs)
            case.misses += misses
    case.seconds = time.monotonic() - started
    return case


def without_twin(cell):
    """Devices of a circuit whose turned image is not in its device list, as template.plan() finds them."""
    devices = {d.name: d for d in cell.devices()}
    alone = []
    for name, device in sorted(devices.items()):
        twin = devices.get(swap_net(name))
        if twin is None or turned_device(cell, twin) != device:
            alone.append(name)
    return alone


def pair_misses(cell, found):
    """The pairs over the rule, and why none is judged where a device has no twin: such a device loads
    one net of its pairs alone, as a planted fault does, so those pairs differ by design."""
    alone = without_twin(cell)
    if alone:
        return [], f"{', '.join(alone)} {'has' if len(alone) == 1 else 'have'} no twin"
    return [f"pair over {LIMIT_PERCENT:g}%: {pair.figures()}" for pair in found if pair.over], ""


def guarded(path, out_root):
    """A case whose runner crashed is a miss with the crash as its reason."""
    try:
        return run_case(path, out_root)
    except Exception as error:
        case = Case(path.stem, "?", out_root / path.stem, out_root / f"{path.stem}.log")
        case.misses.append(f"the runner crashed: {type(error).__name__}: {error}")
        return case


# printing

def case_lines(case):
    state = "clean" if case.clean else "MISS"
    lines = [f"  {case.name} ({case.cell}): {state}, {case.seconds:.0f} s in all"]
    if case.note is not None:
        note = case.note
        width = f"{case.width:.2f} um" if case.width is not None else "width unread"
        lines.append(f"    {note.how} ({note.run.drawn_from}), {note.run.columns} columns, {width}, crossings "
                     f"{note.run.crossings}, routed in {note.run.route_seconds:.1f} s after {note.run.tries} "
                     f"{'try' if note.run.tries == 1 else 'tries'} (seed {note.run.seed})")
    if case.summary is not None:
        lines.append(f"    {'log' if case.drawn else 'not drawn'}: {case.summary.text()}")
    if case.checks:
        lines.append("    " + ", ".join(f"{check} {value}" for check, value in case.checks.items()))
    if case.pairs is not None:
        lines.append(f"    pairs: {case.pairs_text()}")
        lines += [f"      {pair.figures()}{' OVER' if pair.over else ''}" for pair in case.pairs]
    lines += [f"    miss: {miss}" for miss in case.misses]
    return lines


def page(results, command):
    """A page with one row per case, naming the run that made it."""
    versions = sorted({case.version for case in results if case.version})
    signoff_text = f"sign-off {', '.join(versions)}" if versions else "sign-off"
    lines = [f".. Generated by {command}. Edit the cases or the runner rather than this page.", "",
             "Generator cases", "===============", "",
             "Each case is a changed circuit of a drawn cell in ``tests/cases/generator``. It is drawn by "
             "``etsdr build CELL --drive 1 --circuit FILE --layout-only``, either beside its frame's record "
             "with the frame's routes kept, or routed whole where that fails. It is then judged by drc and lvs "
             "in a sign-off variant run of its own (``etsdr-NAME``). A case that passes both is extracted as "
             "``make extract`` does, and the wiring capacitances of the two nets of every pair must agree "
             f"within {LIMIT_PERCENT:g}%. A case that is not clean is listed in ``signoff/pending`` as "
             "``generator:NAME``.", "",
             f"The figures below were made by ``{command}`` with {signoff_text}. The width is the LEF's SIZE, "
             "the route time is that of the router as the build note gives it, and the total time covers "
             "drawing, drc, lvs and extraction.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    heads = ["Case", "Cell", "Drawn", "Columns", "Width (um)", "Crossings", "DRC", "LVS", "Worst pair",
             "Route (s)", "Total (s)"]
    lines += [f"   {'*' if n == 0 else ' '} - {head}" for n, head in enumerate(heads)]
    for case in results:
        note = case.note
        cells_text = [case.name, case.cell,
                      note.how if note else ("note unread" if case.drawn else "not drawn"),
                      str(note.run.columns) if note else "",
                      f"{case.width:.2f}" if case.width is not None else "",
                      note.run.crossings if note else "",
                      case.checks.get("drc", ""), case.checks.get("lvs", ""),
                      case.pairs_text() if note else "",
                      f"{note.run.route_seconds:.1f}" if note else "",
                      f"{case.seconds:.0f}"]
        lines += [f"   {'*' if n == 0 else ' '} - {text}".rstrip() for n, text in enumerate(cells_text)]

    # say what the log gave for each case that was not drawn
    undrawn = [case for case in results if not case.drawn]
    if undrawn:
        lines += ["", "The cases that were not drawn left this in their build logs:", ""]
        for case in undrawn:
            text = case.summary.text() if case.summary else "; ".join(case.misses)
            lines.append(f"- ``{case.name}``: {text}.")
    return "\n".join(lines) + "\n"


# run

def chosen_cases(names):
    every = sorted(CASES.glob("*.py"))
    if names is None:
        return every
    known = {path.stem: path for path in every}
    wanted = [name for name in names.split(",") if name]
    unknown = [name for name in wanted if name not in known]
    if unknown or not wanted:
        raise SystemExit(f"generator cases: unknown case {', '.join(unknown) or '(none given)'}; the cases "
                         f"are {', '.join(sorted(known))}")
    return [known[name] for name in sorted(set(wanted))]


def main():
    parser = argparse.ArgumentParser(description="Draw the changed circuits of tests/cases/generator and judge "
                                     "them by drc, lvs and the pair rule.")
    parser.add_argument("-o", "--out", default="build/cases", help="folder of the case builds")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--cases", default=None, metavar="NAME,...", help="run only these cases")
    parser.add_argument("-r", "--report", default=None, help="write the results as a reStructuredText page")
    args = parser.parse_args()
    if args.report and args.cases:
        parser.error("the page is written from a full run only; leave out --cases or -r")
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    out_root = (ROOT / args.out).resolve()
    out_root.mkdir(parents=True, exist_ok=True)
    cases = chosen_cases(args.cases)
    if not cases:
        say("generator cases: no case files")
        return 1

    say(f"generator cases: {len(cases)} of {len(list(CASES.glob('*.py')))} cases, {args.jobs} at a time: "
        f"{', '.join(path.stem for path in cases)}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda path: guarded(path, out_root), cases))

    # compare with the listed misses
    rows = {key: reason for key, reason in pending_rows(PENDING).items() if key.startswith(PREFIX)}
    wrong = 0
    for case in results:
        for line in case_lines(case):
            say(line)
        key = PREFIX + case.name
        if case.clean and key in rows:
            say(f"    {key} is listed in signoff/pending but the case is clean: remove the row")
            wrong += 1
        elif not case.clean and key not in rows:
            say(f"    not listed: add '{key}  <reason>' to signoff/pending")
            wrong += 1
    if not args.cases:
        for key in sorted(set(rows) - {PREFIX + path.stem for path in cases}):
            say(f"  {key} is listed in signoff/pending but names no case: remove the row")
            wrong += 1
    clean_count = sum(case.clean for case in results)
    say(f"generator cases: {clean_count} of {len(results)} clean; {wrong} disagree with signoff/pending")
    if args.report:
        command = f"python3 tests/generator_cases.py -o {args.out} -j {args.jobs} -r {args.report}"
        (ROOT / args.report).write_text(page(results, command))
        say(f"generator cases: wrote {args.report}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())

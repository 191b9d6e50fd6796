# Detailed-route violations
import re
from dataclasses import dataclass

NUMBER = r"(-?\d+(?:\.\d+)?)"
BOX = re.compile(rf"^bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer (\S+)$")
COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: tuple
    sources: tuple = ()
    comment: str = ""


def parse_report(text, name="report"):
    """Violations of the router's DRC report; a line outside its grammar is an error."""
    found = []
    entry = None

    def close(line_number):
        if entry is not None:
            if "box" not in entry:
                raise ReportError(f"{name}: the violation that ends at line {line_number} has no bbox")
            found.append(Violation(entry["rule"], entry["layer"], entry["box"], entry.get("sources", ()),
                                   entry.get("comment", "")))

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            close(number - 1)
            rule = line.partition(":")[2].strip()
            if not rule:
                raise ReportError(f"{name}: line {number} names no rule")
            entry = {"rule": rule}
            continue
        if entry is None:
            raise ReportError(f"{name}: line {number} comes before any violation: {raw!r}")
        if line.startswith("srcs:"):
            entry["sources"] = tuple(line.partition(":")[2].split())
        elif line.startswith("comment:"):
            entry["comment"] = line.partition(":")[2].strip()
        elif line.startswith("bbox"):
            match = BOX.match(line)
            if not match or "box" in entry:
                raise ReportError(f"{name}: line {number} is not a bbox line that the reader knows: {raw!r}")
            entry["box"] = tuple(float(value) for value in match.groups()[:4])
            entry["layer"] = match.group(5)
        else:
            raise ReportError(f"{name}: line {number} is not part of a violation: {raw!r}")
    close("the end")
    return found


def read_report(path):
    if not path.is_file():
        raise ReportError(f"there is no router report {path}")
    return parse_report(path.read_text(errors="replace"), str(path))


def parse_log(text, name="log"):
    """Violations after the last iteration of the last detailed route in the router's log."""
    lines = text.splitlines()
    ends = [number for number, line in enumerate(lines) if DONE.search(line)]
    if not ends:
        raise ReportError(f"{name} does not say that detailed routing completed")
    counts = [int(match.group(1)) for line in lines[:ends[-1]] if (match := COUNT.search(line))]
    if not counts:
        raise ReportError(f"{name} gives no number of violations before detailed routing completed")
    return counts[-1]


def read_log(path):
    if not path.is_file():
        raise ReportError(f"there is no router log {path}")
    return parse_log(path.read_text(errors="replace"), str(path))


def to_cell(box, placement, size):
    """A box in the block's um, in the frame of a placed cell of the given size."""
    x0, y0, x1, y1 = box
    left, bottom = placement["box"][:2]
    width, height = size
    orient = placement["orient"]
    xs = [x0 - left, x1 - left]
    ys = [y0 - bottom, y1 - bottom]
    if orient in ("MY", "R180"):
        xs = [width - x for x in xs]
    if orient in ("MX", "R180"):
        ys = [height - y for y in ys]
    if orient not in ("R0", "MX", "MY", "R180"):
        raise ReportError(f"the reader knows no orientation {orient}")
    return (min(xs), min(ys), max(xs), max(ys))


def locate(found, instances, connections, etsdr):
    """One line per violation: the etsdr cell it falls in, the pins of that cell on the nets it names,
    the layer, the rule and the box in the cell's own frame; or the block's box outside any etsdr cell."""
    pins = {}
    for net, instance, master, pin in connections:
        pins.setdefault((instance, net), []).append(pin)
    lines = []
    for violation in found:
        x0, y0, x1, y1 = violation.box
        middle = ((x0 + x1) / 2, (y0 + y1) / 2)
        hosts = [(name, placement) for name, placement in instances.items() if placement["master"] in etsdr
                 and placement["box"][0] <= middle[0] <= placement["box"][2]
                 and placement["box"][1] <= middle[1] <= placement["box"][3]]
        nets = [source.partition(":")[2] for source in violation.sources if source.startswith("net:")]
        where = f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"
        if not hosts:
            lines.append(f"{violation.rule} on {violation.layer} at {where} in the block, outside the etsdr cells"
                         + (f", nets {' '.join(nets)}" if nets else ""))
            continue
        name, placement = hosts[0]
        left, bottom, right, top = placement["box"]
        local = to_cell(violation.box, placement, (right - left, top - bottom))
        cell_pins = sorted({pin for net in nets for pin in pins.get((name, net), [])})
        lines.append(f"{violation.rule} on {violation.layer} in {placement['master']} ({name}, {placement['orient']}) "
                     f"at ({local[0]:.3f}, {local[1]:.3f}) to ({local[2]:.3f}, {local[3]:.3f}) in the cell's frame, "
                     f"pins {', '.join(cell_pins) if cell_pins else 'none'}"
                     + (f", nets {' '.join(nets)}" if nets else ""))
    return lines


MAX_CAP_HEADER = re.compile(r"^max capacitance\s*$")
MAX_CAP_ROW = re.compile(rf"^(\S+)/(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)$")
MAX_CAP_COUNT = re.compile(r"^max cap violation count (\d+)$")


@dataclass(frozen=True)
class Overload:
    instance: str
    pin: str
    limit_pf: float
    load_pf: float


def parse_max_capacitance(text, name="report"):
    """Pins over their max_capacitance in a placement report of report_check_types -violators, which
    must agree with the report's own count."""
    lines = [line.strip() for line in text.splitlines()]
    counts = [int(match.group(1)) for line in lines if (match := MAX_CAP_COUNT.match(line))]
    if len(counts) != 1:
        raise ReportError(f"{name} gives {len(counts)} max cap violation counts, not one")
    found = []
    starts = [number for number, line in enumerate(lines) if MAX_CAP_HEADER.match(line)]
    if len(starts) > 1:
        raise ReportError(f"{name} has {len(starts)} max capacitance tables")
    for start in starts:
        rows = iter(enumerate(lines[start + 1:], start + 2))
        for number, line in rows:
            if not line or line.startswith("Pin ") or set(line) == {"-"}:
                continue
            if line.startswith("="):
                break
            match = MAX_CAP_ROW.match(line)
            if not match:
                raise ReportError(f"{name}: line {number} of the max capacitance table is not a violation: {line!r}")
            instance, pin, limit, load, _ = match.groups()
            found.append(Overload(instance, pin, float(limit), float(load)))
    if len(found) != counts[0]:
        raise ReportError(f"{name} counts {counts[0]} max cap violations but lists {len(found)}")
    return found


def read_max_capacitance(path):
    if not path.is_file():
        raise ReportError(f"there is no placement report {path}")
    return parse_max_capacitance(path.read_text(errors="replace"), str(path))

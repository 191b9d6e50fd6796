# ngspice runs
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import tech

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# the sign-off corners come first; the others are for studies and make targets
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.60, 100),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40),
    "ss_125C_1v60": Corner("ss_125C_1v60", "ss", 1.60, 125),
}
SIGNOFF_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# Lines ngspice reads before each deck. The kit's own spinit asks for the HSPICE compatibility mode,
# and one thread keeps the runs side by side from competing for cores.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Simulation limits are iteration counts (DC, transient time point), never wall time.
OPTIONS = ".option klu method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16 itl1=500 itl4=100"

# what ngspice prints, with exit code 0, for a failed measure, a missing vector or a run that stopped
TROUBLE = re.compile(r"^\s*error\b|failed!|no such (vector|variable)|is not available|timestep too small"
                     r"|simulation aborted|singular matrix|run simulation\(s\) aborted", re.I)

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that failed, or printed no value for a wanted measure."""


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"unknown corner {name}; the corners are {', '.join(CORNERS)}") from None


def header(corner_name):
    """Models, temperature and supply of a corner, as in the header that sign-off gives a bench."""
    c = corner(corner_name)
    return "\n".join([
        f'.lib "{tech.model_library()}" {c.process}',
        f".temp {c.temp:g}",
        f".param vdd={c.vdd:g}",
    ]) + "\n"


def extracted(cell_name, folder=None):
    """The netlist that `signoff extract` wrote for a cell."""
    folder = Path(folder) if folder else ROOT / "build" / "extracted"
    path = folder / f"{cell_name}.spice"
    if not path.is_file():
        raise SpiceError(f"no extracted netlist {path}; run `signoff extract signoff/etsdr.toml` first")
    return path


def run(deck, folder, name):
    """Run one deck in batch mode in its own folder; returns the text that ngspice printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode} (see {folder / (name + '.log')})")
    errors = [line for line in output.splitlines() if TROUBLE.search(line)]
    if errors:
        raise SpiceError(f"{name}: {errors[0].strip()} (see {folder / (name + '.log')})")
    return output


def figures(output, wanted=(), source="ngspice"):
    """Every `name = number` line of a run; each wanted name must be there with a finite value."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1).lower()] = value
    for name in wanted:
        value = found.get(name.lower())
        if value is None:
            raise SpiceError(f"{source}: no value for {name}")
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {name} is {value}")
    return found

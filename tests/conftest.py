# Shared fixtures
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from etsdr import cells
from etsdr.build import build

ROOT = Path(__file__).resolve().parent.parent
DRAWN = [cell.name for cell in cells.every_drawn()]


def newest_source():
    return max(path.stat().st_mtime for path in (ROOT / "etsdr").rglob("*.py"))


def build_one(name, out_dir):
    build(cells.get(*cells.split(name)), out_dir, log=lambda text: None)
    return name


@pytest.fixture(scope="session")
def gds_files(tmp_path_factory):
    """GDS of every drawn cell: build/gds when it is newer than the source, else drawn here."""
    built = ROOT / "build" / "gds"
    newest = newest_source()
    files = {}
    stale = []
    for name in DRAWN:
        path = built / f"{name}.gds"
        if path.exists() and path.stat().st_mtime >= newest:
            files[name] = path
        else:
            stale.append(name)

    # draw the stale cells side by side, because routing takes most of a minute per cell
    if stale:
        out_dir = tmp_path_factory.mktemp("views")
        print(f"\ndrawing {', '.join(stale)}, as build/gds is missing or older than the source",
              file=sys.stderr)
        with ProcessPoolExecutor(max_workers=min(len(stale), os.cpu_count() or 1)) as pool:
            for name in pool.map(build_one, stale, [out_dir] * len(stale)):
                files[name] = out_dir / "gds" / f"{name}.gds"
    return files


@pytest.fixture(scope="session")
def layouts(gds_files):
    """name -> (layout, top cell) read from the GDS."""
    result = {}
    for name, path in gds_files.items():
        layout = db.Layout()
        layout.read(str(path))
        result[name] = (layout, layout.cell(name))
        assert result[name][1] is not None, f"{path} has no cell {name}"
    return result


def run_etsdr(*arguments, cwd, unset=(), **variables):
    """Run the command line in cwd, with environment variables set or unset."""
    env = dict(os.environ)
    for name in unset:
        env.pop(name, None)
    env.update(variables)

    # find this checkout's package even where it is not installed
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "etsdr", *arguments], env=env, cwd=cwd,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def etsdr():
    return run_etsdr

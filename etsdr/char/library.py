# Characterisation of a set of cells and the library views it feeds
import json
import os
import re
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import cells, spice
from ..views import liberty, verilog
from .characterise import CharError, characterise


def _job(name, corner_name, out_dir, netlist_folder):
    cell = cells.get(*cells.split(name))
    lines = []
    result = characterise(cell, corner_name, out_dir, netlist_folder, log=lines.append)
    return name, corner_name, result, lines


def characterise_all(names, corner_names, out_dir, netlist_folder=None, jobs=None, log=print):
    """Characterise every cell at every corner, one ngspice process a job; returns the failures."""
    jobs = jobs or os.cpu_count() or 1
    work = [(name, corner) for corner in corner_names for name in names]
    log(f"characterising {len(names)} cells at {len(corner_names)} corners with {min(jobs, len(work))} jobs")
    failures = []
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = {pool.submit(_job, name, corner, str(out_dir), netlist_folder): (name, corner)
                   for name, corner in work}
        for future in as_completed(futures):
            name, corner = futures[future]
            try:
                _, _, result, lines = future.result()
            except (CharError, spice.SpiceError, OSError) as error:
                failures.append(f"{name} {corner}: {error}")
                log(f"{name} {corner}: FAILED: {error}")
                continue
            for line in lines:
                log(line)
    return failures


def lef_area(path, name):
    text = Path(path).read_text()
    size = re.search(rf"MACRO\s+{re.escape(name)}\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text,
                     re.MULTILINE | re.DOTALL)
    if not size:
        raise CharError(f"{path} has no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


def load_result(out_dir, name, corner_name):
    path = Path(out_dir) / "char" / name / corner_name / "result.json"
    if not path.is_file():
        raise CharError(f"{name} has no characterisation at {corner_name} ({path})")
    return json.loads(path.read_text())


def write_views(names, corner_names, out_dir, lef_folder=None, log=print):
    """Liberty of each corner and the Verilog models, from the results in out_dir/char."""
    out_dir = Path(out_dir)
    lef_folder = Path(lef_folder) if lef_folder else out_dir / "lef"
    written = []
    for corner_name in corner_names:
        entries = []
        for name in names:
            cell = cells.get(*cells.split(name))
            area = lef_area(lef_folder / f"{name}.lef", name)
            entries.append((cell, load_result(out_dir, name, corner_name), area))
        path = out_dir / "liberty" / f"etsdr_{corner_name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        liberty.write(spice.corner(corner_name), entries, path)
        log(f"wrote {path}")
        written.append(path)

    # Verilog delays come from the typical Liberty
    typical = out_dir / "liberty" / f"etsdr_{spice.SIGNOFF_CORNERS[0]}.lib"
    if typical.is_file():
        for name in names:
            cell = cells.get(*cells.split(name))
            path = out_dir / "verilog" / f"{name}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            verilog.write(cell, typical, path)
            log(f"wrote {path}")
            written.append(path)
    else:
        log(f"no Verilog written: {typical} does not exist")
    return written

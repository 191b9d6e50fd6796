#!/usr/bin/env python3
# Generator cases: changed circuits drawn by etsdr build and judged by sign-off's drc and lvs
import argparse
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "generator"
PENDING = ROOT / "signoff" / "pending"
CHECKS = ("drc", "lvs")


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


def verdict(report, cell):
    """drc and lvs of one cell from a sign-off report; anything unread is a failure."""
    try:
        checks = json.loads(report.read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        return {check: f"no report ({error})" for check in CHECKS}
    result = {}
    for check in CHECKS:
        items = [i for i in checks.get(check, {}).get("items", []) if i.get("name") == cell]
        if len(items) != 1:
            result[check] = f"no {check} item for {cell}"
        else:
            result[check] = "pass" if items[0].get("status") == "pass" else items[0].get("text", "fail")
    return result


def run_case(path, out_root, build_root):
    """Draw one case into its own folder beside the other cells, then run drc and lvs."""
    name = path.stem
    base = read_case(path)
    cell = f"{base}_1"
    folder = out_root / name
    shutil.rmtree(folder, ignore_errors=True)
    log = out_root / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as output:
        drawn = subprocess.run([sys.executable, "-m", "etsdr", "build", base, "--drive", "1", "--circuit",
                                str(path), "--layout-only", "-o", str(folder)], cwd=ROOT, stdout=output,
                               stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    if drawn.returncode:
        return name, cell, {"draw": f"etsdr build exited {drawn.returncode}, see {log.relative_to(ROOT)}"}, seconds

    # the other cells of the library come from the main build
    for view, suffix in (("gds", "gds"), ("cdl", "cdl"), ("lef", "lef")):
        for other in sorted((build_root / view).glob(f"*.{suffix}")):
            target = folder / view / other.name
            if not target.exists():
                shutil.copy(other, target)
    with open(log, "a") as output:
        subprocess.run(["signoff", "run", "signoff/etsdr.toml", "-D", f"out={folder.relative_to(ROOT)}",
                        "-D", f"case=-{name}", "-D", f"lefs={(folder / 'lef').relative_to(ROOT)}",
                        "--only", ",".join(CHECKS)], cwd=ROOT, stdout=output,
                       stderr=subprocess.STDOUT)
    result = verdict(ROOT / "build" / "signoff" / f"etsdr-{name}" / "report.json", cell)
    return name, cell, result, time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--out", default="build/cases", help="folder of the case builds")
    parser.add_argument("--build", default="build", help="main build with the other cells' GDS and CDL")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("-r", "--report", default=None, help="write the results as a reStructuredText page")
    args = parser.parse_args()
    out_root = (ROOT / args.out).resolve()
    out_root.mkdir(parents=True, exist_ok=True)
    cases = sorted(CASES.glob("*.py"))
    if not cases:
        say("generator cases: no case files")
        return 1

    say(f"generator cases: {len(cases)} cases, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda path: run_case(path, out_root, (ROOT / args.build).resolve()), cases))

    # compare with the listed misses
    rows = pending_rows(PENDING)
    wrong = 0
    for name, cell, result, seconds in results:
        clean = all(value == "pass" for value in result.values())
        key = f"generator:{name}"
        listed = key in rows
        text = ", ".join(f"{check} {value}" for check, value in result.items())
        state = "clean" if clean else "MISS"
        say(f"  {name} ({cell}): {state}: {text} ({seconds:.0f} s)")
        if clean and listed:
            say(f"    {key} is listed in signoff/pending but the case is clean: remove the row")
            wrong += 1
        elif not clean and not listed:
            say(f"    not listed: add '{key}  <reason>' to signoff/pending")
            wrong += 1
    clean_count = sum(1 for r in results if all(v == "pass" for v in r[2].values()))
    say(f"generator cases: {clean_count} of {len(results)} clean; {wrong} disagree with signoff/pending")
    if args.report:
        write_report(ROOT / args.report, results, args)
        say(f"generator cases: wrote {args.report}")
    return 1 if wrong else 0


def write_report(path, results, args):
    """A page with one row per case, naming the run that made it."""
    command = f"python3 tests/generator_cases.py -o {args.out} -j {args.jobs} -r {args.report}"
    lines = [f".. Generated by {command}. Edit the cases or the runner rather than this page.", "",
             "Generator cases", "===============", "",
             "Each case is a changed circuit of a drawn cell in ``tests/cases/generator``. It is drawn by "
             "``etsdr build CELL --drive 1 --circuit FILE --layout-only``, which searches a placement where "
             "the cell's own table does not fit or does not route, and then judged by sign-off's drc and lvs "
             "in a variant run of its own. A case that is not clean is listed in ``signoff/pending`` as "
             f"``generator:NAME``. The figures below were made by ``{command}``.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Cell", "     - Result", "     - Time (s)"]
    for name, cell, result, seconds in results:
        text = "; ".join(f"{check} {value}" for check, value in result.items())
        lines += [f"   * - {name}", f"     - {cell}", f"     - {text}", f"     - {seconds:.0f}"]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())

# Benches of one build, run from the shell
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..spice import SpiceError
from . import balance, margins
from .context import BenchError, local

BENCHES = ("balance", "balance_max", "margins")


def run_one(cell_name, corner_name, bench, out_dir):
    """One bench at one corner on out_dir/extracted; its figures go to a command.log as sign-off keeps them."""
    folder = Path(out_dir) / "bench" / "spec" / f"{bench}_{cell_name}" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "command.log"
    try:
        context = local(cell_name, corner_name, folder / "run", netlist_folder=Path(out_dir) / "extracted")
        if bench == "margins":
            figures = margins.signoff_bench(context)
        else:
            figures = balance.measure(context, "max" if bench == "balance_max" else "latch")
    except (BenchError, SpiceError) as error:
        log.write_text(f"{bench} {cell_name}: {error}\n")
        return bench, corner_name, None, str(error)
    log.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return bench, corner_name, figures, None


def run_all(cell_name, corner_names, out_dir, jobs, log=print):
    """Every bench of a cell at every corner, side by side; returns the folder that holds their logs."""
    work = [(bench, corner) for corner in corner_names for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        futures = [pool.submit(run_one, cell_name, corner, bench, out_dir) for bench, corner in work]
        for future in futures:
            bench, corner, figures, error = future.result()
            if error:
                log(f"{cell_name}: {bench} at {corner} gave no figures: {error}")
            else:
                log(f"{cell_name}: {bench} at {corner}: "
                    + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    return Path(out_dir) / "bench"

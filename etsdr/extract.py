# Extraction through sign-off
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "etsdr.toml"


class ExtractError(RuntimeError):
    pass


def extract(out_dir, names, log=print):
    """Run `signoff extract` on the layouts in out_dir/gds; the netlists land in out_dir/extracted.

    The layout and schematic folders follow the [vars] entry `out`, and the logs and netlists stay
    inside out_dir, so builds into different folders never touch each other or build/signoff."""
    if shutil.which("signoff") is None:
        raise ExtractError("signoff is not on PATH")
    if not CONFIG.is_file():
        raise ExtractError(f"no sign-off configuration at {CONFIG}; etsdr must run from its repository")
    out_dir = Path(out_dir).resolve()
    command = ["signoff", "extract", str(CONFIG), "-D", f"out={out_dir}", "--out", str(out_dir / "signoff"),
               "--to", str(out_dir / "extracted"), *names]
    log(f"extracting {', '.join(names)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out_dir / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError(f"signoff extract failed (exit {result.returncode}); see {out_dir / 'extract.log'}")
    missing = [name for name in names if not (out_dir / "extracted" / f"{name}.spice").is_file()]
    if missing:
        raise ExtractError(f"signoff extract wrote no netlist for {', '.join(missing)}")
    return [out_dir / "extracted" / f"{name}.spice" for name in names]

# Interactive ngspice session
import shutil
import subprocess
import warnings
from pathlib import Path

import numpy as np

from ..spice import SPICEINIT, TROUBLE, SpiceError

MARK = "@@etsdr-done@@"


class Session:
    """One ngspice process in pipe mode: the models are read once, then every run is a command."""

    def __init__(self, deck, folder, name="char"):
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / f"{name}.sp").write_text(deck)
        self.name = name
        self.transients = 0
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.command("set wr_singlescale")

    def command(self, text):
        """Send one or more commands; returns what ngspice printed, and fails on any error."""
        try:
            self.process.stdin.write(f"{text}\necho {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.name}: ngspice has stopped (see {self.log.name})") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SpiceError(f"{self.name}: ngspice stopped during `{text.splitlines()[0]}` "
                                 f"(see {self.log.name})")
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line.rstrip("\n"))
        trouble = [line for line in lines if TROUBLE.search(line)]
        if trouble:
            self.log.flush()
            raise SpiceError(f"{self.name}: `{text.splitlines()[0]}`: {trouble[0].strip()}")
        return lines

    def load(self, deck, name):
        """Read another deck into the same process; it becomes the circuit that later runs use."""
        (self.folder / f"{name}.sp").write_text(deck)
        self.command(f"source {name}.sp")

    def transient(self, step, stop, vectors, maximum_step):
        """Run one transient and return its time column and the wanted vectors as arrays."""
        self.transients += 1
        data = self.folder / "wave.txt"
        if data.exists():
            data.unlink()
        self.command(f"tran {step:.6g} {stop:.6g} 0 {maximum_step:.6g}")
        self.command(f"wrdata wave.txt {' '.join(vectors)}")
        self.command("destroy all")
        return read_columns(data, len(vectors))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def read_columns(path, count):
    """Time and `count` vectors from a wrdata file written with wr_singlescale."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != count + 1:
        raise SpiceError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"expected time and {count} vectors")
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: holds a value that is not finite")
    return table[:, 0], [table[:, k + 1] for k in range(count)]

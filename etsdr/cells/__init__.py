# Cell registry
import importlib
import importlib.util
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..circuit import check, swap_net
from ..logic import evaluate

# every cell and drive of the specification, in the order of the release plan
SPECIFIED = {
    "dr_nlatch": (1, 2, 4),
    "dr_platch": (1, 2),
    "dr_and2": (1, 2),
    "dr_nand2": (1, 2),
    "dr_xor2": (1, 2),
    "dr_maj3": (1, 2),
    "dr_xor3": (1, 2),
    "dr_ha": (1, 2),
    "dr_fa1": (1, 2),
    "dr_fa_pp": (1, 2),
    "dr_inlatch": (1, 2),
}

MODULES = ("dr_nlatch", "dr_platch")

# Liberty max_capacitance of every output rail, which is also the heavy load of the balance bench
MAX_CAPACITANCE_FF = {1: 5.0, 2: 10.0, 4: 20.0}


class UnknownCell(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    base: str
    drive: int
    module: object
    table: dict = field(default=None, compare=False)

    @property
    def name(self):
        return f"{self.base}_{self.drive}"

    @property
    def form(self):
        return self.module.FORM

    @property
    def inputs(self):
        return self.module.INPUTS

    @property
    def outputs(self):
        return self.module.OUTPUTS

    @property
    def function(self):
        """Output name -> function of the true input rails, in Liberty syntax."""
        return self.module.FUNCTION

    @property
    def max_capacitance_ff(self):
        return MAX_CAPACITANCE_FF[self.drive]

    @property
    def partner(self):
        """The drive-1 latch of the other form, which drives this cell in a pipeline and is its load."""
        return "dr_platch_1" if self.form == "N" else "dr_nlatch_1"

    def values(self):
        """Every legal input value, as dicts of input name -> 0 or 1, in counting order."""
        count = len(self.inputs)
        return [{name: (code >> (count - 1 - k)) & 1 for k, name in enumerate(self.inputs)}
                for code in range(2 ** count)]

    def outputs_for(self, value):
        """Output name -> 0 or 1 for one input value."""
        return {name: evaluate(text, value) for name, text in self.function.items()}

    def image(self, net):
        """The net that the turn of the cell puts in place of net: _T and _F exchanged, unless the
        cell's function asks for another map of its inputs."""
        fixed = getattr(self.module, "IMAGE", {})
        return fixed.get(net, swap_net(net))

    def ports(self):
        pins = [f"{p}_{r}" for p in self.inputs for r in "TF"]
        pins.append("CLK")
        pins += [f"{p}_{r}" for p in self.outputs for r in "TF"]
        return pins + ["VPWR", "VGND"]

    def devices(self):
        devices = self.module.devices(self.drive)
        check(devices, self.ports())
        return devices

    def placement(self):
        """The placement table: the one given to this cell, else the module's, else None."""
        if self.table is not None:
            return self.table
        return getattr(self.module, "PLACEMENT", {}).get(self.drive)

    def with_placement(self, table):
        return replace(self, table=table)


def drawn(base):
    """Drives of a cell that the generator can draw now."""
    if base not in MODULES:
        return ()
    module = importlib.import_module(f"{__name__}.{base}")
    return tuple(sorted(module.PLACEMENT))


def get(base, drive):
    if base not in SPECIFIED:
        raise UnknownCell(f"unknown cell {base}")
    if drive not in SPECIFIED[base]:
        raise UnknownCell(f"{base} has no drive {drive} (drives {', '.join(map(str, SPECIFIED[base]))})")
    if drive not in drawn(base):
        raise UnknownCell(f"{base}_{drive} is not drawn yet")
    return Cell(base, drive, importlib.import_module(f"{__name__}.{base}"))


def from_file(path, drive):
    """A changed circuit of a cell: a module file that names its base in CELL and defines devices()."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(f"etsdr_circuit_{path.stem}", path)
    if spec is None or not path.is_file():
        raise UnknownCell(f"no circuit file {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    base = getattr(module, "CELL", None)
    if base not in SPECIFIED:
        raise UnknownCell(f"{path}: CELL names no cell of the library ({base!r})")
    if drive not in SPECIFIED[base]:
        raise UnknownCell(f"{base} has no drive {drive}")
    return Cell(base, drive, module)


def split(name):
    """dr_xor2_1 -> ("dr_xor2", 1)"""
    base, _, drive = name.rpartition("_")
    if not base or not drive.isdigit():
        raise UnknownCell(f"unknown cell {name}")
    return base, int(drive)


def every_drawn():
    return [get(base, drive) for base in SPECIFIED for drive in drawn(base)]

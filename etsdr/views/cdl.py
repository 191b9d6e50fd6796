# CDL netlist from the device list
from .. import __version__


def subckt(cell):
    lines = [f".SUBCKT {cell.name} {' '.join(cell.ports())}"]
    for d in cell.devices():
        lines.append(f"XM{d.name} {d.drain} {d.gate} {d.source} {d.body} {d.model} "
                     f"w={d.width:g} l={d.length:g}")
    lines.append(f".ENDS {cell.name}")
    return "\n".join(lines) + "\n"


def write(cell, path):
    text = f"* {cell.name}\n* Written by etsdr {__version__} (etsdr build) from the cell's device list.\n\n"
    path.write_text(text + subckt(cell))

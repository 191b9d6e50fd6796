# Verilog models from the typical Liberty
import re
from pathlib import Path

from .. import __version__
from ..char.characterise import NOMINAL_LOAD, NOMINAL_SLEW
from ..logic import to_verilog
from . import liberty


def delays(cell, text):
    """Rise and fall delay of every output, setup and hold of every input rail, at the nominal point."""
    body = liberty.group(text, "cell", cell.name)
    if body is None:
        raise ValueError(f"the typical Liberty has no cell {cell.name}")
    active = "rising" if cell.form == "N" else "falling"
    found = {"arcs": {}, "checks": {}}
    for output in cell.outputs:
        for rail in "TF":
            pin = f"{output}_{rail}"
            arc = liberty.timing(body, pin, f"{active}_edge")
            found["arcs"][pin] = tuple(liberty.values(arc, name)[NOMINAL_SLEW][NOMINAL_LOAD]
                                       for name in ("cell_rise", "cell_fall"))
    for data in cell.inputs:
        for rail in "TF":
            pin = f"{data}_{rail}"
            for kind in ("setup", "hold"):
                check = liberty.timing(body, pin, f"{kind}_{active}")
                for sense in ("rise", "fall"):
                    found["checks"][(pin, kind, sense)] = liberty.values(check, f"{sense}_constraint")[NOMINAL_SLEW][0]
    return found


def write(cell, typical, path):
    typical = Path(typical)
    found = delays(cell, typical.read_text())
    edge = "posedge" if cell.form == "N" else "negedge"
    inputs = [f"{name}_{rail}" for name in cell.inputs for rail in "TF"]
    outputs = [f"{name}_{rail}" for name in cell.outputs for rail in "TF"]
    legal = " & ".join(f"({name}_T ^ {name}_F)" for name in cell.inputs)
    lines = [
        f"// {cell.name}: written by etsdr {__version__} (etsdr char) from the typical Liberty "
        f"{typical.name}.",
        "// The delays, setup and hold are that file's values at the datasheet's nominal point.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(inputs + ['CLK'] + outputs)});",
        f"  input {', '.join(inputs + ['CLK'])};",
        f"  output {', '.join(outputs)};",
        "`ifdef USE_POWER_PINS",
        "  inout VPWR, VGND;",
        "`endif",
        "  reg notifier;",
    ]
    for output in cell.outputs:
        function = re.sub(r"\b([A-Z]\w*)\b", r"\1_T", to_verilog(cell.function[output]))
        lines += [
            f"  reg {output.lower()};",
            "",
            "  // a pair at its spacer, or with both rails set, stores an unknown",
            f"  always @({edge} CLK) {output.lower()} <= ({legal}) ? ({function}) : 1'bx;",
            f"  always @(notifier) {output.lower()} <= 1'bx;",
            f"  assign {output}_T = {output.lower()};",
            f"  assign {output}_F = ~{output.lower()};",
        ]
    lines += ["", "  specify"]
    for pin, (rise, fall) in found["arcs"].items():
        lines.append(f"    ({edge} CLK => ({pin} : {inputs[0]})) = ({rise:.4f}, {fall:.4f});")
    for pin in inputs:
        for sense, verilog_edge in (("rise", "posedge"), ("fall", "negedge")):
            setup = found["checks"][(pin, "setup", sense)]
            hold = found["checks"][(pin, "hold", sense)]
            lines.append(f"    $setuphold({edge} CLK, {verilog_edge} {pin}, {setup:.4f}, {hold:.4f}, notifier);")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    path.write_text("\n".join(lines) + "\n")
    return path

# One-page datasheets
import json
import re
from pathlib import Path

from .. import __version__, spice, tech
from ..char.characterise import LOADS_FF, NOMINAL_LOAD, NOMINAL_SLEW, SLEWS_NS
from . import liberty

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class DatasheetError(RuntimeError):
    pass


def kit_clock_capacitance(corner_name):
    """CLK capacitance of sky130_fd_sc_hd__dfxtp_1 in the kit's Liberty of a corner, in fF."""
    path = tech.pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner_name}.lib"
    if not path.is_file():
        raise DatasheetError(f"no kit Liberty {path}")
    text = path.read_text()
    cell = liberty.group(text, "cell", KIT_CELL)
    pin = cell and liberty.group(cell, "pin", "CLK")
    value = pin and liberty.attribute(pin, "capacitance")
    if value is None:
        raise DatasheetError(f"{path} gives no CLK capacitance for {KIT_CELL}")
    return float(value) * 1000


def bench_figures(signoff_dir, bench, corner_name):
    """Figures that one bench printed in a sign-off run, or the reason there are none."""
    log = Path(signoff_dir) / "spec" / bench / corner_name / "command.log"
    if not log.is_file():
        return None, f"no run of {bench} at {corner_name}"
    text = log.read_text()
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        return None, lines[-1] if lines else "the bench printed nothing"
    return found, None


def cell_timing(text, cell, corner_name):
    body = liberty.group(text, "cell", cell.name)
    if body is None:
        raise DatasheetError(f"the Liberty of {corner_name} has no cell {cell.name}")
    active = "rising" if cell.form == "N" else "falling"
    found = {}
    for output in cell.outputs:
        for rail in "TF":
            arc = liberty.timing(body, f"{output}_{rail}", f"{active}_edge")
            for name in ("cell_rise", "cell_fall"):
                found[(f"{output}_{rail}", name)] = liberty.values(arc, name)[NOMINAL_SLEW][NOMINAL_LOAD]
    for data in cell.inputs:
        pin = f"{data}_T"
        for kind in ("setup", "hold"):
            check = liberty.timing(body, pin, f"{kind}_{active}")
            for sense in ("rise", "fall"):
                found[(pin, kind, sense)] = liberty.values(check, f"{sense}_constraint")[NOMINAL_SLEW][0]
    for pin in ["CLK"] + [f"{data}_{rail}" for data in cell.inputs for rail in "TF"]:
        found[(pin, "capacitance")] = float(liberty.attribute(liberty.group(body, "pin", pin), "capacitance")) * 1000
    found["leakage"] = float(liberty.attribute(body, "cell_leakage_power"))
    return found


def write(cell, liberty_dir, lef_area, char_dir, signoff_dir, path, corners=spice.SIGNOFF_CORNERS,
          source="`signoff run signoff/etsdr.toml`"):
    corners = list(corners)
    timing = {}
    energy = {}
    for corner_name in corners:
        lib = Path(liberty_dir) / f"etsdr_{corner_name}.lib"
        if not lib.is_file():
            raise DatasheetError(f"no Liberty {lib}")
        timing[corner_name] = cell_timing(lib.read_text(), cell, corner_name)
        result = Path(char_dir) / cell.name / corner_name / "result.json"
        if not result.is_file():
            raise DatasheetError(f"no characterisation result {result}")
        cycles = json.loads(result.read_text())["cycle_energy_fj"]
        energy[corner_name] = sum(cycles) / len(cycles)

    def both(key, scale=1.0, digits=3):
        return [f"{timing[c][key] * scale:.{digits}g}" for c in corners]

    form = cell.form
    active, idle = ("rising", "falling") if form == "N" else ("falling", "rising")
    spacer = "0/0" if form == "N" else "1/1"
    functions = ", ".join(f"{output} = {text}" for output, text in cell.function.items())
    load = LOADS_FF[cell.drive][NOMINAL_LOAD]
    slew = SLEWS_NS[NOMINAL_SLEW]
    lines = [
        f"# {cell.name}",
        "",
        f"<!-- Written by etsdr {__version__} (etsdr datasheet); regenerate it with `make datasheets`. -->",
        "",
        f"{cell.name} is the {form}-form dual-rail cell {cell.base} at drive {cell.drive}, with {functions} "
        f"on the true rails. It evaluates while CLK is {'high' if form == 'N' else 'low'}, so seen from outside "
        f"it is a flip-flop that takes its inputs at the {active} edge of CLK. At that edge both rails of every "
        f"output return to the spacer {spacer} before one of them switches, in every cycle.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | " + " | ".join(f"Capacitance, {c} (fF)" for c in corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    for data in cell.inputs:
        for rail in "TF":
            pin = f"{data}_{rail}"
            lines.append(f"| {pin} | input | {' | '.join(both((pin, 'capacitance')))} |")
    lines.append(f"| CLK | input, clock | {' | '.join(both(('CLK', 'capacitance')))} |")
    for output in cell.outputs:
        for rail in "TF":
            lines.append(f"| {output}_{rail} | output, at most {cell.max_capacitance_ff:g} fF |" + " |" * len(corners))
    lines += ["| VPWR, VGND | supply |" + " |" * len(corners), ""]

    # figures
    kit = [f"{kit_clock_capacitance(c):.4g}" for c in corners]
    rows = [("Area (um2)", [f"{lef_area:.2f}"] + [""] * (len(corners) - 1), "LEF")]
    for output in cell.outputs:
        for rail in "TF":
            pin = f"{output}_{rail}"
            rows.append((f"CLK to {pin}, rise / fall (ns)",
                         [f"{timing[c][(pin, 'cell_rise')]:.3f} / {timing[c][(pin, 'cell_fall')]:.3f}" for c in corners],
                         "Liberty"))
    for data in cell.inputs:
        pin = f"{data}_T"
        for kind in ("setup", "hold"):
            rows.append((f"{kind.capitalize()} of {pin}, rise / fall (ns)",
                         [f"{timing[c][(pin, kind, 'rise')]:.3f} / {timing[c][(pin, kind, 'fall')]:.3f}"
                          for c in corners], "Liberty"))
    rows += [
        ("Energy per cycle from VPWR (fJ)", [f"{energy[c]:.1f}" for c in corners], "etsdr char"),
        ("Leakage (pW)", [f"{timing[c]['leakage'] * 1000:.3g}" for c in corners], "Liberty"),
        ("CLK pin capacitance (fF)", both(("CLK", "capacitance")), "Liberty"),
        (f"{KIT_CELL} CLK capacitance (fF)", kit, "the kit's Liberty"),
    ]

    # figures of the specification's benches, as the sign-off run printed them
    benches = [
        ("Clock load, edge to edge (fF)", f"margins_{cell.name}", "clock_cap_ff", "{:.3g}"),
        ("NED, one latch as load (%)", f"balance_{cell.name}", "ned_pct", "{:.2f}"),
        ("NSD, one latch as load (%)", f"balance_{cell.name}", "nsd_pct", "{:.2f}"),
        ("NED, max_capacitance as load (%)", f"balance_max_{cell.name}", "ned_pct", "{:.2f}"),
        ("Droop from power-up, inputs at the spacer (%)", f"margins_{cell.name}", "early_droop_pct", "{:.2f}"),
        ("Outputs upset by a 1 fF aggressor", f"margins_{cell.name}", "keeper_upsets", "{:.0f}"),
        ("Wrong outputs, triangular 4 ns clock", f"margins_{cell.name}", "slow_clock_errors", "{:.0f}"),
    ]
    notes = []
    for title, bench, figure, style in benches:
        values = []
        for c in corners:
            found, reason = bench_figures(signoff_dir, bench, c)
            if found is not None and figure in found:
                values.append(style.format(found[figure]))
                continue
            note = f"{bench} at {c}: {reason or 'no ' + figure}"
            if note not in notes:
                notes.append(note)
            values.append(f"none ({notes.index(note) + 1})")
        rows.append((title, values, bench))

    lines += [
        "## Figures",
        "",
        f"Delays, setup and hold are taken at a CLK transition of {slew:g} ns and {load:g} fF on each output rail.",
        "",
        f"| Figure | {' | '.join(corners)} | Made by |",
        "|---|" + "---|" * len(corners) + "---|",
    ]
    for title, values, made_by in rows:
        lines.append(f"| {title} | {' | '.join(values)} | {made_by} |")
    lines.append("")
    lines.append("The Liberty figures come from `etsdr char` on the netlists that `signoff extract` writes, and "
                 f"the bench figures from {source}.")
    if notes:
        lines += ["", "Figures without a value:", ""]
        lines += [f"{k}. {note}" for k, note in enumerate(notes, start=1)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path

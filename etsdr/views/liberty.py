# Liberty from characterisation results
import re

from .. import __version__

PROCESS = {"tt": 1.0, "ss": 1.0, "ff": 1.0}


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table(name, template, rows, indent):
    pad = " " * indent
    body = f",\\\n{pad}    ".join(row(r) for r in rows)
    return [f"{pad}{name} ({template}) {{", f"{pad}  values ({body});", f"{pad}}}"]


def grid(result, key, field, scale=1.0, pick=None):
    """A 5 by 5 table of one field of one arc, slew by load."""
    entries = result["tables"][key]
    rows = []
    for i in range(len(result["slews_ns"])):
        line = []
        for j in range(len(result["loads_ff"])):
            value = entries[f"{i},{j}"][field]
            line.append((pick(value, result["loads_ff"][j]) if pick else value) * scale)
        rows.append(line)
    return rows


def header(corner, results, library):
    slews = results[0]["slews_ns"]
    lines = [
        f"/* Written by etsdr {__version__} (etsdr char) from the project's own ngspice runs on the",
        "   netlists that `signoff extract` writes. Regenerate it; do not edit it. */",
        f'library ("{library}") {{',
        '  technology (cmos);',
        '  delay_model : table_lookup;',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, pf);',
        f"  nom_process : {PROCESS[corner.process]};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : {PROCESS[corner.process]};",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f'  default_operating_conditions : "{corner.name}";',
        f"  voltage_map (VPWR, {number(corner.vdd)});",
        "  voltage_map (VGND, 0);",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 1.5;",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
    ]

    # one delay template per load range, one constraint template per data slew
    for loads in sorted({tuple(r["loads_ff"]) for r in results}):
        lines += [f"  lu_table_template ({delay_template(loads)}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({row(slews)});",
                  f"    index_2 ({row([c / 1000 for c in loads])});",
                  "  }",
                  f"  power_lut_template ({power_template(loads)}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({row(slews)});",
                  f"    index_2 ({row([c / 1000 for c in loads])});",
                  "  }"]
    for slew in sorted({round(r["data_slew_ns"], 4) for r in results}):
        lines += [f"  lu_table_template ({constraint_template(slew)}) {{",
                  "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;",
                  f"    index_1 ({row(slews)});",
                  f"    index_2 ({row([slew])});",
                  "  }"]
    lines += ["  power_lut_template (clock_power) {",
              "    variable_1 : input_transition_time;",
              f"    index_1 ({row(slews)});",
              "  }"]
    return lines


def delay_template(loads):
    return "delay_" + "_".join(f"{c:g}".replace(".", "p") for c in loads)


def power_template(loads):
    return "energy_" + "_".join(f"{c:g}".replace(".", "p") for c in loads)


def constraint_template(slew):
    return "constraint_data_" + f"{slew:.4f}".replace(".", "p")


def cell_group(cell, result, area):
    """The Liberty group of one cell: an ff on the active edge, outputs IQ and IQN."""
    active = "rising" if cell.form == "N" else "falling"
    clocked_on = "CLK" if cell.form == "N" else "!CLK"
    data = cell.inputs[0]
    output = cell.outputs[0]
    loads = result["loads_ff"]
    vdd = result["vdd"]
    caps = result["capacitance_ff"]
    lines = [f'  cell ("{cell.name}") {{',
             f"    area : {area:.4f};",
             f"    cell_leakage_power : {number(sum(result['leakage_nw'].values()) / len(result['leakage_nw']))};"]

    # leakage by CLK level and input value
    for state, power in sorted(result["leakage_nw"].items()):
        clock_level, value = int(state[3]), int(state[-1])
        when = " & ".join([("CLK" if clock_level else "!CLK"),
                           (f"{data}_T" if value else f"!{data}_T"),
                           (f"!{data}_F" if value else f"{data}_F")])
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(power)};", "    }"]

    lines += ['    pg_pin (VPWR) {', "      pg_type : primary_power;", "      voltage_name : VPWR;", "    }",
              '    pg_pin (VGND) {', "      pg_type : primary_ground;", "      voltage_name : VGND;", "    }",
              "    ff (IQ, IQN) {", f'      clocked_on : "{clocked_on}";',
              f'      next_state : "{true_rails(cell.function[output])}";',
              "    }"]

    # clock pin, with the energy of the idle edge (the precharge) as its internal power
    clock_caps = caps["CLK"]
    lines += ["    pin (CLK) {", "      direction : input;", "      clock : true;",
              '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
              f"      capacitance : {number(mean(clock_caps) / 1000)};",
              f"      rise_capacitance : {number(mean(clock_caps[0::2]) / 1000)};",
              f"      fall_capacitance : {number(mean(clock_caps[1::2]) / 1000)};"]
    idle = idle_energy(result)
    active_edge, idle_edge = ("rise", "fall") if cell.form == "N" else ("fall", "rise")
    lines += ["      internal_power () {"]
    lines += table(f"{idle_edge}_power", "clock_power", [idle], 8)
    lines += table(f"{active_edge}_power", "clock_power", [[0.0] * len(idle)], 8)
    lines += ["      }", "    }"]

    # data pins with setup and hold against the active edge
    template = constraint_template(round(result["data_slew_ns"], 4))
    constraints = result["constraints_ns"]
    for rail in ("T", "F"):
        pin = f"{data}_{rail}"
        pin_caps = caps[pin]
        # on rail T a rise brings the value 1; on rail F it brings 0
        rise_value, fall_value = (1, 0) if rail == "T" else (0, 1)
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                  f"      capacitance : {number(mean(pin_caps) / 1000)};",
                  f"      rise_capacitance : {number(pin_caps[rise_value == 0] / 1000)};",
                  f"      fall_capacitance : {number(pin_caps[rise_value == 1] / 1000)};"]
        for kind in ("setup", "hold"):
            # a hold that lets rail T rise after the edge keeps the value 0 stored
            if kind == "setup":
                rise_key, fall_key = f"setup_{rise_value}", f"setup_{fall_value}"
            else:
                rise_key, fall_key = f"hold_{fall_value}", f"hold_{rise_value}"
            lines += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_{active};"]
            lines += table("rise_constraint", template, [[v] for v in constraints[rise_key]], 8)
            lines += table("fall_constraint", template, [[v] for v in constraints[fall_key]], 8)
            lines += ["      }"]
        lines += ["    }"]

    # outputs: IQ on rail T and IQN on rail F
    for rail, state in (("T", "IQ"), ("F", "IQN")):
        pin = f"{output}_{rail}"
        key = pin.lower()
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{state}";',
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";',
                  f"      max_capacitance : {number(cell.max_capacitance_ff / 1000)};",
                  "      timing () {", '        related_pin : "CLK";', f"        timing_type : {active}_edge;"]
        delay = delay_template(loads)
        lines += table("cell_rise", delay, grid(result, f"{key}_rise", "delay"), 8)
        lines += table("rise_transition", delay, grid(result, f"{key}_rise", "slew"), 8)
        lines += table("cell_fall", delay, grid(result, f"{key}_fall", "delay"), 8)
        lines += table("fall_transition", delay, grid(result, f"{key}_fall", "slew"), 8)
        lines += ["      }"]

        # energy of the active phase, less the load's C V2 where this rail charges it
        power = power_template(loads)
        lines += ["      internal_power () {", '        related_pin : "CLK";']
        lines += table("rise_power", power, grid(result, f"{key}_rise", "energy", 1e-3,
                                                 lambda e, c: e[0] - c * vdd * vdd), 8)
        lines += table("fall_power", power, grid(result, f"{key}_fall", "energy", 1e-3,
                                                 lambda e, c: e[0]), 8)
        lines += ["      }", "    }"]
    lines += ["  }"]
    return lines


def idle_energy(result):
    """Energy of the idle phase (the precharge) per CLK slew, in pJ, averaged over loads and arcs."""
    values = []
    for i in range(len(result["slews_ns"])):
        energies = [entry["energy"][1] for table in result["tables"].values()
                    for point, entry in table.items() if point.startswith(f"{i},")]
        values.append(mean(energies) * 1e-3)
    return values


def true_rails(function):
    """A function of the inputs written on their true rails (D becomes D_T)."""
    return re.sub(r"\b([A-Z]\w*)\b", r"\1_T", function)


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def write(corner, entries, path):
    """entries: (cell, result, area) for every cell of the library at this corner."""
    library = f"etsdr_{corner.name}"
    lines = header(corner, [result for _, result, _ in entries], library)
    for cell, result, area in entries:
        lines += cell_group(cell, result, area)
    lines += ["}"]
    path.write_text("\n".join(lines) + "\n")
    return path


# reading back

def group(text, kind, name=None):
    """Body of the first group `kind (name) { ... }` (any name when None), or None."""
    pattern = rf'\b{kind}\s*\(\s*"?{re.escape(name) if name is not None else "[^)]*?"}"?\s*\)\s*\{{'
    head = re.search(pattern, text)
    if not head:
        return None
    depth = 0
    for index in range(head.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[head.end():index]
    raise ValueError(f"unbalanced braces in the Liberty group {kind} ({name})")


def groups(text, kind):
    """Bodies of every group of a kind at any depth, in order."""
    found = []
    start = 0
    while True:
        head = re.compile(rf"\b{kind}\s*\([^)]*\)\s*\{{").search(text, start)
        if not head:
            return found
        body = group(text[head.start():], kind)
        found.append(body)
        start = head.end()


def attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text, re.MULTILINE)
    return match.group(1).strip() if match else None


def values(text, name):
    """Rows of the named table in a timing or power group, as lists of floats."""
    body = group(text, name)
    if body is None:
        return None
    match = re.search(r"values\s*\((.*?)\)\s*;", body, re.DOTALL)
    if not match:
        raise ValueError(f"table {name} has no values")
    return [[float(v) for v in quoted.split(",")] for quoted in re.findall(r'"([^"]*)"', match.group(1))]


def timing(cell_text, pin, timing_type):
    pin_text = group(cell_text, "pin", pin)
    if pin_text is None:
        raise ValueError(f"no pin {pin}")
    for body in groups(pin_text, "timing"):
        if attribute(body, "timing_type") == timing_type:
            return body
    raise ValueError(f"pin {pin} has no {timing_type} timing")

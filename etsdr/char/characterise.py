# Cell characterisation
import json
import time
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import SpiceError
from .session import Session
from .waves import WaveError, edge, level_at

# table indices: CLK transition (20% to 80%, ns) and output load (fF) by drive
SLEWS_NS = (0.02, 0.05, 0.1, 0.2, 0.4)
LOADS_FF = {
    1: (0.5, 1.0, 2.0, 3.5, 5.0),
    2: (1.0, 2.0, 4.0, 7.0, 10.0),
    4: (2.0, 4.0, 8.0, 14.0, 20.0),
}

# the datasheet's point and the point whose output slew drives a partner's constraints
NOMINAL_SLEW = 2
NOMINAL_LOAD = 2

# A straight ramp passes 20% to 80% in 0.6 of its length.
RAMP = 1 / 0.6

# Each clock phase lasts 2.5 ns, so the slowest evaluation at ss (about 1.3 ns) settles in it.
PHASE = 2.5e-9
FIRST_EDGE = 1e-9
STEP = 5e-12
MAXIMUM_STEP = 100e-12

# Bisection: a bracket of 3 ns in 12 halvings leaves 0.73 ps, and the narrow bracket around the figure of
# the neighbouring CLK transition, 0.32 ns in 9 halvings, 0.63 ps. The constraint is the passing end.
BISECTIONS = 12
SETUP_BRACKET = (-2.0e-9, 1.0e-9)
NARROW = 0.16e-9
NARROW_BISECTIONS = 9
HOLD_BRACKET = (-1.0e-9, 2.0e-9)

# data transition of the delay runs, whose inputs change in the middle of the idle phase
DATA_SLEW = 0.1e-9

# leakage: each state is held for 100 us, and the last 10% is averaged
LEAKAGE_HOLD = 100e-6
LEAKAGE_STEP = 2e-6

# Leakage currents are tens of pA, so their holds solve to 1 fA instead of the runs' usual 100 pA.
LEAKAGE_ABSTOL = 1e-15
ABSTOL = 1e-10                   # as in spice.OPTIONS

# an output is settled within 10% of the supply from its rail
SETTLED = 0.1


# Charges are read from meters that the simulator integrates itself, because a trapezoid sum over the
# written points of a gear run can be several percent off.
METERS = {"vvpwr": "mvdd", "vclk": "mclk", "vd_t": "mdt", "vd_f": "mdf"}
METER_FARADS = 1e-12


class CharError(RuntimeError):
    pass


def ramp(points, at, start_level, end_level, transition):
    """Append a straight ramp whose 50% point is `at` and whose 20-80% time is `transition`."""
    length = transition * RAMP
    points += [(at - length / 2, start_level), (at + length / 2, end_level)]


def pwl(points, stop):
    """A PWL source text, holding its last level to `stop`."""
    merged = [points[0]]
    for t, v in points[1:]:
        if t <= merged[-1][0]:
            raise CharError(f"PWL points out of order at {t * 1e9:.4f} ns")
        merged.append((t, v))
    merged.append((max(stop, merged[-1][0] + 1e-12), merged[-1][1]))
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in merged) + " ]"


class Characteriser:
    """Every table of one cell at one corner, from one ngspice session on its extracted netlist."""

    def __init__(self, cell, corner_name, folder, netlist_folder=None, log=print, header=None):
        self.cell = cell
        self.header = header
        self.corner = spice.corner(corner_name)
        self.vdd = self.corner.vdd
        self.folder = Path(folder)
        self.netlist_folder = netlist_folder
        self.log = log
        if len(cell.outputs) != 1 or len(cell.inputs) != 1:
            raise CharError(f"{cell.name}: the characteriser handles cells of one input pair and one "
                            "output pair so far")

        # active edge: rising for N-form, falling for P-form
        self.active_high = cell.form == "N"

    # deck

    def deck(self, which="cell"):
        """The deck of the cell under test, or of its partner latch alone."""
        idle = 0 if self.active_high else self.vdd
        lines = [f"* {self.cell.name} characterisation at {self.corner.name}" + (", partner" if which == "partner" else ""),
                 self.header or spice.header(self.corner.name), spice.OPTIONS]
        if which == "partner":
            lines += [
                spice.extracted(self.cell.partner, self.netlist_folder).read_text(),
                f"vpvpwr pvpwr 0 {self.vdd:g}",
                f"vpclk pclk 0 pwl(0 {self.vdd - idle:g} 1 {self.vdd - idle:g})",
                "vpd_t pd_t 0 pwl(0 0 1 0)",
                f"vpd_f pd_f 0 pwl(0 {self.vdd:g} 1 {self.vdd:g})",
                f"xpartner pd_t pd_f pclk pq_t pq_f pvpwr 0 {self.cell.partner}",
                "cpq_t pq_t 0 1f",
                "cpq_f pq_f 0 1f",
            ]
        else:
            lines += [
                spice.extracted(self.cell.name, self.netlist_folder).read_text(),
                f"vvpwr vpwr 0 {self.vdd:g}",
                f"vclk clk 0 pwl(0 {idle:g} 1 {idle:g})",
                "vd_t d_t 0 pwl(0 0 1 0)",
                f"vd_f d_f 0 pwl(0 {self.vdd:g} 1 {self.vdd:g})",
                f"xdut d_t d_f clk q_t q_f vpwr 0 {self.cell.name}",
                "cq_t q_t 0 1f",
                "cq_f q_f 0 1f",
                "* charge meters: each source's current integrated by the simulator into 1 pF",
                *[line for source, node in METERS.items() for line in (
                    f"f{node} {node} 0 {source} 1", f"c{node} {node} 0 1p", f"r{node} {node} 0 1e15")],
            ]
        return "\n".join(lines + [".end"]) + "\n"

    # stimulus

    def clock(self, edges, transition, source="vclk", active_high=None):
        """CLK points: `edges` active edges one period apart, with the inactive edge between them."""
        active_high = self.active_high if active_high is None else active_high
        idle, busy = (0.0, self.vdd) if active_high else (self.vdd, 0.0)
        points = [(0.0, idle)]
        times = []
        for k in range(edges):
            at = FIRST_EDGE + 2 * PHASE * k
            ramp(points, at, idle, busy, transition)
            ramp(points, at + PHASE, busy, idle, transition)
            times.append(at)
        return points, times

    def data_points(self, values, changes, transition):
        """D_T and D_F points: value[0] from the start, then value[k] swapped in at changes[k - 1]."""
        rail_t = [(0.0, self.vdd * values[0])]
        rail_f = [(0.0, self.vdd * (1 - values[0]))]
        for value, previous, at in zip(values[1:], values[:-1], changes):
            if value == previous:
                continue
            ramp(rail_t, at, self.vdd * previous, self.vdd * value, transition)
            ramp(rail_f, at, self.vdd * (1 - previous), self.vdd * (1 - value), transition)
        return rail_t, rail_f

    def apply(self, session, clock, rail_t, rail_f, loads, stop, prefix=""):
        session.command("\n".join([
            f"alter @v{prefix}clk[pwl] = {pwl(clock, stop)}",
            f"alter @v{prefix}d_t[pwl] = {pwl(rail_t, stop)}",
            f"alter @v{prefix}d_f[pwl] = {pwl(rail_f, stop)}",
            f"alter c{prefix}q_t = {loads[0] * 1e-15:.6e}",
            f"alter c{prefix}q_f = {loads[1] * 1e-15:.6e}",
        ]))

    # runs

    def arc_run(self, session, transition, loads, values=(0, 1, 0)):
        """Three active edges storing `values`; returns the waveforms and the edge times."""
        clock, edges = self.clock(3, transition)
        changes = [at - PHASE / 2 for at in edges[1:]]
        rail_t, rail_f = self.data_points(list(values), changes, DATA_SLEW)
        stop = edges[-1] + 2 * PHASE + 0.05e-9
        self.apply(session, clock, rail_t, rail_f, loads, stop)
        t, (clk, q_t, q_f, q_vdd, q_clk, q_dt, q_df) = session.transient(
            STEP, stop, ["v(clk)", "v(q_t)", "v(q_f)", "v(mvdd)", "v(mclk)", "v(mdt)", "v(mdf)"],
            MAXIMUM_STEP)
        return {"t": t, "clk": clk, "q_t": q_t, "q_f": q_f, "q_vdd": q_vdd, "q_clk": q_clk,
                "q_dt": q_dt, "q_df": q_df, "edges": edges, "changes": changes}

    def arcs(self, session, transition, load):
        """Delay, slew and energy of every output edge at one table point, slowest side load kept."""
        minimum = LOADS_FF[self.cell.drive][0]
        found = {}
        for rail, other in (("q_t", "q_f"), ("q_f", "q_t")):
            for side in (minimum, 0.0):
                loads = (load, side) if rail == "q_t" else (side, load)
                run = self.arc_run(session, transition, loads)
                for index, rising in self.arc_edges(rail):
                    at = run["edges"][index]
                    try:
                        middle, slew = edge(run["t"], run[rail], self.vdd, rising,
                                            at - transition * RAMP / 2, at + PHASE)
                    except WaveError as error:
                        raise CharError(f"{self.cell.name} {self.corner.name}: {rail} "
                                        f"{'rise' if rising else 'fall'} at CLK {transition * 1e9:g} ns, "
                                        f"{load:g} fF: {error}") from None
                    delay = middle - at
                    energy = self.phase_energy(run, index, transition)
                    key = (rail, "rise" if rising else "fall")
                    previous = found.get(key)
                    if previous is None or delay > previous["delay"]:
                        found[key] = {"delay": delay, "slew": slew, "energy": energy, "side_ff": side}
        return found

    def arc_edges(self, rail):
        """(edge index, rising) of the output edges of a 0, 1, 0 run on one rail."""
        true_rail = rail == "q_t"
        # the value 1 is stored at the second edge and 0 at the third
        return [(1, true_rail), (2, not true_rail)]

    def phase_energy(self, run, index, transition):
        """Energy drawn from VPWR in the active and in the idle phase that follow one active edge."""
        start = run["edges"][index] - transition * RAMP / 2
        middle = start + PHASE
        active = self.vdd * metered(run, "q_vdd", start, middle)
        idle = self.vdd * metered(run, "q_vdd", middle, middle + PHASE)
        return (active, idle)

    def cycle_energy(self, run, index):
        """Energy drawn from VPWR in the period around one active edge, from mid idle phase to mid idle phase."""
        start = run["edges"][index] - 0.5 * PHASE
        stop = start + 2 * PHASE
        return self.vdd * metered(run, "q_vdd", start, stop)

    def stores(self, run, value, start, check):
        """The cell stores `value`: each output ends within 10% of its rail, having crossed half the
        supply at most once after `start`, so a glitch towards the old value counts as a failure."""
        limit = SETTLED * self.vdd
        for rail, want_high in (("q_t", value == 1), ("q_f", value == 0)):
            t, wave = run["t"], run[rail]
            final = level_at(t, wave, check)
            if (final < self.vdd - limit) if want_high else (final > limit):
                return False
            window = (t >= start) & (t <= check)
            above = wave[window] > 0.5 * self.vdd
            if np.count_nonzero(above[1:] != above[:-1]) > 1:
                return False
        return True

    def constraint_run(self, session, kind, value, transition, offset, data_transition):
        """One run of a setup or hold search; True when the cell stores `value` at the second edge."""
        # the lightest load lets the old value's evaluation get furthest before the new data arrives
        clock, edges = self.clock(2, transition)
        load = LOADS_FF[self.cell.drive][0]
        if kind == "setup":
            # the opposite value is stored first, and the new value arrives `offset` before the edge
            values, changes = [1 - value, value], [edges[1] - offset]
        else:
            # the value arrives early in the idle phase and leaves `offset` after the edge
            values = [1 - value, value, 1 - value]
            changes = [edges[1] - PHASE + 0.4e-9, edges[1] + offset]
        rail_t, rail_f = self.data_points(values, changes, data_transition)
        check = edges[1] + PHASE - 0.05e-9
        stop = check + 0.02e-9
        self.apply(session, clock, rail_t, rail_f, (load, load), stop)
        t, (q_t, q_f) = session.transient(STEP, stop, ["v(q_t)", "v(q_f)"], MAXIMUM_STEP)
        start = edges[1] - transition * RAMP / 2
        return self.stores({"t": t, "q_t": q_t, "q_f": q_f}, value, start, check)

    def constraint(self, session, kind, value, transition, data_transition, around=None):
        """Least setup (or hold) at which the cell still stores `value`, by bisection.

        With `around` (the figure at the neighbouring CLK transition) the search starts in a narrow
        bracket and falls back to the whole one when the boundary lies outside it."""
        where = (f"{self.cell.name} {self.corner.name}: {kind} of value {value} at CLK "
                 f"{transition * 1e9:g} ns")
        if around is not None:
            low, high = around - NARROW, around + NARROW
            if (self.constraint_run(session, kind, value, transition, high, data_transition)
                    and not self.constraint_run(session, kind, value, transition, low, data_transition)):
                return self.bisect(session, kind, value, transition, data_transition, low, high,
                                   NARROW_BISECTIONS)
        low, high = SETUP_BRACKET if kind == "setup" else HOLD_BRACKET
        if not self.constraint_run(session, kind, value, transition, high, data_transition):
            raise CharError(f"{where}: the cell does not store the value at {high * 1e12:.0f} ps")
        if self.constraint_run(session, kind, value, transition, low, data_transition):
            raise CharError(f"{where}: the cell stores the value even at {low * 1e12:.0f} ps, so the "
                            "search has no boundary")
        return self.bisect(session, kind, value, transition, data_transition, low, high, BISECTIONS)

    def bisect(self, session, kind, value, transition, data_transition, low, high, count):
        for _ in range(count):
            middle = (low + high) / 2
            if self.constraint_run(session, kind, value, transition, middle, data_transition):
                high = middle
            else:
                low = middle
        return high

    def partner_slew(self, session):
        """Mean 20-80% output transition of the partner latch at the nominal point."""
        transition = SLEWS_NS[NOMINAL_SLEW] * 1e-9
        load = LOADS_FF[1][NOMINAL_LOAD]
        clock, edges = self.clock(3, transition, active_high=not self.active_high)
        changes = [at - PHASE / 2 for at in edges[1:]]
        rail_t, rail_f = self.data_points([0, 1, 0], changes, DATA_SLEW)
        stop = edges[-1] + PHASE - 0.05e-9
        self.apply(session, clock, rail_t, rail_f, (load, load), stop, prefix="p")
        t, (q_t, q_f) = session.transient(STEP, stop, ["v(pq_t)", "v(pq_f)"], MAXIMUM_STEP)
        slews = []
        for wave, rising in ((q_t, True), (q_t, False), (q_f, False), (q_f, True)):
            index = 1 if (rising == (wave is q_t)) else 2
            at = edges[index]
            try:
                slews.append(edge(t, wave, self.vdd, rising, at - 0.2e-9, at + PHASE)[1])
            except WaveError as error:
                raise CharError(f"{self.cell.partner} at {self.corner.name}: {error}") from None

        return float(np.mean(slews))

    def pin_capacitance(self, run):
        """Charge over swing of D_T, D_F and CLK, each edge of a 0, 1, 0 run apart."""
        t = run["t"]
        found = {}
        half = DATA_SLEW * RAMP / 2
        for pin, meter in (("D_T", "q_dt"), ("D_F", "q_df")):
            caps = []
            for at in run["changes"]:
                caps.append(abs(metered(run, meter, at - half, at + half + 0.05e-9)) / self.vdd * 1e15)
            found[pin] = caps
        clock = []
        for at in run["edges"]:
            for edge_at in (at, at + PHASE):
                if edge_at + 0.9e-9 > t[-1]:
                    continue
                clock.append(abs(metered(run, "q_clk", edge_at - 0.3e-9, edge_at + 0.9e-9)) / self.vdd
                             * 1e15)
        found["CLK"] = clock
        return found

    def leakage(self, session):
        """Power from every source in nW, for each CLK level and stored value, after a long hold.

        The DC operating point of a dynamic cell can land in a state that no clocking reaches, so each
        state is set by clocking the value in and then held until the cell has settled."""
        found = {}
        load = LOADS_FF[self.cell.drive][NOMINAL_LOAD]
        transition = SLEWS_NS[NOMINAL_SLEW] * 1e-9
        for active in (True, False):
            for value in (0, 1):
                clock, edges = self.clock(2, transition)
                if active:
                    # stop before the idle edge of the second cycle, so CLK stays at its active level
                    clock = clock[:-2]
                changes = [edges[1] - PHASE / 2]
                rail_t, rail_f = self.data_points([1 - value, value], changes, DATA_SLEW)
                self.apply(session, clock, rail_t, rail_f, (load, load), LEAKAGE_HOLD)
                session.command(f"option abstol={LEAKAGE_ABSTOL:g}")
                t, (clk, i_vdd, i_clk, i_dt, i_df) = session.transient(
                    STEP, LEAKAGE_HOLD, ["v(clk)", "i(vvpwr)", "i(vclk)", "i(vd_t)", "i(vd_f)"], LEAKAGE_STEP)
                session.command(f"option abstol={ABSTOL:g}")
                window = t > 0.9 * LEAKAGE_HOLD
                if np.count_nonzero(window) < 2:
                    raise CharError(f"{self.cell.name} {self.corner.name}: too few points in the leakage hold")
                level = float(clk[-1])
                power = -(self.vdd * i_vdd + level * i_clk + self.vdd * value * i_dt
                          + self.vdd * (1 - value) * i_df)
                clock_level = int(level > self.vdd / 2)
                found[f"clk{clock_level}_d{value}"] = float(np.mean(power[window])) * 1e9
        return found

    def run(self):
        started = time.monotonic()
        name = f"{self.cell.name} {self.corner.name}"
        self.log(f"{name}: loading models and netlists")
        # The partner is a circuit of its own in the same session, so the cell's runs do not carry it.
        with Session(self.deck("partner"), self.folder, "partner") as session:
            data_transition = self.partner_slew(session)
            session.load(self.deck("cell"), "char")
            self.log(f"{name}: data slew {data_transition * 1e12:.1f} ps from {self.cell.partner}")

            # delay, slew and energy tables
            loads = LOADS_FF[self.cell.drive]
            tables = {}
            for i, slew in enumerate(SLEWS_NS):
                for j, load in enumerate(loads):
                    found = self.arcs(session, slew * 1e-9, load)
                    for key, entry in found.items():
                        tables.setdefault(f"{key[0]}_{key[1]}", {})[f"{i},{j}"] = entry
                self.log(f"{name}: arcs at CLK {slew:g} ns done ({session.transients} transients)")

            # pin capacitance and leakage at the nominal point
            nominal = self.arc_run(session, SLEWS_NS[NOMINAL_SLEW] * 1e-9, (loads[NOMINAL_LOAD],) * 2)
            capacitance = self.pin_capacitance(nominal)
            leakage = self.leakage(session)
            cycle_energy = [self.cycle_energy(nominal, k) for k in (1, 2)]

            # setup and hold, for each stored value
            constraints = {}
            for kind in ("setup", "hold"):
                for value in (0, 1):
                    row = []
                    for slew in SLEWS_NS:
                        around = row[-1] if row else None
                        row.append(self.constraint(session, kind, value, slew * 1e-9, data_transition, around))
                    constraints[f"{kind}_{value}"] = row
                    self.log(f"{name}: {kind} of value {value} done ({session.transients} transients)")
            transients = session.transients

        seconds = time.monotonic() - started
        self.log(f"{name}: {transients} transients in {seconds:.0f} s")
        return {
            "cell": self.cell.name,
            "corner": self.corner.name,
            "vdd": self.vdd,
            "temp": self.corner.temp,
            "form": self.cell.form,
            "slews_ns": list(SLEWS_NS),
            "loads_ff": list(loads),
            "nominal": [NOMINAL_SLEW, NOMINAL_LOAD],
            "data_slew_ns": data_transition * 1e9,
            "tables": {key: {point: {k: (v * 1e9 if k in ("delay", "slew") else
                                         [e * 1e15 for e in v] if k == "energy" else v)
                                     for k, v in entry.items()}
                             for point, entry in table.items()}
                       for key, table in tables.items()},
            "capacitance_ff": capacitance,
            "leakage_nw": leakage,
            "cycle_energy_fj": [e * 1e15 for e in cycle_energy],
            "constraints_ns": {key: [v * 1e9 for v in row] for key, row in constraints.items()},
            "transients": transients,
            "seconds": round(seconds, 1),
        }


def metered(run, meter, start, stop):
    """Charge in coulombs drawn from a source between two times, read from its meter."""
    t = run["t"]
    return (level_at(t, run[meter], stop) - level_at(t, run[meter], start)) * METER_FARADS


def characterise(cell, corner_name, out_dir, netlist_folder=None, log=print):
    """Characterise one cell at one corner into out_dir/char/CELL/CORNER/result.json."""
    folder = Path(out_dir) / "char" / cell.name / corner_name
    try:
        result = Characteriser(cell, corner_name, folder, netlist_folder, log).run()
    except (SpiceError, WaveError) as error:
        raise CharError(f"{cell.name} {corner_name}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result

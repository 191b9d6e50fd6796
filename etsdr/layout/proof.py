# Proof filter of the router's grid
import time
from collections import defaultdict
from dataclasses import dataclass

from ortools.sat.python import cp_model

from .draw import prepare
from .router import Router

LIMIT = 5.0                    # deterministic time of one proof, in s
SEED = 1
POINTS = ("node", "pad", "access")


@dataclass
class Proof:
    verdict: str               # unroutable, undecided or feasible
    deterministic_time: float
    seconds: float
    variables: int
    constraints: int

    def describe(self):
        size = f"{self.deterministic_time:.2f} s of deterministic time, {self.variables} variables"
        if self.verdict == "unroutable":
            return f"unroutable (proven in {size})"
        if self.verdict == "feasible":
            return f"feasible (the model has a solution, found in {size})"
        return f"undecided (no proof in {size})"


class Relaxation:
    """The router's grid as a CP-SAT model. Every routing that the router accepts is a solution, so a
    model without a solution proves that the router can't route the placement."""

    def __init__(self, grid, router):
        self.grid = grid
        self.router = router
        self.cell = router.cell
        self.model = cp_model.CpModel()
        self.literals = []
        self.x = {}                        # (unit, net) -> literal number
        self.held = defaultdict(list)      # unit -> literal numbers of the nets that may hold it
        self.clauses = set()
        self.empty = []                    # goals that no unit can reach
        self.blocked_fixed = []            # fixed units that their net may not hold

        self._pair_nets()
        self._variables()
        self._units()
        self._clashes()
        self._contacts()
        self._links()
        for clause in sorted(self.clauses):
            self.model.add_bool_or([self.literal(number) for number in clause])
        self._flows()
        self._fixed()

    # literals
    def literal(self, number):
        """A literal from its signed number: k + 1 for literal k and -(k + 1) for its negation."""
        variable = self.literals[abs(number) - 1]
        return variable if number > 0 else ~variable

    def new_literal(self):
        self.literals.append(self.model.new_bool_var(""))
        return len(self.literals)

    def clause(self, *numbers):
        self.clauses.add(tuple(sorted(set(numbers))))

    def variable(self, u, net):
        """The literal of net on unit u, or None where the net can never be there."""
        number = self.x.get((u, net))
        return None if number is None else self.literal(number)

    def _pair_nets(self):
        """Nets whose route the router turns into the route of their image, and the goals that each
        route must join."""
        router, cell = self.router, self.cell
        goals = router.goals

        def extra(net):
            return any(goal.extra for goal in goals.get(net, ()))

        self.partner = {}
        self.below = set()
        self.joins = {}
        for net, mode in router.groups():
            image = cell.image(net)
            if mode not in ("pair", "self") or extra(net) or extra(image):
                continue
            paired = goals[net]
            self.partner[net] = image
            self.partner[image] = net

            # the image's route is the turned route, so the first net's flow covers both
            self.joins[net] = paired
            if mode == "pair" and not any(goal.upper for goal in paired if goal.kind != "access"):
                self.below.add(net)

        # the goals of devices without a twin are joined to the net's route later, and are left out
        for net in sorted(goals):
            paired = [goal for goal in goals[net] if not goal.extra]
            if net not in self.partner and paired:
                self.joins[net] = paired

    def _variables(self):
        grid, router = self.grid, self.router
        nets = sorted(router.goals)
        middle = grid.middle

        def may_hold(u, net):
            unit = grid.units[u]
            if unit.kind == "pad" and unit.net != net:
                return False
            blocked = router.blocked[u]
            return not blocked or (len(blocked) == 1 and net in blocked)

        # a pair whose goals all lie below the centre line is routed there, and its image above it
        def in_half(u, net):
            level = grid.units[u].key[1]
            if net in self.below:
                return level < middle
            image = self.partner.get(net)
            if image in self.below and image != net:
                return level > middle
            return True

        for u in range(grid.routable):
            for net in nets:
                if (u, net) in self.x or not may_hold(u, net) or not in_half(u, net):
                    continue
                image = self.partner.get(net)
                if image is None:
                    self.x[(u, net)] = self.new_literal()
                    continue
                v = grid.turn(u)
                if v is None or not may_hold(v, image) or not in_half(v, image):
                    continue

                # a unit next to its own turn can't carry one net of a pair
                if image != net and router.own_image_near[u]:
                    continue
                self.x[(u, net)] = self.x[(v, image)] = self.new_literal()
        for (u, net), number in self.x.items():
            self.held[u].append(number)

    def _units(self):
        """At most one net on a unit, and a literal for a unit in use. Turned units with the same
        literals share one."""
        self.used = {}
        made = {}
        for u, numbers in self.held.items():
            key = frozenset(numbers)
            if len(key) == 1:
                self.used[u] = numbers[0]
                continue
            if key not in made:
                made[key] = self.new_literal()
                self.model.add(self.literal(made[key]) == sum(self.literal(n) for n in sorted(key)))
            self.used[u] = made[key]

    def _clashes(self):
        """Units too close to each other hold no two different nets: if u holds net n and v is in
        use, v holds n as well."""
        grid, x = self.grid, self.x
        nets = {u: [net for net in self.router.goals if (u, net) in x] for u in self.held}
        for u in self.held:
            for v in grid.close[u]:
                if v <= u or v not in self.held:
                    continue
                a, b = (u, v) if len(nets[u]) <= len(nets[v]) else (v, u)
                for net in nets[a]:
                    same = x.get((b, net))
                    if same is None:
                        self.clause(-x[(a, net)], -self.used[b])
                    else:
                        self.clause(-x[(a, net)], -self.used[b], same)

    def _contacts(self):
        """Contacts too near each other are never both in use, as the router's crowd of each unit
        gives them: vias, gate contacts and pin contacts, but a pin contact and the contact at its own
        grid node."""
        grid = self.grid
        for u in self.held:
            for v in grid.crowd[u]:
                if v > u and v in self.held:
                    self.clause(-self.used[u], -self.used[v])

    def _links(self):
        """An edge or via in use joins two points of its own net."""
        grid, x = self.grid, self.x
        ends = {}
        for u in range(grid.routable):
            if grid.units[u].kind == "node":
                for link, v, _ in grid._all_moves(u):
                    if link is not None:
                        ends[link] = (u, v)
        for (link, net), number in self.x.items():
            if link not in ends:
                continue
            for end in ends[link]:
                other = x.get((end, net))
                if other is None:
                    self.clause(-number)
                else:
                    self.clause(-number, other)

    def _flows(self):
        """A flow from a root goal to every other goal of each net, over points in use of that net. A
        goal's units are joined by its strip or poly, so flow may pass through a goal; the pin access
        places are not joined and only take flow."""
        grid, model = self.grid, self.model
        for net, goals in sorted(self.joins.items()):
            places = [[u for u in sorted(goal.units) if (u, net) in self.x] for goal in goals]
            for goal, units in zip(goals, places):
                if not units:
                    self.empty.append((net, goal.kind))
                model.add_bool_or([self.variable(u, net) for u in units])
            if len(goals) == 1 or not all(places):
                continue
            points = [u for u in self.held if grid.units[u].kind in POINTS and (u, net) in self.x]
            self._line_cuts(net, goals, places, points)

            # the root is the smallest goal that flow may leave
            joined = [i for i, goal in enumerate(goals) if goal.kind != "access"]
            root = min(joined or range(len(goals)), key=lambda i: (len(places[i]), i))
            most = len(goals) - 1
            inflow, outflow, carried = defaultdict(list), defaultdict(list), defaultdict(list)

            def arc(a, b):
                flow = model.new_int_var(0, most, "")
                outflow[a].append(flow)
                inflow[b].append(flow)
                return flow

            # steps between points, through an edge, a via or directly
            for u in points:
                for link, v in grid.moves(u, net):
                    if (v, net) in self.x and (link is None or (link, net) in self.x):
                        flow = arc(u, v)
                        if link is not None:
                            carried[link].append(flow)

            # goal hubs
            for i, (goal, units) in enumerate(zip(goals, places)):
                hub = ("hub", i)
                for u in units:
                    arc(u, hub)
                    if goal.kind != "access":
                        arc(hub, u)
                model.add(sum(inflow[hub]) - sum(outflow[hub]) == (-most if i == root else 1))

            # capacity of the points and links in use
            for u in points:
                model.add(sum(inflow[u]) == sum(outflow[u]))
                model.add(sum(inflow[u]) <= most * self.variable(u, net))
            for link, flows in carried.items():
                model.add(sum(flows) <= most * self.variable(link, net))

    def _fixed(self):
        """The units of a kept frame hold their own nets; one that its net may not hold makes the
        model infeasible."""
        for net, units in sorted(self.router.fixed.items()):
            for u in sorted(units):
                literal = self.variable(u, net)
                if literal is None:
                    self.blocked_fixed.append((u, net))
                    self.model.add_bool_or([])
                else:
                    self.model.add(literal == 1)

    def _line_cuts(self, net, goals, places, points):
        """A net with goals wholly on both sides of a row or column, and none reaching across it, holds
        a point on that row or column, because every step moves by one row or column at most. A jumper
        half steps from the gate-contact band to the centre line, so the rows between them are cut only
        where the net may hold no jumper."""
        grid = self.grid
        leaps = set()
        for u in range(grid.routable):
            unit = grid.units[u]
            if unit.kind == "jumper" and (u, net) in self.x:
                low, high = sorted((unit.key[1], grid.middle))
                leaps.update(range(low + 1, high))
        for axis in (0, 1):
            spans = []
            for goal, units in zip(goals, places):
                if goal.kind != "access":
                    values = [grid.units[u].key[axis] for u in units]
                    spans.append((min(values), max(values)))
            if not spans:
                continue
            lines = defaultdict(list)
            for u in points:
                lines[grid.units[u].key[axis]].append(u)
            for line in range(min(high for _, high in spans) + 1, max(low for low, _ in spans)):
                if axis == 1 and line in leaps:
                    continue
                if not any(low < line < high for low, high in spans):
                    self.model.add_bool_or([self.variable(u, net) for u in lines[line]])

    def solve(self, limit=LIMIT):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit

        # probing in presolve costs more deterministic time than it saves on this model
        solver.parameters.cp_model_probing_level = 0
        status = solver.solve(self.model)
        if status == cp_model.MODEL_INVALID:
            raise ValueError(f"{self.cell.name}: invalid proof model: {self.model.validate()}")
        verdict = {cp_model.INFEASIBLE: "unroutable", cp_model.FEASIBLE: "feasible",
                   cp_model.OPTIMAL: "feasible"}.get(status, "undecided")
        return verdict, solver.deterministic_time


def prove_grid(grid, router, limit=LIMIT, log=None):
    start = time.perf_counter()
    relaxation = Relaxation(grid, router)
    proto = relaxation.model.proto
    variables, constraints = len(proto.variables), len(proto.constraints)
    if log:
        log(f"{router.cell.name}: proof model of {variables} variables and {constraints} constraints, "
            f"built in {time.perf_counter() - start:.1f} s")
        for net, kind in relaxation.empty:
            log(f"{router.cell.name}: no unit may hold a {kind} goal of {net}")
    verdict, deterministic_time = relaxation.solve(limit)
    proof = Proof(verdict, deterministic_time, time.perf_counter() - start, variables, constraints)
    if log:
        log(f"{router.cell.name}: {proof.describe()}")
    return proof


def prove(cell, limit=LIMIT, log=None):
    """Prove a cell's placement as draw.route would route it. A placement that draw.prepare refuses (no
    way across the centre line) raises its RoutingError before any model is built."""
    prepared = prepare(cell)
    return prove_grid(prepared.grid, Router(prepared.grid, prepared.shapes), limit, log)

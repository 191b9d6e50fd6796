# Rules of a dual-rail block
from collections import defaultdict
from dataclasses import dataclass

CLOCK = "CLK"
NAND = "sky130_fd_sc_hd__nand2_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


@dataclass(frozen=True)
class Master:
    inputs: tuple
    clocks: tuple
    outputs: tuple
    form: str = None

    @property
    def pins(self):
        return self.inputs + self.clocks + self.outputs


# kit cells that a block may hold, with their signal pins
KIT = {
    NAND: Master(("A", "B"), (), ("Y",)),
    FLOP: Master(("D",), ("CLK",), ("Q",)),
}


def etsdr_master(cell):
    return Master(tuple(f"{port}_{rail}" for port in cell.inputs for rail in "TF"), (CLOCK,),
                  tuple(f"{port}_{rail}" for port in cell.outputs for rail in "TF"), cell.form)


def rail_base(name):
    """'D_T' -> 'D', or None for a name that is not one rail of a pair."""
    base, _, rail = name.rpartition("_")
    return base if base and rail in ("T", "F") else None


def faults(netlist, drawn):
    """Every way the netlist breaks the block rules, as sentences; none for a good netlist."""
    library = {cell.name: etsdr_master(cell) for cell in drawn}
    found = []
    if CLOCK not in netlist.inputs:
        found.append(f"there is no input port {CLOCK}")

    # look up masters and pins
    masters = {}
    for instance in netlist.instances:
        master = library.get(instance.master) or KIT.get(instance.master)
        if master is None:
            found.append(f"{instance.name} is a {instance.master}, which is neither a drawn cell nor a kit "
                         f"cell of the block")
            continue
        masters[instance.name] = master
        for pin in sorted(set(instance.pins) - set(master.pins)):
            found.append(f"{instance.name} ({instance.master}) has no pin {pin}")
        for pin in master.pins:
            if pin not in instance.pins:
                found.append(f"{instance.name} ({instance.master}) leaves {pin} unconnected")

    # collect drivers and loads
    drivers = defaultdict(list)
    loads = defaultdict(list)
    for port in netlist.inputs:
        drivers[port].append((None, port))
    for port in netlist.outputs:
        loads[port].append((None, port))
    for instance in netlist.instances:
        master = masters.get(instance.name)
        if master is None:
            continue
        for pin, net in instance.pins.items():
            if pin in master.outputs:
                drivers[net].append((instance, pin))
            elif pin in master.inputs + master.clocks:
                loads[net].append((instance, pin))

    def where(end):
        instance, pin = end
        return f"port {pin}" if instance is None else f"{instance.name}.{pin}"

    for net in sorted(set(drivers) | set(loads)):
        if len(drivers[net]) > 1:
            found.append(f"net {net} has {len(drivers[net])} drivers: "
                         + ", ".join(where(end) for end in drivers[net]))
    for port in netlist.outputs:
        if not drivers[port]:
            found.append(f"output port {port} is not driven")
    for port in netlist.inputs:
        if not loads[port]:
            found.append(f"input port {port} is not loaded")

    # check inputs, outputs and the clock
    for instance in netlist.instances:
        master = masters.get(instance.name)
        if master is None:
            continue
        for pin in master.inputs + master.clocks:
            net = instance.pins.get(pin)
            if net is not None and not drivers[net]:
                found.append(f"{instance.name}.{pin} is not driven (net {net})")
        for pin in master.outputs:
            net = instance.pins.get(pin)
            if net is not None and not loads[net]:
                found.append(f"{instance.name}.{pin} is neither loaded nor a port (net {net})")
        for pin in master.clocks:
            if instance.pins.get(pin, CLOCK) != CLOCK:
                found.append(f"{instance.name}.{pin} is on {instance.pins[pin]}, not on the shared clock {CLOCK}")
        for pin in master.inputs:
            if instance.pins.get(pin) == CLOCK:
                found.append(f"{instance.name}.{pin} is a data input on the clock {CLOCK}")

        # check for tied inputs
        nets = defaultdict(list)
        for pin in master.inputs:
            if pin in instance.pins:
                nets[instance.pins[pin]].append(pin)
        for net, pins in nets.items():
            if len(pins) > 1:
                found.append(f"{instance.name} has {' and '.join(pins)} tied on {net}")

    # check forms and pairs of etsdr inputs
    def source(net):
        ends = drivers.get(net) or []
        return ends[0] if len(ends) == 1 else None

    for instance in netlist.instances:
        master = masters.get(instance.name)
        if master is None or master.form is None:
            continue
        for pin in master.inputs:
            end = source(instance.pins.get(pin))
            if end is None or end[0] is None:
                continue
            driver = end[0]
            form = masters[driver.name].form
            if form is None:
                found.append(f"{instance.name}.{pin} is fed by the kit cell {driver.name}")
            elif form == master.form:
                found.append(f"{instance.name} ({instance.master}, {master.form} form) is fed on {pin} by "
                             f"{driver.name} ({driver.master}) of its own form")
        for base in dict.fromkeys(rail_base(pin) for pin in master.inputs):
            true_end = source(instance.pins.get(f"{base}_T"))
            false_end = source(instance.pins.get(f"{base}_F"))
            if true_end is None or false_end is None:
                continue
            (true_driver, true_pin), (false_driver, false_pin) = true_end, false_end
            if not (true_driver is false_driver and true_pin != false_pin
                    and rail_base(true_pin) is not None and rail_base(true_pin) == rail_base(false_pin)):
                found.append(f"{instance.name}.{base}_T and {base}_F do not come from one pair "
                             f"({where(true_end)} and {where(false_end)})")

    # check that every drawn cell is used
    used = {instance.master for instance in netlist.instances}
    for name in library:
        if name not in used:
            found.append(f"{name} is drawn but not in {netlist.name}")
    return found

# Dual-rail nets of a routed block
from collections import defaultdict

from .rules import CLOCK

PORT = ""


def connections(netlist):
    """(net, instance, master, pin) rows of a netlist; a port has an empty instance and master."""
    rows = [(port, PORT, PORT, port) for port in netlist.inputs + netlist.outputs]
    for instance in netlist.instances:
        rows += [(net, instance.name, instance.master, pin) for pin, net in instance.pins.items()]
    return rows


def describe(member):
    instance, master, pin = member
    return f"port {pin}" if instance == PORT else f"{instance}.{pin} ({master})"


def faults(written, final, etsdr):
    """Dual-rail nets of the final database that differ from the written netlist.

    A dual-rail net is one on a data pin (any pin but CLK) of a cell named in etsdr. In both lists it
    must hold the same pins and ports, so a buffer on one rail, a load moved behind one or a kit cell
    that the netlist does not put there is a fault. Kit loads that the netlist itself places on a rail
    are kept."""
    def index(rows):
        members = defaultdict(set)
        net_of = {}
        for net, instance, master, pin in rows:
            members[net].add((instance, master, pin))
            if master in etsdr and pin != CLOCK:
                net_of[(instance, pin)] = net
        return members, net_of

    written_members, written_pins = index(written)
    final_members, final_pins = index(final)
    found = []
    seen = set()
    for key in sorted(set(written_pins) | set(final_pins)):
        instance, pin = key
        if key not in final_pins:
            found.append(f"{instance}.{pin} of the netlist is not in the database")
            continue
        if key not in written_pins:
            found.append(f"{instance}.{pin} in the database is not in the netlist")
            continue
        net = final_pins[key]
        if net in seen:
            continue
        seen.add(net)
        extra = final_members[net] - written_members[written_pins[key]]
        missing = written_members[written_pins[key]] - final_members[net]
        if extra or missing:
            parts = []
            if extra:
                parts.append("holds " + ", ".join(map(describe, sorted(extra))))
            if missing:
                parts.append("lost " + ", ".join(map(describe, sorted(missing))))
            found.append(f"net {net} (on {instance}.{pin}) " + " and ".join(parts))
    return found

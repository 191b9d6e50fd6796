# Device lists
from dataclasses import dataclass, replace

from .tech import NFET, PFET, LENGTH

RAILS = ("T", "F")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = LENGTH

    @property
    def model(self):
        return NFET if self.kind == "n" else PFET

    @property
    def body(self):
        return "VGND" if self.kind == "n" else "VPWR"

    def nets(self):
        return (self.drain, self.gate, self.source)


def other(rail):
    return "F" if rail == "T" else "T"


def swap_net(net):
    """Exchange the rail suffix of a net or device name."""
    if net.endswith("_T"):
        return net[:-2] + "_F"
    if net.endswith("_F"):
        return net[:-2] + "_T"
    return net


def mirrored(device):
    return replace(device, name=swap_net(device.name), drain=swap_net(device.drain),
                   gate=swap_net(device.gate), source=swap_net(device.source))


def nform_frame(out, sizes):
    """Precharge, feet, output stage, keepers and interlock of an N-form cell.

    The rail's network runs from X_r down to tail_r and comes from the cell. The hold device keeps the
    foot on once X_r has fallen; it is gated from X_r through an inverter, because the output still
    holds the previous value when the evaluation starts. The X keeper takes the same inverter and is
    cut by EN, so it never fights the network. The output keeps its low level through an nfet gated by
    the other output; it has no pull-up keeper, because one of minimum length fights the reset."""
    devices = []
    for rail in RAILS:
        o = other(rail)
        x, y, yo = f"X_{rail}", f"{out}_{rail}", f"{out}_{o}"
        tail, mid, stack = f"tail_{rail}", f"mid_{rail}", f"stack_{rail}"
        devices += [
            Device(f"pre_{rail}", "p", x, "CLK", "VPWR", sizes["pre"]),
            Device(f"foot_{rail}", "n", tail, "CLK", mid, sizes["foot"]),
            Device(f"en_{rail}", "n", mid, "EN", "VGND", sizes["en"]),
            Device(f"hold_{rail}", "n", mid, f"h_{rail}", "VGND", sizes["hold"]),
            Device(f"hinvp_{rail}", "p", f"h_{rail}", x, "VPWR", sizes["hinv"]),
            Device(f"hinvn_{rail}", "n", f"h_{rail}", x, "VGND", sizes["hinv"]),
            Device(f"up_{rail}", "p", y, x, "VPWR", sizes["up"]),
            Device(f"down_{rail}", "n", y, x, stack, sizes["down"]),
            Device(f"clk_{rail}", "n", stack, "CLK", "VGND", sizes["clk"]),
            Device(f"keepx_{rail}", "p", f"keep_{rail}", f"h_{rail}", "VPWR", sizes["keepx"]),
            Device(f"keepe_{rail}", "p", x, "EN", f"keep_{rail}", sizes["keepx"]),
            Device(f"keepn_{rail}", "n", y, yo, "VGND", sizes["keepn"]),
            Device(f"norn_{rail}", "n", "EN", y, "VGND", sizes["norn"]),
            Device(f"norpa_{rail}", "p", f"nor_{rail}", yo, "VPWR", sizes["norp"]),
            Device(f"norpb_{rail}", "p", "EN", y, f"nor_{rail}", sizes["norp"]),
        ]
    return devices


def pform_frame(out, sizes):
    """Discharge, heads, output stage, keepers and interlock of a P-form cell.

    The rail's network runs from tail_r up to Z_r and comes from the cell. The output has no pull-down
    keeper, because any keeper that holds it low is stronger at half supply than the reset stack.
    The Z keeper takes the hold inverter and is cut by ENB, so it never fights the pfet network."""
    devices = []
    for rail in RAILS:
        o = other(rail)
        z, y, yo = f"Z_{rail}", f"{out}_{rail}", f"{out}_{o}"
        tail, mid, stack = f"tail_{rail}", f"mid_{rail}", f"stack_{rail}"
        devices += [
            Device(f"dis_{rail}", "n", z, "CLK", "VGND", sizes["dis"]),
            Device(f"foot_{rail}", "p", tail, "CLK", mid, sizes["foot"]),
            Device(f"en_{rail}", "p", mid, "ENB", "VPWR", sizes["en"]),
            Device(f"hold_{rail}", "p", mid, f"h_{rail}", "VPWR", sizes["hold"]),
            Device(f"hinvp_{rail}", "p", f"h_{rail}", z, "VPWR", sizes["hinv"]),
            Device(f"hinvn_{rail}", "n", f"h_{rail}", z, "VGND", sizes["hinv"]),
            Device(f"down_{rail}", "n", y, z, "VGND", sizes["down"]),
            Device(f"up_{rail}", "p", y, z, stack, sizes["up"]),
            Device(f"clk_{rail}", "p", stack, "CLK", "VPWR", sizes["clk"]),
            Device(f"keepz_{rail}", "n", f"keep_{rail}", f"h_{rail}", "VGND", sizes["keepz"]),
            Device(f"keepe_{rail}", "n", z, "ENB", f"keep_{rail}", sizes["keepz"]),
            Device(f"keepp_{rail}", "p", y, yo, "VPWR", sizes["keepp"]),
            Device(f"nandp_{rail}", "p", "ENB", y, "VPWR", sizes["nandp"]),
            Device(f"nandna_{rail}", "n", "ENB", y, f"nand_{rail}", sizes["nandn"]),
            Device(f"nandnb_{rail}", "n", f"nand_{rail}", yo, "VGND", sizes["nandn"]),
        ]
    return devices


def check(devices, ports):
    """Reject a device list with a repeated name, a floating node or an unknown kind."""
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError("repeated device name")
    count = {}
    for d in devices:
        if d.kind not in ("n", "p"):
            raise ValueError(f"{d.name}: unknown kind {d.kind}")
        for net in d.nets():
            count[net] = count.get(net, 0) + 1
    for net, n in count.items():
        if n < 2 and net not in ports:
            raise ValueError(f"net {net} has one connection only")
    for port in ports:
        if port not in count and port not in ("VPWR", "VGND"):
            raise ValueError(f"port {port} is not connected")

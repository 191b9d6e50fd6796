# Plain latches of the balance study
import re
from pathlib import Path

import pytest

from etsdr import cells

CASES = Path(__file__).resolve().parent / "cases"
PORTS = ["D_T", "D_F", "CLK", "Q_T", "Q_F", "VPWR", "VGND"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# name: (model, drain, gate, source, body, width) of rail T; rail F is the same with T and F exchanged
PLAIN = {
    "dr_nlatch_1": {
        "pre": (PFET, "X", "CLK", "VPWR", "VPWR", 0.42),
        "net": (NFET, "X", "D", "tail", "VGND", 0.42),
        "foot": (NFET, "tail", "CLK", "VGND", "VGND", 0.42),
        "up": (PFET, "Q", "X", "VPWR", "VPWR", 0.64),
        "down": (NFET, "Q", "X", "stack", "VGND", 0.42),
        "clk": (NFET, "stack", "CLK", "VGND", "VGND", 0.42),
    },
    "dr_platch_1": {
        "dis": (NFET, "Z", "CLK", "VGND", "VGND", 0.42),
        "foot": (PFET, "tail", "CLK", "VPWR", "VPWR", 0.42),
        "net": (PFET, "Z", "D", "tail", "VPWR", 0.64),
        "down": (NFET, "Q", "Z", "VGND", "VGND", 0.42),
        "up": (PFET, "Q", "Z", "stack", "VPWR", 0.64),
        "clk": (PFET, "stack", "CLK", "VPWR", "VPWR", 0.64),
    },
}
SHARED = {"CLK", "VPWR", "VGND"}
DEVICE = re.compile(r"^XM(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=([\d.]+)\s+l=([\d.]+)$")


class NetlistError(ValueError):
    pass


def read_subckt(path):
    """(name, ports, devices) of the one subcircuit in a netlist; devices map name -> fields."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    body = [line for line in lines if line and not line.startswith("*")]
    heads = [k for k, line in enumerate(body) if line.upper().startswith(".SUBCKT")]
    ends = [k for k, line in enumerate(body) if line.upper().startswith(".ENDS")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError(f"{path}: {len(heads)} .SUBCKT and {len(ends)} .ENDS lines, not one pair")
    words = body[heads[0]].split()
    devices = {}
    for line in body[heads[0] + 1:ends[0]]:
        match = DEVICE.match(line)
        if not match:
            raise NetlistError(f"{path}: unparsed line: {line}")
        name, drain, gate, source, bulk, model, width, length = match.groups()
        if name in devices:
            raise NetlistError(f"{path}: device {name} twice")
        devices[name] = (model, drain, gate, source, bulk, float(width), float(length))
    if body[ends[0] + 1:]:
        raise NetlistError(f"{path}: lines after .ENDS")
    return words[1], words[2:], devices


def expected_devices(cell_name):
    result = {}
    for rail in ("T", "F"):
        for name, (model, *nets, width) in PLAIN[cell_name].items():
            nets = [net if net in SHARED else f"{net}_{rail}" for net in nets]
            result[f"{name}_{rail}"] = (model, *nets, width, 0.15)
    return result


def compare(path, cell_name):
    name, ports, devices = read_subckt(path)
    if name != cell_name:
        raise NetlistError(f"{path}: subcircuit {name}, not {cell_name}")
    if ports != PORTS:
        raise NetlistError(f"{path}: ports {' '.join(ports)}, not {' '.join(PORTS)}")
    expected = expected_devices(cell_name)
    if devices != expected:
        extra = sorted(set(devices) - set(expected))
        missing = sorted(set(expected) - set(devices))
        wrong = sorted(d for d in set(devices) & set(expected) if devices[d] != expected[d])
        raise NetlistError(f"{path}: extra {extra}, missing {missing}, different {wrong}")


@pytest.mark.parametrize("cell_name", sorted(PLAIN))
def test_plain_netlist_holds_the_paper_latch(cell_name):
    path = CASES / f"plain_{cell_name}.spice"
    print(f"reading {path.name}")
    compare(path, cell_name)


@pytest.mark.parametrize("cell_name", sorted(PLAIN))
def test_plain_devices_keep_the_shipped_sizes(cell_name):
    shipped = {d.name: d for d in cells.get(*cells.split(cell_name)).devices()}
    _, _, devices = read_subckt(CASES / f"plain_{cell_name}.spice")
    for name, (model, *_, width, _length) in devices.items():
        assert name in shipped, f"{cell_name}: {name} has no counterpart in the shipped cell"
        assert model == shipped[name].model, f"{cell_name}: {name} is {model}, shipped {shipped[name].model}"
        assert width == pytest.approx(shipped[name].width), f"{cell_name}: {name} W = {width}"


@pytest.mark.parametrize("cell_name", sorted(PLAIN))
def test_plain_netlist_has_no_interlock_or_keeper(cell_name):
    _, _, devices = read_subckt(CASES / f"plain_{cell_name}.spice")
    nets = {net for fields in devices.values() for net in fields[1:5]}
    assert not nets & {"EN", "ENB", "mid_T", "mid_F", "h_T", "h_F", "keep_T", "keep_F"}


# the comparison itself

def write(tmp_path, text):
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def good_text():
    return (CASES / "plain_dr_nlatch_1.spice").read_text()


def test_one_device_more_fails(tmp_path):
    text = good_text().replace(".ENDS", f"XMkeep_T X_T h_T VPWR VPWR {PFET} w=0.42 l=0.15\n.ENDS")
    with pytest.raises(NetlistError, match="extra"):
        compare(write(tmp_path, text), "dr_nlatch_1")


def test_one_device_less_fails(tmp_path):
    text = "\n".join(line for line in good_text().splitlines() if not line.startswith("XMclk_F"))
    with pytest.raises(NetlistError, match="missing"):
        compare(write(tmp_path, text), "dr_nlatch_1")


@pytest.mark.parametrize("width", ["0.41", "0.43"])
def test_a_width_just_off_fails(tmp_path, width):
    text = good_text().replace("XMup_F Q_F X_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64",
                               f"XMup_F Q_F X_F VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={width}")
    with pytest.raises(NetlistError, match="different"):
        compare(write(tmp_path, text), "dr_nlatch_1")


def test_ports_in_another_order_fail(tmp_path):
    text = good_text().replace("D_T D_F CLK Q_T Q_F", "D_F D_T CLK Q_T Q_F")
    with pytest.raises(NetlistError, match="ports"):
        compare(write(tmp_path, text), "dr_nlatch_1")


def test_the_other_latch_name_fails():
    with pytest.raises(NetlistError, match="not dr_platch_1"):
        compare(CASES / "plain_dr_nlatch_1.spice", "dr_platch_1")


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(NetlistError, match="ENDS"):
        compare(write(tmp_path, good_text().replace(".ENDS dr_nlatch_1", "")), "dr_nlatch_1")
    with pytest.raises(NetlistError, match="unparsed"):
        compare(write(tmp_path, good_text().replace(" w=0.64 l=0.15", " l=0.15", 1)), "dr_nlatch_1")
    with pytest.raises(OSError):
        compare(tmp_path / "missing.spice", "dr_nlatch_1")

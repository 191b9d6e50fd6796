# Device lists of the drawn cells
import pytest

from etsdr import cells, tech
from etsdr.views import cdl

DRAWN = [cell.name for cell in cells.every_drawn()]


@pytest.fixture(params=DRAWN)
def cell(request):
    return cells.get(*cells.split(request.param))


def test_every_width_is_at_least_0_42_um(cell):
    narrow = [(d.name, d.width) for d in cell.devices() if d.width < tech.MIN_WIDTH - 1e-9]
    assert not narrow, f"{cell.name}: narrower than 0.42 um: {narrow}"


def test_every_length_is_0_15_um(cell):
    for device in cell.devices():
        assert device.length == pytest.approx(0.15), f"{cell.name}: {device.name} L = {device.length}"


def test_models_are_nfet_01v8_and_pfet_01v8_hvt(cell):
    expected = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}
    for device in cell.devices():
        assert device.model == expected[device.kind], f"{cell.name}: {device.name} is {device.model}"


def test_cdl_device_count_equals_the_device_list(cell, tmp_path):
    path = tmp_path / f"{cell.name}.cdl"
    cdl.write(cell, path)
    lines = path.read_text().splitlines()
    devices = [line for line in lines if line[:1].upper() in ("X", "M")]
    assert len(devices) == len(cell.devices())


def test_cdl_subckt_line_holds_exactly_the_cell_ports(cell, tmp_path):
    path = tmp_path / f"{cell.name}.cdl"
    cdl.write(cell, path)
    heads = [line.split() for line in path.read_text().splitlines() if line.upper().startswith(".SUBCKT")]
    assert len(heads) == 1, f"{cell.name}: {len(heads)} .SUBCKT lines"
    assert heads[0][1] == cell.name
    assert heads[0][2:] == cell.ports()

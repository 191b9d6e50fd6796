# Builds into folders of their own
import shutil
import threading
from collections import Counter
from pathlib import Path

import pytest

from etsdr import cells, tech
from etsdr.extract import ExtractError, extract

ROOT = Path(__file__).resolve().parent.parent


def devices_of(netlist, name):
    """(model, width) of every transistor of a subcircuit in an extracted netlist."""
    found = Counter()
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx" and any(w.startswith("sky130_fd_pr__") for w in words):
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            width = next(float(w[2:]) for w in words if w.startswith("w="))
            found[(model, round(width, 3))] += 1
    return found


def expected(name):
    cell = cells.get(*cells.split(name))
    return Counter((d.model, round(d.width, 3)) for d in cell.devices())


def test_two_builds_side_by_side_keep_to_their_folders(gds_files, tmp_path_factory):
    names = ["dr_nlatch_1", "dr_platch_1"]
    folders = {name: tmp_path_factory.mktemp(f"build_{name}") for name in names}
    for name, folder in folders.items():
        assert ROOT not in folder.parents
        (folder / "gds").mkdir()
        (folder / "cdl").mkdir()
        shutil.copy(gds_files[name], folder / "gds")
        shutil.copy(ROOT / "lib" / "cdl" / f"{name}.cdl", folder / "cdl")
    shared = ROOT / "build" / "signoff"
    before = sorted(p.stat().st_mtime_ns for p in shared.rglob("*")) if shared.exists() else []

    # extract both at once
    print("extracting dr_nlatch_1 and dr_platch_1 side by side")
    errors = []

    def work(name):
        try:
            extract(folders[name], [name], log=lambda text: None)
        except ExtractError as error:
            errors.append(f"{name}: {error}")

    threads = [threading.Thread(target=work, args=(name,)) for name in names]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors, errors

    for name, folder in folders.items():
        own = folder / "extracted" / f"{name}.spice"
        assert own.is_file()
        assert devices_of(own, name) == expected(name), f"{own} does not hold the devices of {name}"
        others = [p.name for p in (folder / "extracted").iterdir() if p.name != own.name]
        assert not others, f"{folder} holds {others}"
    after = sorted(p.stat().st_mtime_ns for p in shared.rglob("*")) if shared.exists() else []
    assert before == after, "the builds touched build/signoff"


def test_extraction_of_a_missing_layout_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    with pytest.raises(ExtractError):
        extract(tmp_path, ["dr_nlatch_1"], log=lambda text: None)


def test_device_reader_counts_a_planted_extra_device(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt dr_nlatch_1 A\n"
                       "X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "X1 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert devices_of(netlist, "dr_nlatch_1") == Counter({("sky130_fd_pr__nfet_01v8", 0.42): 2})
    assert devices_of(netlist, "dr_nlatch_1") != expected("dr_nlatch_1")


def test_gds_names_the_command_that_wrote_it(layouts):
    for name, (layout, top) in layouts.items():
        boundary = list(top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).each())
        texts = [shape.property(1) for shape in boundary]
        print(f"{name}: {texts}")
        assert any(text and "(etsdr build)" in text for text in texts), f"{name}: no provenance"

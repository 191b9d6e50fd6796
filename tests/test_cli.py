# Command line
import shutil
from importlib.metadata import entry_points
from pathlib import Path

import pytest

from etsdr import cells, cli

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    assert ROOT not in folder.parents
    return folder


def refused(result, out, *words):
    """The command stopped with exit code 2, named the problem and wrote nothing."""
    assert result.returncode == 2, result.stdout + result.stderr
    for word in words:
        assert word in result.stderr, result.stderr
    assert not out.exists(), f"{out} was created"


def test_console_script_is_etsdr_cli_main():
    scripts = {entry.name: entry.value for entry in entry_points(group="console_scripts")}
    assert scripts.get("etsdr") == "etsdr.cli:main", "etsdr is not installed (pip install -e .)"


def test_build_refuses_an_unknown_cell(etsdr, out, tmp_path):
    refused(etsdr("build", "nocell", "--drive", "1", "-o", str(out), cwd=tmp_path), out, "nocell")


def test_build_refuses_drive_3(etsdr, out, tmp_path):
    refused(etsdr("build", "dr_nlatch", "--drive", "3", "-o", str(out), cwd=tmp_path), out, "drive 3")


def test_build_refuses_a_drive_not_drawn_yet(etsdr, out, tmp_path):
    waiting = [(base, drive) for base, drives in cells.SPECIFIED.items()
               for drive in drives if drive not in cells.drawn(base)]
    assert waiting, "every specified drive is drawn, so this case no longer applies"
    base, drive = waiting[0]
    result = etsdr("build", base, "--drive", str(drive), "-o", str(out), cwd=tmp_path)
    refused(result, out, f"{base}_{drive}", "not drawn")


def test_build_refuses_an_unknown_corner(etsdr, out, tmp_path):
    result = etsdr("build", "dr_nlatch", "--drive", "1", "--corner", "tt,nocorner", "-o", str(out),
                   cwd=tmp_path)
    refused(result, out, "nocorner")


def test_build_refuses_a_missing_pdk_root(etsdr, out, tmp_path):
    result = etsdr("build", "dr_nlatch", "--drive", "1", "-o", str(out), cwd=tmp_path, unset=["PDK_ROOT"])
    refused(result, out, "PDK_ROOT")


def test_build_refuses_pdk_nokit(etsdr, out, tmp_path):
    result = etsdr("build", "dr_nlatch", "--drive", "1", "-o", str(out), cwd=tmp_path, PDK="nokit")
    refused(result, out, "nokit")


def test_build_refuses_a_missing_tool(monkeypatch, capsys, out):
    monkeypatch.setitem(cli.TOOLS, "build", ("notool",))
    code = cli.main(["build", "dr_nlatch", "--drive", "1", "-o", str(out)])
    assert code == 2
    assert "notool" in capsys.readouterr().err
    assert not out.exists()


def test_block_says_not_built_yet(etsdr, tmp_path):
    result = etsdr("block", "mult4", cwd=tmp_path)
    assert result.returncode != 0
    assert "not built yet" in result.stderr


@pytest.mark.parametrize("arguments, word", [
    (["balance", "nocell_1"], "nocell"),
    (["balance", "dr_nlatch_3"], "drive 3"),
    (["balance", "dr_nlatch_1", "--corner", "nocorner"], "nocorner"),
    (["char", "dr_nlatch_9"], "drive 9"),
    (["char", "dr_nlatch_1", "--corner", "tt,nocorner"], "nocorner"),
])
def test_balance_and_char_refuse_unknown_names(etsdr, tmp_path, arguments, word):
    result = etsdr(*arguments, cwd=tmp_path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert word in result.stderr


def test_balance_refuses_pdk_nokit(etsdr, tmp_path):
    result = etsdr("balance", "dr_nlatch_1", cwd=tmp_path, PDK="nokit")
    assert result.returncode == 2
    assert "nokit" in result.stderr


def listed(result):
    assert result.returncode == 0, result.stderr
    return {line.split()[0]: line for line in result.stdout.splitlines()[1:]}


def test_list_names_every_specified_cell_and_drive(etsdr, tmp_path):
    rows = listed(etsdr("list", cwd=tmp_path))
    expected = {f"{base}_{drive}" for base, drives in cells.SPECIFIED.items() for drive in drives}
    assert set(rows) == expected
    for name, line in rows.items():
        base, drive = cells.split(name)
        state = "drawn" if drive in cells.drawn(base) else "not drawn"
        assert line.split()[1:1 + len(state.split())] == state.split(), line


def test_list_says_not_characterised_without_liberty(etsdr, tmp_path):
    rows = listed(etsdr("list", "--lib", str(tmp_path), cwd=tmp_path))
    for line in rows.values():
        assert line.endswith("not characterised"), line
        assert "no LEF" in line, line


def test_list_reads_area_from_lef_and_clk_capacitance_from_liberty(etsdr, tmp_path):
    (tmp_path / "lef").mkdir()
    (tmp_path / "liberty").mkdir()
    shutil.copy(CASES / "dr_nlatch_1.lef", tmp_path / "lef")
    shutil.copy(CASES / "etsdr_tt_025C_1v80.lib", tmp_path / "liberty")
    rows = listed(etsdr("list", "--lib", str(tmp_path), cwd=tmp_path))
    assert rows["dr_nlatch_1"].split()[-2:] == ["30.0288", "4.200"], rows["dr_nlatch_1"]
    assert rows["dr_platch_1"].endswith("not in Liberty"), rows["dr_platch_1"]

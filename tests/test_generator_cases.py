# Generator case runner
import importlib.util
import json
import shutil
from pathlib import Path

import pytest
from docutils.core import publish_doctree

from etsdr import cells
from etsdr.layout.pairs import Run

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
NOTES = HERE / "cases" / "generator_notes"

spec = importlib.util.spec_from_file_location("generator_cases", HERE / "generator_cases.py")
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)


def note_copy(tmp_path, change):
    """The frame-kept note with one change applied to its record."""
    shutil.copytree(NOTES / "frame_kept", tmp_path / "case")
    path = tmp_path / "case" / "layout" / "dr_nlatch_1.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return tmp_path / "case"


# build notes

def test_note_frame_kept():
    print("reading the note of a cell drawn with the frame kept")
    note = runner.read_note(NOTES / "frame_kept", "dr_nlatch_1")
    assert note.how == "frame kept"
    assert (note.run.columns, note.needed, note.offered, note.by_jumper) == (15, 3, 5, 0)
    assert note.run.route_seconds == pytest.approx(1.43)


def test_note_routed_whole():
    print("reading the note of a cell routed whole")
    note = runner.read_note(NOTES / "routed_whole", "dr_platch_1")
    assert note.how == "routed whole"
    assert (note.run.columns, note.needed, note.offered, note.by_jumper) == (13, 3, 4, 1)


@pytest.mark.parametrize("key", ["cell", "seed", "tries", "route_seconds", "command", "drawn_from", "columns",
                                 "crossings"])
def test_note_missing_key_fails(tmp_path, key):
    print(f"reading a note without {key}")
    folder = note_copy(tmp_path, lambda record: record.pop(key))
    with pytest.raises(runner.CaseError, match=key):
        runner.read_note(folder, "dr_nlatch_1")


@pytest.mark.parametrize("key, value", [("columns", "15"), ("columns", 15.0), ("seed", True),
                                        ("route_seconds", "1.43"), ("crossings", 3), ("drawn_from", None)])
def test_note_wrong_type_fails(tmp_path, key, value):
    print(f"reading a note whose {key} is {value!r}")
    folder = note_copy(tmp_path, lambda record: record.update({key: value}))
    with pytest.raises(runner.CaseError, match=key):
        runner.read_note(folder, "dr_nlatch_1")


@pytest.mark.parametrize("key, value", [("crossings", "3 needed, 5 offered"), ("crossings", "three needed"),
                                        ("drawn_from", "the frame"), ("columns", 0), ("cell", "dr_platch_1")])
def test_note_garbled_value_fails(tmp_path, key, value):
    print(f"reading a note whose {key} is {value!r}")
    folder = note_copy(tmp_path, lambda record: record.update({key: value}))
    with pytest.raises(runner.CaseError):
        runner.read_note(folder, "dr_nlatch_1")


def test_note_missing_or_not_json_fails(tmp_path):
    print("reading a note that is missing, then one that is not JSON")
    with pytest.raises(runner.CaseError, match="no build note"):
        runner.read_note(tmp_path, "dr_nlatch_1")
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "dr_nlatch_1.json").write_text('{"cell": "dr_nlatch_1",')
    with pytest.raises(runner.CaseError, match="not JSON"):
        runner.read_note(tmp_path, "dr_nlatch_1")


# widths

def test_lef_width():
    print("reading the width of the cut-down LEF")
    assert runner.lef_width(NOTES / "frame_kept" / "lef" / "dr_nlatch_1.lef", "dr_nlatch_1") == pytest.approx(8.28)


@pytest.mark.parametrize("old, new", [("  SIZE 8.280 BY 5.440 ;\n", ""),
                                      ("  SIZE 8.280 BY 5.440 ;\n", "  SIZE 8.280 BY 5.440 ;\n  SIZE 1 BY 1 ;\n"),
                                      ("SIZE 8.280", "SIZE 8.2.80"),
                                      ("SIZE 8.280", "SIZE 0.000"),
                                      ("MACRO dr_nlatch_1", "MACRO dr_platch_1")])
def test_lef_width_garbled_fails(tmp_path, old, new):
    print(f"reading a LEF with {old.strip()!r} made {new.strip()!r}")
    text = (NOTES / "frame_kept" / "lef" / "dr_nlatch_1.lef").read_text()
    assert old in text
    path = tmp_path / "dr_nlatch_1.lef"
    path.write_text(text.replace(old, new))
    with pytest.raises(runner.CaseError):
        runner.lef_width(path, "dr_nlatch_1")
    with pytest.raises(runner.CaseError, match="no LEF"):
        runner.lef_width(tmp_path / "none.lef", "dr_nlatch_1")


# build logs

def test_log_frame_kept():
    print("reading the log of a cell drawn with the frame kept")
    summary = runner.read_log((NOTES / "frame_kept.txt").read_text(), "dr_nlatch_1")
    assert (summary.frame.tried, summary.frame.routed, summary.frame.refused, summary.frame.not_routed) == (1, 1, 0, 0)
    assert not summary.routed_whole and not summary.crossing and not summary.last_error
    assert summary.frame_text() == "frame kept: 1 try, 0 refused by the proof filter, 0 not routed, 1 routed"


def test_log_not_drawn():
    print("reading the log of a cell drawn neither with the frame kept nor whole")
    summary = runner.read_log((NOTES / "not_drawn.txt").read_text(), "dr_xor2_1")
    frame, whole = summary.frame, summary.whole
    assert (frame.tried, frame.refused, frame.not_routed, frame.routed) == (3, 1, 2, 0)
    assert summary.routed_whole
    assert (whole.tried, whole.refused, whole.not_routed, whole.routed) == (2, 1, 1, 0)
    assert summary.crossing == ["every width under 24 columns", "22 columns (whole cell)"]
    assert summary.frame_text().endswith("(last: none of the seeds 1, 2, 3, 4, 5, 6, 7, 8 routed; the best, "
                                         "seed 6, left 37 conflicts on A_F, A_T, CLK, EN (224.9 s))")
    assert summary.last_error.startswith("etsdr build: dr_xor2_1 was not built: ")
    print(summary.text())


def test_log_without_frame_lines_says_so():
    print("reading a log that has no frame lines")
    summary = runner.read_log((NOTES / "no_frame_lines.txt").read_text(), "dr_platch_1")
    assert summary.frame.tried == 0
    assert summary.frame_text() == "no frame lines (the placement table does not hold the frame's rows)"
    assert (summary.whole.tried, summary.whole.routed) == (1, 1)
    bare = runner.read_log("etsdr build dr_platch_1 into build/cases/x\ndr_platch_1: drawing\n", "dr_platch_1")
    assert bare.frame_text() == "no frame lines"
    assert bare.text().startswith("no frame lines; not routed whole; no error line")


def test_empty_log_fails():
    print("reading an empty log")
    with pytest.raises(runner.CaseError, match="empty"):
        runner.read_log(" \n\n", "dr_nlatch_1")


def test_traceback_gives_the_error_line():
    print("reading a log that ends in a traceback alone")
    text = ("dr_nlatch_1: drawing\nTraceback (most recent call last):\n  File \"x.py\", line 1, in f\n"
            "    raise ValueError(\"no row\")\nValueError: no row\n")
    assert runner.read_log(text, "dr_nlatch_1").last_error == "ValueError: no row"


# pairs

@pytest.mark.parametrize("true_ff, false_ff", [(100.0, 101.02), (101.02, 100.0)])
def test_pair_just_past_the_limit(true_ff, false_ff):
    print(f"judging a pair of {true_ff} and {false_ff} fF")
    pair = runner.pair_verdict("Y", true_ff, false_ff)
    assert pair.difference == pytest.approx(1.0097, abs=1e-4)
    assert pair.over


@pytest.mark.parametrize("true_ff, false_ff", [(100.0, 101.0), (101.0, 100.0)])
def test_pair_just_within_the_limit(true_ff, false_ff):
    print(f"judging a pair of {true_ff} and {false_ff} fF")
    pair = runner.pair_verdict("Y", true_ff, false_ff)
    assert pair.difference == pytest.approx(0.9901, abs=1e-4)
    assert not pair.over


def test_worst_pair_in_both_orders():
    print("picking the worst pair in both orders")
    low = runner.pair_verdict("A", 1.0, 1.005)
    high = runner.pair_verdict("B", 2.0, 2.03)
    assert runner.worst([low, high]) is high
    assert runner.worst([high, low]) is high
    with pytest.raises(runner.CaseError):
        runner.worst([])


# sign-off reports

def test_report_pass():
    print("reading a clean report")
    assert runner.verdict(NOTES / "report.json", "dr_nlatch_1") == {"drc": "pass", "lvs": "pass"}
    assert runner.report_version(NOTES / "report.json") == "1.6c"


def test_report_failed_sub_item(tmp_path):
    print("reading a report whose port order failed")
    data = json.loads((NOTES / "report.json").read_text())
    data["checks"]["lvs"]["items"][1].update(status="fail", text="D_F before D_T")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    result = runner.verdict(path, "dr_nlatch_1")
    assert result["drc"] == "pass"
    assert result["lvs"] == "dr_nlatch_1/port_order: D_F before D_T"


@pytest.mark.parametrize("garble", ["truncated", "checks a list", "items missing", "items a string", "no status",
                                    "no item", "two items"])
def test_garbled_report_fails(tmp_path, garble):
    print(f"reading a report with {garble}")
    text = (NOTES / "report.json").read_text()
    data = json.loads(text)
    items = data["checks"]["drc"]["items"]
    if garble == "truncated":
        text = text[:len(text) // 2]
    else:
        if garble == "checks a list":
            data["checks"] = [data["checks"]]
        elif garble == "items missing":
            del data["checks"]["drc"]["items"]
        elif garble == "items a string":
            data["checks"]["drc"]["items"] = "dr_nlatch_1 pass"
        elif garble == "no status":
            del items[0]["status"]
        elif garble == "no item":
            del items[0]
        elif garble == "two items":
            items.append(dict(items[0]))
        text = json.dumps(data)
    path = tmp_path / "report.json"
    path.write_text(text)
    result = runner.verdict(path, "dr_nlatch_1")
    print(result)
    assert result["drc"] != "pass"
    assert runner.verdict(tmp_path / "none.json", "dr_nlatch_1")["lvs"].startswith("no report")


# cases and page

def test_unknown_case_fails():
    print("choosing a case that does not exist")
    with pytest.raises(SystemExit, match="nokase"):
        runner.chosen_cases("nlatch_down_126,nokase")
    assert [path.stem for path in runner.chosen_cases("platch_nandp_064,nlatch_down_126")] == \
        ["nlatch_down_126", "platch_nandp_064"]


def test_page_is_valid():
    print("writing a page of one clean case and one case not drawn, and parsing it")
    note = runner.read_note(NOTES / "frame_kept", "dr_nlatch_1")
    clean = runner.Case("nlatch_down_126", "dr_nlatch_1", Path("x"), Path("x.log"), drawn=True, note=note,
                        width=8.28, checks={"drc": "pass", "lvs": "pass"},
                        pairs=[runner.pair_verdict("Q", 3.151, 3.152)], version="1.6c", seconds=61.0)
    missed = runner.Case("nframe_xor2", "dr_xor2_1", Path("y"), Path("y.log"), seconds=900.0,
                         summary=runner.read_log((NOTES / "not_drawn.txt").read_text(), "dr_xor2_1"),
                         misses=["not drawn"])
    assert clean.clean and not missed.clean
    text = runner.page([clean, missed], "python3 tests/generator_cases.py -o build/cases -j 4 -r page.rst")
    print(text)
    assert "frame kept" in text and "not drawn" in text and "every width under 24 columns" in text

    # stop on any warning, so a row with a missing cell fails here
    publish_doctree(text, settings_overrides={"report_level": 5, "halt_level": 2})
    assert isinstance(note.run, Run)


def test_pairs_of_a_case_with_a_device_without_a_twin_are_reported_not_judged():
    over = [runner.Pair("X", 3.029, 2.551), runner.Pair("Q", 2.9, 2.9)]
    extra = cells.from_file(ROOT / "tests" / "cases" / "generator" / "nlatch_extra_nfet.py", 1)
    print(f"{extra.name} with extra_T: devices without a twin {runner.without_twin(extra)}")
    misses, reason = runner.pair_misses(extra, over)
    print(f"  misses {misses}, reason {reason!r}")
    assert misses == [] and reason == "extra_T has no twin"

    plain = cells.get("dr_nlatch", 1)
    misses, reason = runner.pair_misses(plain, over)
    print(f"{plain.name}: misses {misses}")
    assert reason == "" and len(misses) == 1 and misses[0].startswith("pair over 1%: X")

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "guard_ring"
DESIGN = CASES / "guard_case.toml"


def module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


make_cases = module("make_cases", CASES / "make_cases.py")


def run(path, *extra, design=DESIGN):
    result = subprocess.run([sys.executable, str(CHECK), str(path), str(design), *extra],
                            capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    rings = {line.split(" guard ring")[0]: line for line in lines if " guard ring (" in line}
    return result.returncode, lines, rings


def run_case(tmp_path, name, *extra, design=DESIGN):
    path = make_cases.build(tmp_path / f"{name}.gds", **make_cases.CASES[name])
    return run(path, *extra, design=design)


def licon_gap(line):
    return float(re.search(r"licon gap ([0-9.]+) um", line).group(1))


def test_good_cell_passes(tmp_path):
    code, lines, rings = run_case(tmp_path, "good")
    assert code == 0
    assert lines[-1] == "guard rings: PASS"
    assert "PASS" in rings["p+"] and "2 nmos gates inside" in rings["p+"]
    assert "PASS" in rings["n+"] and "1 pmos gate inside" in rings["n+"]


def test_named_top_cell(tmp_path):
    code, lines, _ = run_case(tmp_path, "good", "guard_case")
    assert code == 0 and lines[-1] == "guard rings: PASS"


@pytest.mark.parametrize("name, ring, reason", [
    ("p_gap", "p+", "not closed"),
    ("n_gap", "n+", "not closed"),
    ("contact_gap_past_limit", "p+", "licon gap 2.005 um over 2.000 um"),
    ("mcon_gap_past_limit", "p+", "mcon gap 2.005 um over 2.000 um"),
    ("no_p_ring", "p+", "missing"),
    ("no_n_ring", "n+", "missing"),
    ("p_ring_labelled_vdd", "p+", "met1 labelled vdd, expected vss"),
    ("p_ring_unlabelled", "p+", "no met1 label"),
    ("p_ring_without_li1", "p+", "licon not under li1"),
    ("p_ring_without_met1", "p+", "mcon not under met1"),
    ("nmos_outside", "p+", "1 of 3 nmos gates outside the ring"),
    ("pmos_outside", "n+", "1 of 2 pmos gates outside the ring"),
])
def test_bad_ring_fails(tmp_path, name, ring, reason):
    code, lines, rings = run_case(tmp_path, name)
    assert code == 1
    assert lines[-1] == "guard rings: FAIL"
    assert "FAIL" in rings[ring] and reason in rings[ring]
    other = "n+" if ring == "p+" else "p+"
    assert "PASS" in rings[other]


def test_missing_ring_is_named(tmp_path):
    _, lines, _ = run_case(tmp_path, "no_p_ring")
    assert lines[0].startswith("p+ guard ring (vss): FAIL missing")


@pytest.mark.parametrize("name", ["contact_gap_at_limit", "mcon_gap_at_limit"])
def test_contact_gap_at_limit_passes(tmp_path, name):
    code, lines, _ = run_case(tmp_path, name)
    assert code == 0 and lines[-1] == "guard rings: PASS"


@pytest.mark.parametrize("name, code, gap", [
    ("gaps_larger_first", 1, 2.005),
    ("gaps_larger_second", 1, 2.005),
    ("gaps_pass_larger_first", 0, 1.8),
    ("gaps_pass_larger_second", 0, 1.8),
])
def test_largest_gap_in_either_order(tmp_path, name, code, gap):
    result, _, rings = run_case(tmp_path, name)
    assert result == code
    assert licon_gap(rings["p+"]) == gap


def test_corner_contacts_gap_by_hand(tmp_path):
    # licons only at the corners of a 20 x 12 um centre line: 20.0 - 0.17 um along the long side
    code, _, rings = run_case(tmp_path, "corner_contacts_only")
    assert code == 1
    assert licon_gap(rings["p+"]) == 19.83


def test_missing_file_fails(tmp_path):
    code, lines, _ = run(tmp_path / "absent.gds")
    assert code == 1
    assert "no such file" in lines[0] and lines[-1] == "guard rings: FAIL"


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    code, lines, _ = run(path)
    assert code == 1
    assert "not a GDS file" in lines[0] and lines[-1] == "guard rings: FAIL"


def test_truncated_gds_fails(tmp_path):
    good = make_cases.build(tmp_path / "good.gds")
    path = tmp_path / "truncated.gds"
    path.write_bytes(good.read_bytes()[:200])
    code, lines, _ = run(path)
    assert code == 1 and lines[-1] == "guard rings: FAIL"


def test_wrong_top_cell_fails(tmp_path):
    code, lines, _ = run_case(tmp_path, "good", "sbcs_symmetric")
    assert code == 1
    assert "no cell named sbcs_symmetric" in lines[0] and lines[-1] == "guard rings: FAIL"


def test_two_top_cells_fail(tmp_path):
    code, lines, _ = run_case(tmp_path, "two_top_cells")
    assert code == 1
    assert "single top cell" in lines[0] and lines[-1] == "guard rings: FAIL"


# Gate counts against the design file

def test_cleared_diffusion_fails(tmp_path):
    code, lines, rings = run_case(tmp_path, "no_diffusion")
    assert code == 1 and lines[-1] == "guard rings: FAIL"
    assert "FAIL segment count off: 0 nmos gates inside (0 segments, expected 2, and 0 dummies)" in rings["p+"]
    assert "FAIL segment count off: 0 pmos gates inside (0 segments, expected 1, and 0 dummies)" in rings["n+"]


@pytest.mark.parametrize("name, ring, reason", [
    ("nmos_moved_outside", "p+", "1 of 2 nmos gates outside the ring; segment count off: 1 nmos gate inside "
                                 "(1 segment, expected 2, and 0 dummies)"),
    ("pmos_moved_outside", "n+", "1 of 1 pmos gates outside the ring; segment count off: 0 pmos gates inside "
                                 "(0 segments, expected 1, and 0 dummies)"),
    ("nmos_one_too_many", "p+", "segment count off: 3 nmos gates inside (3 segments, expected 2, and 0 dummies)"),
    ("nmos_one_too_few", "p+", "segment count off: 1 nmos gate inside (1 segment, expected 2, and 0 dummies)"),
    ("pmos_one_too_many", "n+", "segment count off: 2 pmos gates inside (2 segments, expected 1, and 0 dummies)"),
    ("pmos_one_too_few", "n+", "segment count off: 0 pmos gates inside (0 segments, expected 1, and 0 dummies)"),
    ("nmos_dummy_half_tied", "p+", "segment count off: 3 nmos gates inside (3 segments, expected 2, and 0 dummies)"),
    ("pmos_dummy_half_tied", "n+", "segment count off: 2 pmos gates inside (2 segments, expected 1, and 0 dummies)"),
])
def test_gate_count_off_fails(tmp_path, name, ring, reason):
    code, lines, rings = run_case(tmp_path, name)
    assert code == 1 and lines[-1] == "guard rings: FAIL"
    assert f"FAIL {reason}" in rings[ring]
    other = "n+" if ring == "p+" else "p+"
    assert "PASS" in rings[other]


def test_tied_dummies_are_not_segments(tmp_path):
    code, lines, rings = run_case(tmp_path, "dummies_tied")
    assert code == 0 and lines[-1] == "guard rings: PASS"
    assert "3 nmos gates inside (2 segments, expected 2, and 1 dummy)" in rings["p+"]
    assert "2 pmos gates inside (1 segment, expected 1, and 1 dummy)" in rings["n+"]


def test_design_one_segment_more_fails(tmp_path):
    design = tmp_path / "guard_case.toml"
    text = DESIGN.read_text()
    assert text.count("series = 1") == 3
    design.write_text(text.replace("series = 1", "series = 2", 1))
    code, lines, rings = run_case(tmp_path, "good", design=design)
    assert code == 1 and lines[-1] == "guard rings: FAIL"
    assert "segment count off: 1 pmos gate inside (1 segment, expected 2, and 0 dummies)" in rings["n+"]
    assert "PASS" in rings["p+"]


def test_missing_design_fails(tmp_path):
    code, lines, _ = run_case(tmp_path, "good", design=tmp_path / "absent.toml")
    assert code == 1
    assert "no such design file" in lines[0] and lines[-1] == "guard rings: FAIL"


def test_garbled_design_fails(tmp_path):
    design = tmp_path / "garbled.toml"
    design.write_text(DESIGN.read_text()[:300] + "\n[[device\n")
    code, lines, _ = run_case(tmp_path, "good", design=design)
    assert code == 1
    assert "TOML syntax error" in lines[0] and lines[-1] == "guard rings: FAIL"


def test_design_of_another_cell_fails(tmp_path):
    code, lines, _ = run_case(tmp_path, "good", design=ROOT / "design" / "sbcs_symmetric.toml")
    assert code == 1
    assert "top cell guard_case, but" in lines[0] and lines[-1] == "guard rings: FAIL"


def test_no_design_argument_fails(tmp_path):
    path = make_cases.build(tmp_path / "good.gds")
    result = subprocess.run([sys.executable, str(CHECK), str(path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and result.stdout.splitlines()[-1] == "guard rings: FAIL"


def test_real_layout_matches_design_and_plan(tmp_path):
    # The layout is drawn afresh, so that the test does not read a stale build
    design_path = ROOT / "design" / "sbcs_symmetric.toml"
    gds = tmp_path / "sbcs_symmetric.gds"
    built = subprocess.run([sys.executable, str(ROOT / "layout" / "place.py"), str(design_path), str(gds)],
                           capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stderr

    place = module("place", ROOT / "layout" / "place.py")
    design = place.load(design_path)
    expected = {}
    for kind, row in place.plan_rows(design):
        segments, dummies = expected.get(kind, (0, 0))
        expected[kind] = (segments + sum(not one.dummy for one in row), dummies + sum(one.dummy for one in row))
    assert expected == {"n": (44, 9), "p": (20, 2)}

    code, lines, rings = run(gds, design=design_path)
    assert code == 0 and lines[-1] == "guard rings: PASS"
    for ring, kind, word in (("p+", "n", "nmos"), ("n+", "p", "pmos")):
        segments, dummies = expected[kind]
        assert (f"{segments + dummies} {word} gates inside ({segments} segments, expected {segments}, "
                f"and {dummies} dummies)") in rings[ring]

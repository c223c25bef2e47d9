import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "guard_ring.py"

spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "cases" / "guard_ring" / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def run(path, *extra):
    result = subprocess.run([sys.executable, str(CHECK), str(path), *extra],
                            capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    rings = {line.split(" guard ring")[0]: line for line in lines if " guard ring (" in line}
    return result.returncode, lines, rings


def run_case(tmp_path, name, *extra):
    path = make_cases.build(tmp_path / f"{name}.gds", **make_cases.CASES[name])
    return run(path, *extra)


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

"""The generated start-up fault patches against their generator, and the generator's refusals."""

import importlib.util
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("no_startup", ROOT / "tests" / "faults" / "no_startup.py")
no_startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(no_startup)


def tree(tmp_path, design=None, place=None):
    (tmp_path / "design").mkdir()
    (tmp_path / "layout").mkdir()
    (tmp_path / no_startup.DESIGN).write_text(design or (ROOT / no_startup.DESIGN).read_text())
    (tmp_path / no_startup.PLACE).write_text(place or (ROOT / no_startup.PLACE).read_text())
    return tmp_path


@pytest.mark.parametrize("name", ["no_startup", "no_startup_release"])
def test_committed_patches_are_current(name):
    text = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    assert text == no_startup.patches()[name]
    assert text.startswith("# Deliberate test bug")


def test_patched_design_has_no_branch_and_no_idle_segment(tmp_path):
    root = tree(tmp_path)
    done = subprocess.run(["patch", "-p1", "-s"], cwd=root, capture_output=True, text=True,
                          input=no_startup.patches()["no_startup"])
    assert done.returncode == 0, done.stdout + done.stderr
    design = tomllib.loads((root / no_startup.DESIGN).read_text())
    names = {device["name"] for device in design["device"]}
    assert names == {"MP1", "MP2", "MP3", "MP4", "MPO", "MN1", "MN2", "MN3", "MN4", "MN7", "MN8"}
    assert set(design["segment"]) == {device["segment"] for device in design["device"]}
    place = (root / no_startup.PLACE).read_text()
    assert '"MS' not in place[place.index("NMOS_ROWS"):place.index("NET_ORDER")]
    assert '["-", "MN1", "-"],' in place


def test_a_design_without_the_branch_comment_fails(tmp_path):
    design = (ROOT / no_startup.DESIGN).read_text().replace("# Start-up branch.", "# Branch.")
    with pytest.raises(SystemExit, match="no '# Start-up branch.' comment"):
        no_startup.patches(tree(tmp_path, design=design))


def test_a_layout_without_a_row_plan_fails(tmp_path):
    place = (ROOT / no_startup.PLACE).read_text().replace("NMOS_ROWS = {", "ROWS = {")
    with pytest.raises(SystemExit, match="has no NMOS_ROWS"):
        no_startup.patches(tree(tmp_path, place=place))

"""nutbias predict: the running point of a design file with every device read at its level."""

from pathlib import Path

import pytest

from nutbias import running
from nutbias.cli import main
from nutbias.params import ParameterError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "sbcs_symmetric.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_report_lists_every_core_device_with_its_level():
    lines = running.report(DESIGN, "tt", 27.0)
    names = [line.split()[1] for line in lines[2:] if line.split() and line.split()[1].startswith(("MP", "MN"))]
    assert sorted(names) == sorted(["MP1", "MP2", "MP3", "MP4", "MPO", "MN1", "MN2", "MN3", "MN4", "MN7", "MN8"])
    assert any(line.startswith("output = ") for line in lines)
    assert any(line.startswith("line regulation = ") for line in lines)


def test_report_follows_the_corner():
    cold = running.report(DESIGN, "sf", -40.0)
    assert "at sf, -40 C" in cold[0]
    assert cold != running.report(DESIGN, "tt", 27.0)


def test_report_without_a_level_table_fails(tmp_path):
    with pytest.raises(ParameterError, match="No such file"):
        running.report(DESIGN, "tt", 27.0, levels=tmp_path / "none.csv")


def test_command_prints_the_report(capsys):
    assert main(["predict", str(DESIGN), "--corner", "tt", "--temp", "27"]) == 0
    assert "output = " in capsys.readouterr().out
    assert main(["predict", str(DESIGN), "--corner", "nokit"]) == 1
    assert "no gate rows at nokit" in capsys.readouterr().err

"""The wiring-corner bench: factors from OpenRCX rule files, the scaled netlist and the deck."""

import re
import shutil
from pathlib import Path

import pytest

from nutbias import wiring
from nutbias.bench import BenchError, run_ngspice
from nutbias.wiring import (Factors, assemble, corner_factors, figures, read_rules, scale_netlist,
                            side, spice_number)

KIT = Path(__file__).parent / "cases" / "wiring_kit"
RULES = KIT / "sky130A" / "libs.tech" / "openlane"


def scaled_values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
            if line[:1].lower() in "rc"}


# Corners

def test_corner_sides():
    assert side("ss_rc_high") == "high"
    assert side("ff_rc_low") == "low"


@pytest.mark.parametrize("corner", ["ss", "tt", "rc_high_ss", "ss_rc_hi", ""])
def test_corner_without_rc_fails(corner):
    with pytest.raises(BenchError):
        side(corner)


# Numbers

@pytest.mark.parametrize("text, value", [("54.9", 54.9), ("1.2f", 1.2e-15), ("3e-15", 3e-15),
                                         ("4.7P", 4.7e-12), ("2k", 2e3), ("1meg", 1e6),
                                         ("1m", 1e-3), (".5u", 0.5e-6)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "1.2ff", "f", "1.2.3", "", "1e"])
def test_garbled_number_fails(text):
    with pytest.raises(BenchError):
        spice_number(text)


# Netlist

NETLIST = """\
* extracted
.subckt cell a b
X0 a b c d sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58
+ w=8 l=20
Rw0 a n1 54.9
rw1 n1 b 2k
Cw0 a b 1.2f
Cw1 a 0 3e-15
C2 b 0 4.7P
.ends cell
"""


def test_scaling_of_r_and_c_lines():
    text, resistors, capacitors = scale_netlist(NETLIST, Factors(capacitance=1.8, resistance=1.3))
    assert (resistors, capacitors) == (2, 3)
    values = scaled_values(text)
    assert values["Rw0"] == pytest.approx(54.9 * 1.3, rel=1e-8)
    assert values["rw1"] == pytest.approx(2e3 * 1.3, rel=1e-8)
    assert values["Cw0"] == pytest.approx(1.2e-15 * 1.8, rel=1e-8)
    assert values["Cw1"] == pytest.approx(3e-15 * 1.8, rel=1e-8)
    assert values["C2"] == pytest.approx(4.7e-12 * 1.8, rel=1e-8)

    # Every other line as it was
    kept = [line for line in NETLIST.splitlines() if line[:1].lower() not in "rc"]
    assert [line for line in text.splitlines() if line[:1].lower() not in "rc"] == kept


@pytest.mark.parametrize("line", ["Rw1 a b", "Cw2 a b 1.2x", "Rw3 a b 54.9 tc1=0.01",
                                  "Cw4 a b c=1f", "Rw5 a b 10\n+ tc1=0.01", "Cw6 a b 1.2.3"])
def test_garbled_r_or_c_line_fails(line):
    with pytest.raises(BenchError):
        scale_netlist(NETLIST.replace(".ends cell", line + "\n.ends cell"), Factors(1.5, 1.5))


# Factors from the rule files

def test_factors_from_a_made_up_excerpt():
    # Lone-wire ratios of the case files: capacitance max/nom 1.5 and 1.2, min/nom 0.9 and 0.8;
    # resistance max/nom 1.1 and 1.3, min/nom 0.75 and 0.85 (layers 1 and 2)
    factors = corner_factors(KIT)
    assert factors["high"].capacitance == pytest.approx(1.5, rel=1e-9)
    assert factors["high"].resistance == pytest.approx(1.3, rel=1e-9)
    assert factors["low"].capacitance == pytest.approx(0.8, rel=1e-9)
    assert factors["low"].resistance == pytest.approx(0.75, rel=1e-9)


def test_rule_tables_are_read_whole():
    layers, tables = read_rules(RULES / "rules.openrcx.sky130A.nom.magic")
    assert layers == 2
    assert len(tables["Metal 1 OVER 0"]) == 3
    assert tables["Metal 2 OVER 0"][-1] == (2.04, 1e-05, 4e-05, 0.0005)
    assert "Metal 1 UNDER 2" in tables


def copy_kit(tmp_path):
    shutil.copytree(KIT, tmp_path / "kit")
    return tmp_path / "kit", tmp_path / "kit" / RULES.relative_to(KIT)


def test_missing_rule_file_fails(tmp_path):
    kit, rules = copy_kit(tmp_path)
    (rules / "rules.openrcx.sky130A.max.magic").unlink()
    with pytest.raises(BenchError, match="no such rule file"):
        corner_factors(kit)


@pytest.mark.parametrize("old, new", [
    ("2.04 0 6e-05 0.044", "2.04 0 6e-05"),               # a short row
    ("2.04 0 6e-05 0.044", "2.04 0 6e-O5 0.044"),         # not a number
    ("DIST count 3 width 0.17", "DIST count 4 width 0.17"),
    ("Metal 2 OVER 0\n", "Metal 2 OVER 1\n"),             # layer 2 lacks OVER 0
    ("LayerCount 2", "LayerCount 3"),
    ("DIAGMODEL ON", "DIAGMODEL ON\nSomething else"),
])
def test_garbled_rule_file_fails(tmp_path, old, new):
    kit, rules = copy_kit(tmp_path)
    path = rules / "rules.openrcx.sky130A.max.magic"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchError):
        corner_factors(kit)


def test_truncated_rule_file_fails(tmp_path):
    kit, rules = copy_kit(tmp_path)
    path = rules / "rules.openrcx.sky130A.min.magic"
    path.write_text(path.read_text().split("END DIST")[0])
    with pytest.raises(BenchError, match="ends inside"):
        corner_factors(kit)


# Deck

def test_deck_keeps_its_control_part(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=2.2\n")
    deck = Path("tb/startup.spice").read_text()
    built = assemble(deck, header, tmp_path / "wiring.spice")

    def control(text):
        return text[text.index(".control"):text.index(".endc")]

    assert control(built) == control(deck)
    assert not re.search(r"^\.lib|\.\./build", built, re.M)
    includes = re.findall(r"^\.include (.*)$", built, re.M)
    assert includes == [str(header), str(tmp_path / "wiring.spice")]

    # The header's supply comes after the deck's own
    assert built.index(".param vdd=3.3") < built.index(f".include {header}")


def test_deck_that_resets_a_header_parameter_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.2\n")
    deck = "title\n.include cell.spice\n.param vdd=3.3\n.end\n"
    with pytest.raises(BenchError):
        assemble(deck, header, tmp_path / "wiring.spice")


def test_deck_without_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.2\n")
    with pytest.raises(BenchError):
        assemble("title\nv1 a 0 1\n.end\n", header, tmp_path / "wiring.spice")


def test_figures_must_all_be_printed():
    output = "t90_ramp = 18.532\nt90_release = 0.679\niout_end = 8.52783\niout_end = 8.52783\n"
    assert figures(output)[0] == "t90_ramp = 18.532"
    assert len(figures(output)) == 4
    with pytest.raises(BenchError):
        figures(output.replace("t90_release", "t90_rel"))
    with pytest.raises(BenchError):
        figures(output.replace("0.679", "nan"))


def test_netlist_without_resistors_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell a b\nCw0 a b 1f\n.ends cell\n")
    (tmp_path / "header.spice").write_text(".param vdd=2.2\n")
    for name, value in [("SIGNOFF_CORNER", "ss_rc_high"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("PDK_ROOT", str(KIT))]:
        monkeypatch.setenv(name, value)
    assert wiring.main() == 1
    assert not (tmp_path / "run.spice").exists()


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main() == 1


# Hand calculation

def test_scaled_rc_against_a_hand_calculation(tmp_path):
    # A 1 kohm wiring resistor into 1 nF of wiring capacitance, loaded by a fixed 1 kohm
    # of the bench. With resistors times 1.3 and capacitors times 1.8 the output settles at
    # 1 / (1 + 1.3) = 0.4348 V with a time constant of (1.3k || 1k) * 1.8 nF = 1.0174 us.
    # Swapped factors would give 0.357 V and 0.836 us.
    cell = ".subckt line in out\nRw0 in out 1k\nCw0 out 0 1n\n.ends line\n"
    text, _, _ = scale_netlist(cell, Factors(capacitance=1.8, resistance=1.3))
    (tmp_path / "line.spice").write_text(text)
    deck = f"""scaled line
.include {tmp_path / 'line.spice'}
vin in 0 pwl(0 0 1n 1)
xline in out line
rload out 0 1k
.control
tran 2n 20u
meas tran final find v(out) at=20u
let level = 0.632121 * final
meas tran tau when v(out)=$&level rise=1
echo "final = $&final"
echo "tau = $&tau"
.endc
.end
"""
    output = run_ngspice(deck, tmp_path, 120)
    final = float(re.search(r"^final = (\S+)", output, re.M).group(1))
    tau = float(re.search(r"^tau = (\S+)", output, re.M).group(1))

    resistance = 1.3e3 * 1e3 / (1.3e3 + 1e3)
    assert final == pytest.approx(1 / (1 + 1.3), rel=1e-3)
    assert tau == pytest.approx(resistance * 1.8e-9 + 0.5e-9, rel=5e-3)

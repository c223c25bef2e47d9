from pathlib import Path

import pytest

from nutbias.design import DesignError, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_minimal_expansion():
    design = load(CASES / "design_minimal.toml")
    assert design.name == "minimal"
    assert design.ports == ("d", "g", "s")

    rows = [(one.name, one.drain, one.gate, one.source, one.body) for one in design.instances()]
    assert rows == [
        ("MA_U1_S1", "d", "g", "ma_u1_n1", "s"),
        ("MA_U1_S2", "ma_u1_n1", "g", "ma_u1_n2", "s"),
        ("MA_U1_S3", "ma_u1_n2", "g", "s", "s"),
        ("MA_U2_S1", "d", "g", "ma_u2_n1", "s"),
        ("MA_U2_S2", "ma_u2_n1", "g", "ma_u2_n2", "s"),
        ("MA_U2_S3", "ma_u2_n2", "g", "s", "s"),
        ("MB", "s", "g", "d", "d"),
    ]
    first, last = design.instances()[0], design.instances()[-1]
    assert (first.model, first.w, first.l) == ("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 20.0)
    assert (last.model, last.w, last.l) == ("sky130_fd_pr__pfet_g5v0d10v5", 2.0, 2.0)


def test_symmetric_cell():
    design = load(ROOT / "design" / "sbcs_symmetric.toml")
    assert design.ports == ("vdd", "vss", "iout", "vbp", "vbn")
    instances = design.instances()
    assert len(instances) == sum(device.series * device.units for device in design.devices)
    assert len({one.name.lower() for one in instances}) == len(instances)
    assert all(one.l <= 20.0 for one in instances)

    for device in design.devices:
        stack = [one for one in instances if one.device is device and one.unit == 1]
        assert stack[0].drain == device.drain and stack[-1].source == device.source
        for upper, lower in zip(stack, stack[1:]):
            assert upper.source == lower.drain


def test_segment_of_exactly_20um_passes():
    design = load(CASES / "design_minimal.toml")
    assert design.segments["n1l20"].l == 20.0


@pytest.mark.parametrize("case, words", [
    ("design_syntax_error.toml", "TOML syntax error"),
    ("design_no_cell.toml", "no [cell] table"),
    ("design_no_ports.toml", "[cell] needs ports"),
    ("design_unknown_segment.toml", "device MB: unknown segment 'p2l3'"),
    ("design_segment_20p001.toml", "segment n1l20: l = 20.001 um is longer than 20 um"),
    ("design_segment_20p21.toml", "segment n1l20: l = 20.21 um is longer than 20 um"),
    ("design_zero_w.toml", "segment n1l20: w must be positive"),
    ("design_negative_l.toml", "segment p2l2: l must be positive"),
    ("design_zero_series.toml", "device MA: series must be positive"),
    ("design_negative_units.toml", "device MA: units must be positive"),
    ("design_missing_gate.toml", "device MB: missing gate"),
    ("design_unknown_model.toml", "segment p2l2: unknown model 'nokit__pfet_g5v0d10v5'"),
    ("design_duplicate_device.toml", "device MA: duplicate device name"),
])
def test_bad_design_fails(case, words):
    path = CASES / case
    with pytest.raises(DesignError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    assert words in message


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(DesignError, match=r"absent\.toml: no such design file"):
        load(path)


def test_garbled_bytes_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"[cell]\nname = \"x\"\n\x00\xff\xfe garbage")
    with pytest.raises(DesignError, match="garbled.toml"):
        load(path)


@pytest.mark.parametrize("old, new, words", [
    ("series = 3", "series = 2.5", "series must be an integer"),
    ("units = 2", "units = true", "units must be an integer"),
    ("w = 1.0", 'w = "1.0"', "w must be a number"),
    ('drain = "d"', 'drain = "d d"', "is not a valid net name"),
    ('series = 3', 'series = 3\nseries_typo = 1', "unknown key series_typo"),
    ('ports = ["d", "g", "s"]', 'ports = ["d", "g", "s", "q"]', "port q connects to no device"),
    ('ports = ["d", "g", "s"]', 'ports = ["d", "g", "d"]', "name a port twice"),
    ('source = "d"\nbody = "d"', 'source = "ma_u1_n1"\nbody = "d"', "stack net ma_u1_n1 is also a terminal"),
])
def test_other_bad_entries_fail(tmp_path, old, new, words):
    text = (CASES / "design_minimal.toml").read_text()
    assert old in text
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DesignError, match="bad.toml") as caught:
        load(path)
    assert words in str(caught.value)


def test_instance_name_clash_fails(tmp_path):
    text = (CASES / "design_minimal.toml").read_text().replace('name = "MB"', 'name = "MA_U1_S1"')
    path = tmp_path / "clash.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match="instance name MA_U1_S1"):
        load(path)

import numpy as np
import pytest

from nutbias.extract import (ExtractError, fit_sweep, forward_level, pinch_off_term, read_table,
                             thermal_voltage)

PHIT = thermal_voltage(27.0)


def acm_curve(n=2.0, vt0=0.9, i_s=50e-9, floor=2e-12, step=0.005):
    vg = np.arange(0.0, 2.0 + step / 2, step)
    return vg, i_s * forward_level((vg - vt0) / n / PHIT) + floor


def test_pinch_off_equals_source_at_level_three():
    # relation (4) by hand: sqrt(4) - 2 + ln(sqrt(4) - 1) = 0
    assert pinch_off_term(3.0) == pytest.approx(0.0, abs=1e-12)
    assert pinch_off_term(0.01) == pytest.approx(np.sqrt(1.01) - 2 + np.log(np.sqrt(1.01) - 1))


def test_forward_level_round_trip():
    levels = np.array([1e-4, 0.1, 1.0, 3.0, 30.0, 300.0])
    assert forward_level(pinch_off_term(levels)) == pytest.approx(levels, rel=1e-9)


def test_fit_recovers_acm_values():
    vg, current = acm_curve(n=1.9, vt0=0.85, i_s=40e-9)
    fit = fit_sweep(vg, current)
    assert fit.n == pytest.approx(1.9, rel=0.01)
    assert fit.vt0 == pytest.approx(0.85, abs=0.005)
    assert fit.i_s == pytest.approx(40e-9, rel=0.02)
    assert fit.sheet(w=2.0, l=20.0) == pytest.approx(400e-9, rel=0.02)


def test_fit_scales_with_current():
    vg, current = acm_curve(i_s=20e-9)
    _, doubled = acm_curve(i_s=40e-9)
    assert fit_sweep(vg, doubled).i_s / fit_sweep(vg, current).i_s == pytest.approx(2.0, rel=0.02)


def test_fit_does_not_depend_on_sweep_direction():
    vg, current = acm_curve()
    forward = fit_sweep(vg, current)
    backward = fit_sweep(vg[::-1], current[::-1])
    assert (backward.n, backward.vt0, backward.i_s) == pytest.approx((forward.n, forward.vt0, forward.i_s))


def test_fit_takes_pmos_signs():
    vg, current = acm_curve()
    fit = fit_sweep(-vg, -current)
    assert fit.vt0 == pytest.approx(0.9, abs=0.005)


def test_sweep_that_stops_in_weak_inversion_fails():
    vg, current = acm_curve(vt0=1.8)
    with pytest.raises(ExtractError, match="reaches 3"):
        fit_sweep(vg[vg < 1.6], current[vg < 1.6])


def test_sweep_under_the_floor_fails():
    vg = np.linspace(0, 2, 100)
    with pytest.raises(ExtractError, match="leakage floor"):
        fit_sweep(vg, np.full_like(vg, 2e-12))


@pytest.mark.parametrize("change", ["nan", "length", "short", "repeat"])
def test_bad_sweeps_fail(change):
    vg, current = acm_curve()
    if change == "nan":
        current[50] = np.nan
    elif change == "length":
        current = current[:-1]
    elif change == "short":
        vg, current = vg[:5], current[:5]
    else:
        vg[10] = vg[11]
    with pytest.raises(ExtractError):
        fit_sweep(vg, current)


def test_read_table(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" v-sweep i(va) i(vb)\n 0.0 1e-12 2e-12\n 0.1 3e-12 4e-12\n")
    names, data = read_table(table)
    assert names == ["v-sweep", "i(va)", "i(vb)"]
    assert data.shape == (2, 3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep i(va)\n", "no data rows"),
    (" v-sweep i(va)\n 0.0 1e-12 5\n", "expected 2 columns"),
    (" v-sweep i(va)\n 0.0 one\n", "not a number"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    table = tmp_path / "sweep.txt"
    table.write_text(text)
    with pytest.raises(ExtractError, match=message):
        read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ExtractError, match="no such"):
        read_table(tmp_path / "absent.txt")

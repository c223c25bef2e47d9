"""Tables of the running-point model, parsed once for every place."""

import csv
import dataclasses
import functools
import math
from collections import Counter
from pathlib import Path

import pytest

from nutbias import params, predict, spread, supply
from nutbias.params import ParameterError, Parameters
from nutbias.supply import SupplyError

ROOT = Path(__file__).resolve().parent.parent
FILES = {"table_path": ROOT / predict.PARAMS, "levels": ROOT / predict.LEVEL_TABLE,
         "shares": ROOT / predict.SHARE_TABLE, "drain": ROOT / supply.DRAIN, "stack": ROOT / supply.STACK}
DRAIN_HEADER = ",".join(supply.DRAIN_COLUMNS)


@functools.cache
def plain_table(path):
    """Every row of a table as a dict of its fields, read with the csv module."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    header, *rows = csv.reader(lines)
    return [dict(zip(header, fields)) for fields in rows]


def plain_rows(path, corner, temp):
    return [row for row in plain_table(path) if row["corner"] == corner and abs(float(row["temp_c"]) - temp) <= 1e-9]


def bits(value):
    """value with each float as its hex digits and each dict as a list of its items, so that == compares
    floats bit for bit and dicts in their order."""
    if isinstance(value, float):
        return value.hex()
    if dataclasses.is_dataclass(value):
        return bits(dataclasses.astuple(value))
    if isinstance(value, dict):
        return [(bits(key), bits(item)) for key, item in value.items()]
    if isinstance(value, (list, tuple)):
        return [bits(item) for item in value]
    return value


def numbers(row, *names):
    return [float(row[name]) for name in names]


# Against a plain reading

@pytest.mark.parametrize("place", ["tt27", "ss-40", "fs85"])
def test_tables_hold_what_a_plain_reading_of_the_files_gives(place):
    corner, temp = spread.PLACES[place]
    table, drains, stacks = supply.places_tables({place: (corner, temp)}, **FILES)[place]

    for method, rows in (("gate", table.rows), ("source", table.scm.rows)):
        expected = [Parameters(row["segment"], row["model"], *numbers(row, "w_um", "l_um", "n", "vt0_v", "ish_a"),
                               method, float(row["phit_factor"]))
                    for row in plain_rows(FILES["table_path"], corner, temp) if row["method"] == method]
        assert bits(rows) == bits(expected)

    ladders = {}
    for row in plain_rows(FILES["levels"], corner, temp):
        ladders.setdefault((row["method"], row["segment"]), []).append(Parameters(
            row["segment"], row["model"], *numbers(row, "w_um", "l_um", "n", "vt0_v", "ish_a"), row["method"],
            *numbers(row, "phit_factor", "level")))
    assert bits(table.levels.ladders) == bits({key: tuple(sorted(rows, key=lambda row: row.level))
                                               for key, rows in ladders.items()})
    assert table.levels.refused == {}

    curves = {}
    for row in plain_rows(FILES["shares"], corner, temp):
        curves.setdefault(row["segment"], {}).setdefault(int(float(row["series"])), []).append(
            (math.log(float(row["id_a"])), float(row["share"])))
    curves = {segment: {series: tuple(zip(*sorted(points))) for series, points in sorted(by_series.items())}
              for segment, by_series in curves.items()}
    assert bits(table.levels.shares.curves) == bits(curves)
    assert table.levels.shares.refused == {}

    expected = {}
    for row in plain_rows(FILES["drain"], corner, temp):
        level, vds, dibl, gds_id = numbers(row, "level", "vds_v", "dibl_mv_per_v", "gds_per_id")
        expected.setdefault(row["segment"], {})[(level, vds)] = (dibl, gds_id)
    assert bits(drains) == bits(expected) and drains.refused == {}

    expected, grid = {}, {}
    for row in plain_rows(FILES["stack"], corner, temp):
        series, level, vds, share = numbers(row, "series", "level", "vds_v", "share")
        assert supply.stack_refusal(series, level, vds, share) is None
        expected.setdefault(row["segment"], {})[(int(series), level, vds)] = share
        grid.setdefault(int(series), set()).add((level, vds))
    holes = {(segment, series) for segment, points in expected.items() for series, wanted in grid.items()
             if not wanted <= {(level, vds) for count, level, vds in points if count == series}}
    assert bits(stacks) == bits(expected)
    assert set(stacks.refused) == holes and stacks.counts == tuple(sorted(grid))


# Reading once

def test_fifteen_places_read_each_file_once(monkeypatch):
    monkeypatch.setattr(params, "_PARSED", {})
    monkeypatch.setattr(params, "SETTLED", 0)
    reads = Counter()
    read_text = Path.read_text

    def counted(path, *arguments, **options):
        reads[path.resolve()] += 1
        return read_text(path, *arguments, **options)

    monkeypatch.setattr(Path, "read_text", counted)
    found = supply.places_tables(spread.PLACES, **FILES)
    assert list(found) == list(spread.PLACES)
    assert reads == Counter({path.resolve(): 1 for path in FILES.values()})
    supply.place_tables("tt", 27.0, *FILES.values())
    assert reads == Counter({path.resolve(): 1 for path in FILES.values()})


@pytest.mark.parametrize("name, error", [("table_path", ParameterError), ("levels", ParameterError),
                                         ("shares", ParameterError), ("drain", SupplyError), ("stack", SupplyError)])
def test_missing_table_fails_naming_the_place(tmp_path, name, error):
    files = dict(FILES, **{name: tmp_path / "none.csv"})
    with pytest.raises(error, match=r"^tt27: .*none.csv: No such file or directory"):
        supply.places_tables({"tt27": ("tt", 27.0), "ss-40": ("ss", -40.0)}, **files)


def drain_file(tmp_path, dibl="8.5", late="0.17"):
    """A drain table of one segment at tt, 27 C and ss, -40 C (row 3)."""
    path = tmp_path / "drain.csv"
    path.write_text(f"{DRAIN_HEADER}\nm,tt,27,s,1,1,0.1,0.8,0.5,{dibl},0.19\nm,ss,-40,s,1,1,0.1,0.9,0.5,7.5,{late}\n")
    return path


@pytest.mark.parametrize("late, message", [("O.17", "row 3 does not parse"), ("0.17,1", "row 3 has 12 fields")])
def test_garbled_row_at_another_place_fails(tmp_path, late, message):
    path = drain_file(tmp_path, late=late)
    for _ in range(2):
        with pytest.raises(SupplyError, match=message):
            supply.drain_rows("tt", 27.0, path)


def test_garbled_row_written_after_a_good_read_fails(tmp_path, monkeypatch):
    # With SETTLED at 0 the good reading is kept, so the garbled row goes in at a new size
    monkeypatch.setattr(params, "SETTLED", 0)
    path = drain_file(tmp_path)
    assert supply.drain_rows("ss", -40.0, path) == {"s": {(0.1, 0.5): (7.5, 0.17)}}
    drain_file(tmp_path, "8.5.1")
    with pytest.raises(SupplyError, match="row 2 does not parse"):
        supply.drain_rows("ss", -40.0, path)


def test_garbled_row_written_right_after_a_good_read_fails(tmp_path):
    path = drain_file(tmp_path)
    assert supply.drain_rows("ss", -40.0, path) == {"s": {(0.1, 0.5): (7.5, 0.17)}}
    drain_file(tmp_path, "8.x")
    with pytest.raises(SupplyError, match="row 2 does not parse"):
        supply.drain_rows("ss", -40.0, path)


@pytest.mark.parametrize("settled, dibl", [(0, "8.25"), (params.SETTLED, "8.6")], ids=["new size", "same size"])
def test_table_rewritten_between_two_reads_is_read_again(tmp_path, monkeypatch, settled, dibl):
    monkeypatch.setattr(params, "SETTLED", settled)
    path = drain_file(tmp_path)
    assert supply.drain_rows("tt", 27.0, path) == {"s": {(0.1, 0.5): (8.5, 0.19)}}
    drain_file(tmp_path, dibl)
    assert supply.drain_rows("tt", 27.0, path) == {"s": {(0.1, 0.5): (float(dibl), 0.19)}}

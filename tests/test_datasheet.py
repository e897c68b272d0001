# ------------------------------------------------------------------------------
# tests/test_datasheet.py    datasheet tables from the committed Liberty
# ------------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import pytest

from zolin import datasheet, liberty
from zolin.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "tests" / "cases" / "datasheet" / "values.csv"


def values(path=VALUES):
    found = {}
    datasheet.model.read_rows(path, {"swing"}, found)
    return found


# -- toggle rate ---------------------------------------------------------------
@pytest.mark.parametrize("rise, fall", ((2e-9, 1e-9), (1e-9, 2e-9)))
def test_toggle_rate_takes_the_slower_edge(rise, fall):
    rate = datasheet.toggle_rate(rise, fall)
    assert rate == pytest.approx(1 / (2 * math.log(10) / math.log(4) * 2e-9))


@pytest.mark.parametrize("rise, fall", ((0.0, 0.0), (-1e-9, -2e-9)))
def test_transitions_that_are_not_positive_fail(rise, fall):
    with pytest.raises(DatasheetError):
        datasheet.toggle_rate(rise, fall)


def test_single_pole_factor_against_the_exponential():
    # 0 to 90 % of 1 - exp(-t) over 20 to 80 %
    assert datasheet.SINGLE_POLE_90 == pytest.approx(
        -math.log(0.1) / (-math.log(0.2) + math.log(0.8)))


# -- tables --------------------------------------------------------------------
def test_every_cell_and_corner_is_in_the_tables():
    text = datasheet.write(datasheet.load(ROOT / "lib"), values(), "the test run")
    for name in ("csl_inv_x1", "csl_buf_x2", "csl2cmos_x1", "csl_tap", "csl_bias_ref",
                 "csl_fill_1", "csl_fill_2", "csl_fill_4", "csl_fill_8"):
        assert f"``{name}``" in text
    assert "the test run" in text and text.count("commit ") >= 2


def test_static_current_is_leakage_over_vdd():
    library = liberty.read(ROOT / "lib" / "zolin_tt.lib")
    cell = library.one("cell", "csl_inv_x1")
    states = datasheet.static_currents(cell, 1.2)
    low = [one for one in cell.all("leakage_power") if one.attributes["when"] == "!A"][0]
    assert states["!A"] == pytest.approx(low.number("value") * 1e-9 / 1.2)


def test_values_without_the_swing_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError):
        datasheet.write(datasheet.load(ROOT / "lib"), values(tmp_path / "values.csv"), "x")


def test_library_without_its_run_fails(tmp_path):
    for path in (ROOT / "lib").glob("*.lib"):
        shutil.copy(path, tmp_path)
    first = tmp_path / "zolin_ss.lib"
    first.write_text(first.read_text().replace("(make liberty) at commit", "at", 1))
    with pytest.raises(DatasheetError):
        datasheet.write(datasheet.load(tmp_path), values(), "x")


def test_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        datasheet.load(tmp_path)


def test_committed_datasheet_names_a_signoff_run():
    text = " ".join((ROOT / "doc" / "datasheet.rst").read_text().split())
    assert re.search(r"from the figures of signoff run signoff/zolin\.toml on commit \w+\.",
                     text)
    assert re.search(r"written by make liberty at commit \w+", text)

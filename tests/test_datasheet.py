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


def toggle_section(text):
    return text[text.index("5 Maximum toggle rate"):text.index("6 Thresholds")]


def test_csl2cmos_x1_gets_no_toggle_rate():
    found = datasheet.load(ROOT / "lib")
    section = toggle_section(datasheet.write(found, values(), "x"))
    rows = [line.split() for line in section.splitlines()
            if line.startswith("``") and line.split()[1:2] in (["tt"], ["ss"])]
    assert len(rows) == 6
    assert [row[2:] for row in rows if row[0] == "``csl2cmos_x1``"] == [["not", "given"]] * 2
    assert all(row[2].isdigit() for row in rows if row[0] != "``csl2cmos_x1``")
    assert "The formula holds for ``csl_inv_x1`` and ``csl_buf_x2``." in " ".join(section.split())


def test_withheld_rates_are_the_formula_of_the_output_transitions():
    found = datasheet.load(ROOT / "lib")
    section = " ".join(toggle_section(datasheet.write(found, values(), "x")).split())
    for corner in ("tt", "ss"):
        library = liberty.read(ROOT / "lib" / f"zolin_csl2cmos_{corner}.lib")
        reference = liberty.read(ROOT / "lib" / f"zolin_{corner}.lib")
        load = datasheet.verilog.rated_load(reference)
        slew = datasheet.verilog.chain_slew(reference, load)
        figures = datasheet.timing_figures(library, library.one("cell", "csl2cmos_x1"),
                                           slew, load)
        rate = datasheet.toggle_rate(1e-9 * figures["rise_transition"],
                                     1e-9 * figures["fall_transition"])
        assert f"{1e-6 * rate:.0f} MHz ({corner})" in section


def test_library_without_csl2cmos_x1_fails(tmp_path):
    for path in (ROOT / "lib").glob("*.lib"):
        shutil.copy(path, tmp_path)
    other = tmp_path / "zolin_csl2cmos_ss.lib"
    other.write_text(other.read_text().replace("csl2cmos_x1", "csl2cmos_x9"))
    with pytest.raises(DatasheetError):
        datasheet.write(datasheet.load(tmp_path), values(), "x")


def test_committed_datasheet_has_the_delay_and_rate_words():
    text = " ".join((ROOT / "doc" / "datasheet.rst").read_text().split())
    assert ("These are the tables' values at a straight input ramp. Driven by a real x1 "
            "stage, ``csl_inv_x1``'s fall is longer and its rise shorter than listed") in text
    assert ("``csl2cmos_x1``'s rate is set by its input branch, not by its output "
            "transition.") in text
    assert re.search(r"``csl2cmos_x1``\s+\w+\s+\d", toggle_section(
        (ROOT / "doc" / "datasheet.rst").read_text())) is None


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

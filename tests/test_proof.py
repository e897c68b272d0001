# ------------------------------------------------------------------------------
# tests/test_proof.py    margins over temperature from signoff's values
# ------------------------------------------------------------------------------

import pytest

from zolin import proof
from zolin.proof import ProofError

LEAST = {"nm_h": 0.10, "nm_l": 0.10, "swing": 0.50}
HEADER = "row,where,value,unit,netlist\n"


def lines(changes=None, drop=None):
    """Every figure at every corner and temperature, 0.2 V over its limit
    unless changes gives it; drop leaves one line out."""
    changes = changes or {}
    out = []
    for corner in proof.CORNERS:
        for temp in proof.TEMPS:
            for figure in proof.FIGURES:
                key = (figure, False, corner, temp)
                value = changes.get(key, LEAST[figure] + 0.2)
                if key != drop:
                    out.append(f"{figure},{corner} temp={temp:g},{value},V,layout")
                if temp in proof.SAMPLED:
                    key = (figure, True, corner, temp)
                    low = changes.get(key, LEAST[figure] + 0.15)
                    if key != drop:
                        where = f'"{corner} temp={temp:g}, 3sigma of 30 samples"'
                        out.append(f"{figure}_3sigma,{where},{low},V,layout")
                        out.append(f"{figure}_3sigma,{where},{low + 0.1},V,layout")
    return out


def write(tmp_path, text_lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "\n".join(text_lines) + "\n")
    return path


def run(tmp_path, changes=None, drop=None):
    values = proof.read([write(tmp_path, lines(changes, drop))])
    return proof.table(values, LEAST)


# -- limits --------------------------------------------------------------------
@pytest.mark.parametrize("figure", proof.FIGURES)
def test_just_under_and_just_over_each_limit(tmp_path, figure):
    under = run(tmp_path, {(figure, False, "ss", 85.0): LEAST[figure] - 0.0005})
    assert proof.missed(under) == [85.0]
    over = run(tmp_path, {(figure, False, "ss", 85.0): LEAST[figure] + 0.0005})
    assert proof.missed(over) == []


def test_sampled_figure_is_the_lower_bound(tmp_path):
    rows = run(tmp_path, {("nm_l", True, "tt", -40.0): 0.0995})
    assert proof.missed(rows) == [-40.0]


def test_only_the_missing_temperature_is_named(tmp_path):
    rows = run(tmp_path, {("nm_h", True, "ss", -40.0): 0.09,
                          ("nm_l", False, "tt", -40.0): 0.08})
    assert proof.missed(rows) == [-40.0]


# -- worst ---------------------------------------------------------------------
@pytest.mark.parametrize("cold, hot, temp", ((0.15, 0.16, -40.0), (0.16, 0.15, 125.0)))
def test_worst_temperature_in_both_orders(tmp_path, cold, hot, temp):
    rows = run(tmp_path, {("nm_h", False, "tt", -40.0): cold,
                          ("nm_h", False, "tt", 125.0): hot})
    corner, found, margin = proof.worst(rows)[("nm_h", False)]
    assert (corner, found) == ("tt", temp)
    assert margin == pytest.approx(0.05)


def test_worst_corner_in_both_orders(tmp_path):
    for tt, ss, corner in ((0.15, 0.16, "tt"), (0.16, 0.15, "ss")):
        rows = run(tmp_path, {("swing", False, "tt", 0.0): tt + 0.4,
                              ("swing", False, "ss", 0.0): ss + 0.4})
        assert proof.worst(rows)[("swing", False)][:2] == (corner, 0.0)


# -- missing and garbled -------------------------------------------------------
@pytest.mark.parametrize("drop", (("nm_h", False, "tt", 0.0), ("swing", True, "ss", 85.0)))
def test_missing_temperature_fails(tmp_path, drop):
    with pytest.raises(ProofError):
        run(tmp_path, drop=drop)


@pytest.mark.parametrize("bad", ("nm_h,tt temp=cold,0.2,V,layout",
                                 "nm_h,tt temp=0,0.2x,V,layout",
                                 "nm_h,tt temp=0,0.2,V",
                                 "nm_h,tt temp=0,nan,V,layout",
                                 'nm_h,"tt temp=0, 3sigma of 30 samples",0.2,V,layout'))
def test_garbled_line_fails(tmp_path, bad):
    with pytest.raises(ProofError):
        proof.read([write(tmp_path, lines() + [bad])])


def test_figure_given_twice_fails(tmp_path):
    with pytest.raises(ProofError):
        proof.read([write(tmp_path, lines()), write(tmp_path, lines(), "again.csv")])


def test_sampled_figure_with_one_bound_fails(tmp_path):
    text = lines()
    first = next(index for index, line in enumerate(text) if "_3sigma" in line)
    del text[first]
    with pytest.raises(ProofError):
        proof.read([write(tmp_path, text)])


def test_missing_or_foreign_file_fails(tmp_path):
    with pytest.raises(ProofError):
        proof.read([tmp_path / "none.csv"])
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(ProofError):
        proof.read([tmp_path / "other.csv"])


def test_limits_are_the_specifications():
    assert proof.limits() == {"nm_h": 0.10, "nm_l": 0.10, "swing": 0.50}


def test_report_names_the_missed_temperature(tmp_path):
    rows = run(tmp_path, {("nm_l", True, "tt", 125.0): 0.095})
    text = proof.report(rows, LEAST)
    assert text.splitlines()[-1] == "missed at: 125 C"

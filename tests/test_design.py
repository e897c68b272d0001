# ------------------------------------------------------------------------------
# tests/test_design.py    table of design values
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zolin import design, stages
from zolin.design import DesignError

CDL = Path(__file__).parent.parent / "cdl" / "csl_inv_x1.cdl"


def copy(tmp_path, old=None, new=None):
    text = design.TABLE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "values.toml"
    path.write_text(text)
    return path


def test_committed_table_reads():
    table = design.load()
    assert table["stage"]["gv"] > 1


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError):
        design.load(tmp_path / "none.toml")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(DesignError):
        design.load(copy(tmp_path, "= 5.0\n", "= 5.0.0\n"))


@pytest.mark.parametrize("old, new", [
    ("gv        = 5.0", "# gv removed"),
    ("lc        = 0.13", "lc        = 0.13\nlength = 1.0"),
    ("[bias]", "[biasing]"),
    ("wl        = 0.5", 'wl        = "0.5"'),
    ("wl        = 0.5", "wl        = true"),
    ("wl        = 0.5", "wl        = 0.0"),
    ("wl        = 0.5", "wl        = -0.5"),
    ("pair_fingers     = 8", "pair_fingers     = 8.0"),
    ("l_fingers = 2\n", "l_fingers = 2.0\n"),
    ("wd        = 0.3\n", "wd        = 0.0\n"),
    ("divider_strips = 25", "divider_strips = 25.5"),
])
def test_wrong_entry_fails(tmp_path, old, new):
    with pytest.raises(DesignError):
        design.load(copy(tmp_path, old, new))


def test_smallest_positive_value_reads(tmp_path):
    table = design.load(copy(tmp_path, "= 0.13\n", "= 0.001\n"))
    assert table["stage"]["lc"] == 0.001


@pytest.mark.parametrize("k, strips, above", [
    (0.72, 25, 7),
    (0.96, 25, 1),
    (0.04, 25, 24),
    (0.75, 20, 5),
])
def test_tap_falls_on_a_link(k, strips, above):
    assert design.tap_after({"k": k, "divider_strips": strips}) == above


@pytest.mark.parametrize("k, strips", [
    (0.73, 25),
    (0.72, 24),
    (1.0, 25),
    (0.0, 25),
])
def test_tap_inside_a_strip_or_at_an_end_fails(k, strips):
    with pytest.raises(DesignError):
        design.tap_after({"k": k, "divider_strips": strips})


def test_x1_schematic_has_the_table_sizes():
    sizes = {}
    for line in CDL.read_text().splitlines():
        if line.startswith("M"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            sizes[line.split()[0]] = (float(values["w"]), float(values["l"]))
    stage = design.STAGE
    assert sizes == {
        "MP": (stage["wp"], stage["lp"]),
        "MC": (stage["wc"], stage["lc"]),
        "ML": (stage["l_fingers"] * stage["wl"], stage["ll"]),
        "MD": (stage["wd"], pytest.approx(stages.StageSize().ld)),
    }


def test_x1_schematic_has_the_table_finger_count():
    counts = {line.split()[0]: int(re.search(r"ng=(\d+)", line).group(1))
              for line in CDL.read_text().splitlines()
              if line.startswith("M")}
    assert counts["ML"] == design.STAGE["l_fingers"]
    assert counts["MD"] == 1


def test_divider_links_hold_both_taps_on_ascending_stacks():
    reference = {"divider_strips": 25, "k": 0.72}
    assert design.divider_links(reference) == (6, 7, 8)
    # V_REF after 6 strips puts the pull-up's tap after strip 5, a stack end
    with pytest.raises(DesignError):
        design.divider_links({"divider_strips": 25, "k": 0.76})

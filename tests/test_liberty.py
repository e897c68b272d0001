# ------------------------------------------------------------------------------
# tests/test_liberty.py    Liberty reader, table lookup and specify writer
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zolin import liberty, verilog
from zolin.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "liberty" / "small.lib"


def timing(library):
    return library.one("cell", "inv").one("pin", "Y").one("timing")


# -- reader --------------------------------------------------------------------
def test_groups_and_attributes_are_read():
    library = liberty.read(SMALL)
    cell = library.one("cell", "inv")
    assert library.name == "small" and cell.number("area") == 30.24
    assert [one.attributes["when"] for one in cell.all("leakage_power")] == ["!A", "A"]
    assert library.one("operating_conditions").number("voltage") == 1.2
    assert library.attributes["time_unit"] == "1ns"


def test_committed_libraries_are_read():
    for path in sorted((ROOT / "lib").glob("*.lib")):
        library = liberty.read(path)
        assert library.all("cell")


@pytest.mark.parametrize("cut", ("}\n", "  cell (inv) {", ";\n    }"))
def test_garbled_library_fails(tmp_path, cut):
    text = SMALL.read_text()
    index = text.rindex(cut)
    (tmp_path / "bad.lib").write_text(text[:index] + text[index + len(cut):])
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "bad.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "none.lib")


def test_text_after_the_library_fails(tmp_path):
    (tmp_path / "bad.lib").write_text(SMALL.read_text() + "cell (x) { }\n")
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "bad.lib")


def test_missing_attribute_and_group_fail():
    cell = liberty.read(SMALL).one("cell", "inv")
    with pytest.raises(LibertyError):
        cell.number("cell_leakage_power")
    with pytest.raises(LibertyError):
        cell.one("pin", "B")


# -- lookup --------------------------------------------------------------------
def test_lookup_at_grid_points_and_between():
    library = liberty.read(SMALL)
    rise = liberty.table(library, timing(library), "cell_rise")
    assert liberty.lookup(rise, 0.1, 0.02) == 2.0
    assert liberty.lookup(rise, 1.0, 0.01) == 3.0
    assert liberty.lookup(rise, 0.55, 0.03) == pytest.approx(4.0)


def test_rise_and_fall_tables_are_not_swapped():
    library = liberty.read(SMALL)
    rise = liberty.table(library, timing(library), "cell_rise")
    fall = liberty.table(library, timing(library), "cell_fall")
    assert liberty.lookup(rise, 0.1, 0.01) == 1.0
    assert liberty.lookup(fall, 0.1, 0.01) == 0.5


@pytest.mark.parametrize("slew, load", ((0.099, 0.02), (1.001, 0.02), (0.5, 0.0099),
                                        (0.5, 0.0401)))
def test_lookup_just_outside_the_table_fails(slew, load):
    library = liberty.read(SMALL)
    rise = liberty.table(library, timing(library), "cell_rise")
    with pytest.raises(LibertyError):
        liberty.lookup(rise, slew, load)


def test_table_of_the_wrong_size_fails(tmp_path):
    (tmp_path / "bad.lib").write_text(SMALL.read_text().replace('"3.0, 4.0, 6.0"', '"3.0, 4.0"'))
    library = liberty.read(tmp_path / "bad.lib")
    with pytest.raises(LibertyError):
        liberty.table(library, timing(library), "cell_rise")


# -- specify -------------------------------------------------------------------
MODEL = """module inv (
    input  A,
    output Y
);
    assign Y = !A;
endmodule
"""


def test_specify_is_added_then_replaced():
    once = verilog.specify(MODEL, "lib/x.lib", 0.5, 0.03, 1.25, 0.75)
    assert "(A => Y) = (1.2500, 0.7500);" in once
    assert once.index("specify") < once.index("endmodule")
    twice = verilog.specify(once, "lib/x.lib", 0.5, 0.03, 2.0, 1.0)
    assert twice.count("endspecify") == 1 and "(2.0000, 1.0000)" in twice
    assert "assign Y = !A;" in twice


def test_model_without_endmodule_fails():
    with pytest.raises(LibertyError):
        verilog.specify(MODEL.replace("endmodule\n", ""), "lib/x.lib", 0.5, 0.03, 1.0, 1.0)


def test_generated_block_without_end_fails():
    once = verilog.specify(MODEL, "lib/x.lib", 0.5, 0.03, 1.0, 1.0)
    with pytest.raises(LibertyError):
        verilog.specify(once.replace(verilog.END + "\n", ""), "lib/x.lib", 0.5, 0.03, 1.0, 1.0)


def test_committed_models_hold_the_typical_delays():
    library = liberty.read(ROOT / "lib" / "zolin_tt.lib")
    load = verilog.rated_load(library)
    slew = verilog.chain_slew(library, load)
    rise, fall = verilog.delays(library, "csl_inv_x1", slew, load)
    text = (ROOT / "verilog" / "csl_inv_x1.v").read_text()
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in text

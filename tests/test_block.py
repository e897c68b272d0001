# ------------------------------------------------------------------------------
# tests/test_block.py    routed block netlist, floorplan and report
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from zolin import block
from zolin import template as t
from zolin.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
SITES = block.read_sites(ROOT / "lef")


# -- committed views -----------------------------------------------------------
def test_committed_views_equal_generated():
    assert (ROOT / "flow" / "zolin_block.v").read_text() == block.verilog(SITES)
    assert (ROOT / "flow" / "zolin_block_floorplan.tcl").read_text() == block.floorplan(SITES)


def test_every_row_cell_is_in_the_netlist():
    used = {one.cell for one in block.instances(SITES)}
    assert used == set(SITES)


def test_instance_names_are_unique():
    names = [one.name for one in block.instances(SITES)]
    assert len(names) == len(set(names))


def test_every_chain_net_has_one_driver_and_one_load_or_more():
    drivers, loads = {}, {}
    for one in block.logic():
        for pin, net in one.pins:
            (drivers if pin == "Y" else loads).setdefault(net, []).append(one.name)
    assert all(len(names) == 1 for names in drivers.values())
    inner = [net for net in drivers if not net.startswith("Y[")]
    assert all(net in loads for net in inner)
    assert sorted(net for net in loads if net not in drivers) == [f"A[{n}]" for n in range(block.CHAINS)]


# -- cell sizes ----------------------------------------------------------------
def write_lef(folder, name, size):
    (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {size} ;\nEND {name}\n")


def lef_folder(tmp_path, **sizes):
    for name, count in SITES.items():
        write_lef(tmp_path, name, f"{count * t.SITE_WIDTH:g} BY {t.HEIGHT:g}")
    for name, size in sizes.items():
        write_lef(tmp_path, name, size)
    return tmp_path


def test_sites_read_from_lef(tmp_path):
    assert block.read_sites(lef_folder(tmp_path)) == SITES


@pytest.mark.parametrize("size", ["4.8 BY 6.2", "4.81 BY 6.3", "x BY 6.3", "0 BY 6.3"])
def test_wrong_or_garbled_size_fails(tmp_path, size):
    with pytest.raises(BlockError):
        block.read_sites(lef_folder(tmp_path, csl_inv_x1=size))


def test_lef_without_size_fails(tmp_path):
    folder = lef_folder(tmp_path)
    (folder / "csl_tap.lef").write_text("MACRO csl_tap\nEND csl_tap\n")
    with pytest.raises(BlockError):
        block.read_sites(folder)


def test_missing_cell_fails(tmp_path):
    folder = lef_folder(tmp_path)
    (folder / "csl_fill_2.lef").unlink()
    with pytest.raises(BlockError, match="csl_fill_2"):
        block.read_sites(folder)


# -- decoupling rule -----------------------------------------------------------
@pytest.mark.parametrize("sites, count", [(0, 0), (1, 1), (24, 1), (25, 2), (48, 2), (49, 3)])
def test_rule_fill_count(sites, count):
    assert block.rule_fill_count(sites) == count


def test_negative_logic_sites_fail():
    with pytest.raises(BlockError):
        block.rule_fill_count(-1)


def test_netlist_holds_the_rule_fill_and_every_width():
    cells = block.logic()
    logic_sites = sum(SITES[one.cell] for one in cells)
    fills = [one.cell for one in block.fills(logic_sites)]
    assert fills.count(block.RULE_FILL) == -(-logic_sites // 24)
    assert set(fills) == set(block.FILLS)


# -- taps ----------------------------------------------------------------------
def test_tap_pitch_at_the_interval_passes():
    columns = block.tap_columns(218, 10, pitch=52)
    assert columns == [0, 52, 104, 156, 208]
    assert 52 * t.SITE_WIDTH <= t.TAP_INTERVAL


def test_tap_pitch_one_site_past_the_interval_fails():
    with pytest.raises(BlockError, match="over"):
        block.tap_columns(228, 10, pitch=53)


def test_last_column_ends_the_row_even_off_pitch():
    columns = block.tap_columns(200, 10, pitch=52)
    assert columns[-1] == 190
    assert all(b - a <= 52 for a, b in zip(columns, columns[1:]))


def test_row_too_short_for_two_taps_fails():
    with pytest.raises(BlockError):
        block.tap_columns(19, 10, pitch=52)


def taps_by_row(placed):
    rows = {}
    for one in placed:
        if one.cell == block.TAP:
            rows.setdefault(one.row, []).append(one.site)
    return rows


def test_taps_end_every_row_and_form_columns():
    placed = block.fixed_cells(SITES)
    width = block.row_sites(SITES)
    rows = taps_by_row(placed)
    assert sorted(rows) == list(range(block.ROWS))
    for sites in rows.values():
        assert min(sites) == 0 and max(sites) == width - SITES[block.TAP]
    assert all(rows[row] == rows[1] for row in range(1, block.ROWS))
    assert set(rows[0]) < set(rows[1])


def test_rows_alternate_orientation():
    for one in block.fixed_cells(SITES):
        assert one.orient == ("R0" if one.row % 2 == 0 else "MX")


def test_no_tap_overlaps_the_bias_slice():
    placed = block.fixed_cells(SITES)
    bias = next(one for one in placed if one.cell == block.BIAS)
    assert (bias.row, bias.site) == (0, SITES[block.TAP])
    end = bias.site + SITES[block.BIAS]
    for site in taps_by_row(placed)[0]:
        assert site + SITES[block.TAP] <= bias.site or site >= end


def test_bias_far_from_the_next_tap_fails():
    # Columns at 0, 52, 104, 156 and 208; the bias slice starts at site 10.
    # Ending at 166 leaves 42 sites to the tap at 208, ending at 165 leaves 43.
    assert block.fixed_cells(dict(SITES, csl_bias_ref=156))
    with pytest.raises(BlockError, match="first tap"):
        block.fixed_cells(dict(SITES, csl_bias_ref=155))


def test_bias_wider_than_the_row_fails():
    room = block.row_sites(SITES) - 2 * SITES[block.TAP]
    with pytest.raises(BlockError, match="do not fit"):
        block.fixed_cells(dict(SITES, csl_bias_ref=room + 1))


def test_floorplan_places_every_fixed_cell_on_the_site_grid():
    text = block.floorplan(SITES)
    entries = re.findall(r"\{(\w+) (\w+) ([\d.]+) ([\d.]+) (R0|MX)\}", text)
    assert len(entries) == len(block.fixed_cells(SITES))
    core = [float(v) for v in re.search(r"set core_area\s+\{([^}]*)\}", text)[1].split()]
    for _, _, x, y, _ in entries:
        assert (float(x) - core[0]) / t.SITE_WIDTH == pytest.approx(round((float(x) - core[0]) / t.SITE_WIDTH))
        assert (float(y) - core[1]) / t.HEIGHT == pytest.approx(round((float(y) - core[1]) / t.HEIGHT))


# -- decoupling table ----------------------------------------------------------
def doc_table(section, after):
    """{first two words: fF values} of the table rows between two headings."""
    text = (ROOT / "doc" / "template.rst").read_text()
    part = text[text.index(f"\n{section} "):text.index(f"\n{after} ")]
    return {tuple(line.split()[:2]): [float(v) for v in re.findall(r"([\d.]+) fF", line)]
            for line in part.splitlines() if len(re.findall(r"[\d.]+ fF", line)) >= 2
            and not line.startswith(" ")}


def test_decoupling_table_matches_the_template_document():
    taps = doc_table("4.3", "4.4")
    assert len(taps) == 4
    for (corner, temp), values in taps.items():
        vbp, vbc = values[:2]
        assert block.DECOUPLING["csl_tap"][f"{corner} {temp}"] == (vbc, vbp)
    fills = doc_table("4.4", "4.5")
    assert len(fills) == 8
    for (cell, line), values in fills.items():
        index = 0 if line == "VBC" else 1
        assert [block.DECOUPLING[cell.strip("`")][corner][index] for corner in block.CORNERS] == values


# -- report --------------------------------------------------------------------
@pytest.mark.parametrize("cell, count", [("csl_inv_x1", 1), ("csl_buf_x2", 3),
                                         ("csl2cmos_x1", 3), ("csl_tap", 0), ("csl_fill_8", 0)])
def test_current_sources_counted_from_the_cdl(cell, count):
    assert block.source_count(ROOT / "cdl" / f"{cell}.cdl") == count


def test_decoupling_per_source_by_hand():
    masters = {"csl_inv_x1": 2, "csl_buf_x2": 1, "csl_tap": 2, "csl_fill_8": 1, "csl_fill_4": 1}
    table, count = block.decoupling(masters, {"csl_inv_x1": 1, "csl_buf_x2": 3})
    assert count == 5
    assert table["ss 125"] == pytest.approx(((2 * 65.8 + 34.9 + 0.56) / 5, (2 * 41.4 + 59.7 + 40.7) / 5))


def test_block_without_sources_fails():
    with pytest.raises(BlockError):
        block.decoupling({"csl_tap": 4}, {"csl_inv_x1": 1})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_corner_in_both_orders(order):
    values = {"a": (10.0, 3.0), "b": (5.0, 4.0)}
    table = {corner: values[corner] for corner in order}
    assert block.least(table, "VBC") == "b"
    assert block.least(table, "VBP") == "a"


@pytest.mark.parametrize("ours, theirs, passes", [(0.800, 0.809, True), (0.809, 0.800, True),
                                                  (0.800, 0.8101, False), (0.8101, 0.800, False)])
def test_utilisation_agreement_at_its_limit(ours, theirs, passes):
    if passes:
        block.agree("utilisation", ours, theirs, block.UTILISATION_TOLERANCE)
    else:
        with pytest.raises(BlockError):
            block.agree("utilisation", ours, theirs, block.UTILISATION_TOLERANCE)


def test_agreement_with_a_missing_figure_fails():
    with pytest.raises(BlockError):
        block.agree("wire length", float("nan"), 100.0, 2.0)


@pytest.mark.parametrize("routes, length", [
    ("+ ROUTED Metal2 ( 0 0 ) ( 100 * )", 100),
    ("+ ROUTED Metal2 ( 0 0 0 ) ( * 50 ) NEW Metal3 ( 0 50 ) ( 30 * )", 80),
    ("+ ROUTED Metal2 ( 0 0 ) Via2_YX NEW Metal3 ( 5 5 ) RECT ( -10 -10 10 10 )", 0),
])
def test_wire_length_by_hand(routes, length):
    assert block.wire_length(routes) == length


def test_segment_starting_with_a_star_fails():
    with pytest.raises(BlockError):
        block.wire_length("+ ROUTED Metal2 ( * 0 ) ( 100 * )")


def fake_def(masters, routes="+ ROUTED Metal2 ( 0 0 ) ( 10000 * )", rows=block.ROWS, end=True):
    components = [f"    - c{n} {cell} + PLACED ( 0 0 ) N ;"
                  for n, cell in enumerate(cell for cell, count in masters.items() for _ in range(count))]
    lines = ["VERSION 5.8 ;", "DESIGN zolin_block ;", "UNITS DISTANCE MICRONS 1000 ;",
             "DIEAREA ( 0 0 ) ( 114240 75600 ) ;"]
    width = block.row_sites(SITES)
    lines += [f"ROW ROW_{n} zolin_site 4800 {6300 * (n + 1)} N DO {width} BY 1 STEP 480 0 ;" for n in range(rows)]
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
              "NETS 1 ;", f"    - n ( c0 Y ) {routes} ;", "END NETS"]
    lines += ["END DESIGN"] if end else []
    return "\n".join(lines) + "\n"


LOG = """block: stage floorplan took 0.01 s
[INFO IFP-0104] Effective utilization:                {utilisation}
block: stage pdn took 0.01 s
block: stage place took 0.02 s
Total wire length = 11 um.
Total wire length = {wire} um.
block: stage route took 1.50 s
block: stage write took 0.01 s
block: stage gds took 0.01 s
"""


def routed_case(tmp_path, utilisation=None, wire=10, drop=0):
    """A DEF with the netlist's cells and some rule fill, and a log that agrees with it."""
    netlist = block.instances(SITES)
    masters = {}
    for one in netlist:
        masters[one.cell] = masters.get(one.cell, 0) + 1
    masters[block.RULE_FILL] -= drop
    core = block.ROWS * block.row_sites(SITES)
    used = sum(SITES[one.cell] for one in netlist)
    (tmp_path / "block.def").write_text(fake_def(masters))
    (tmp_path / "flow.log").write_text(LOG.format(utilisation=utilisation or round(used / core, 3), wire=wire))
    return tmp_path / "block.def", [tmp_path / "flow.log"]


def test_report_of_a_consistent_block(tmp_path):
    text = block.report(*routed_case(tmp_path), SITES)
    assert "wire length    10 um (OpenROAD 10 um)" in text
    assert re.search(r"^csl_fill_8\s+35, the rule asks for 35$", text, re.M)
    assert re.search(r"^all\s+1\.56$", text, re.M)


def test_report_takes_the_last_wire_length(tmp_path):
    with pytest.raises(BlockError, match="wire length"):
        block.report(*routed_case(tmp_path, wire=11), SITES)


def test_report_with_utilisation_past_its_tolerance_fails(tmp_path):
    netlist = block.instances(SITES)
    used = sum(SITES[one.cell] for one in netlist) / (block.ROWS * block.row_sites(SITES))
    block.report(*routed_case(tmp_path, utilisation=f"{used + 0.009:.4f}"), SITES)
    with pytest.raises(BlockError, match="utilisation"):
        block.report(*routed_case(tmp_path, utilisation=f"{used + 0.011:.4f}"), SITES)


def test_report_with_fill_below_the_rule_fails(tmp_path):
    with pytest.raises(BlockError, match="rule"):
        block.report(*routed_case(tmp_path, drop=1), SITES)


def test_report_of_a_cut_off_def_fails(tmp_path):
    (tmp_path / "block.def").write_text(fake_def({"csl_inv_x1": 1}, end=False))
    with pytest.raises(BlockError, match="cut off"):
        block.read_def(tmp_path / "block.def")


def test_report_with_a_miscounted_components_section_fails(tmp_path):
    text = fake_def({"csl_inv_x1": 2}).replace("COMPONENTS 2 ;", "COMPONENTS 3 ;")
    (tmp_path / "block.def").write_text(text)
    with pytest.raises(BlockError, match="COMPONENTS"):
        block.read_def(tmp_path / "block.def")


def test_report_of_missing_files_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        block.read_def(tmp_path / "none.def")
    with pytest.raises(BlockError, match="cannot read"):
        block.read_log([tmp_path / "none.log"])


def test_log_without_a_stage_fails(tmp_path):
    path = tmp_path / "flow.log"
    path.write_text(LOG.format(utilisation=0.8, wire=10).replace("block: stage gds took 0.01 s\n", ""))
    with pytest.raises(BlockError, match="gds"):
        block.read_log([path])


def test_log_without_wire_length_fails(tmp_path):
    path = tmp_path / "flow.log"
    path.write_text(re.sub(r"Total wire length.*\n", "", LOG.format(utilisation=0.8, wire=10)))
    with pytest.raises(BlockError, match="wire length"):
        block.read_log([path])


def test_main_reports_errors_and_fails(tmp_path, capsys):
    assert block.main(["--report", str(tmp_path / "none.def")]) == 1
    assert "needs the DEF" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# tests/test_flow.py    block flow script and GDS merge on small cases
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import gdstk

from zolin import cells

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "block_two_cells.def"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LAYER_MAP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.map"


def write_gds(folder, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cells.LIBRARY[name].draw(name))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


def def2gds(tmp_path, layouts, lefs=True):
    out = tmp_path / "two_cells.gds"
    lef_files = [TECH_LEF, ROOT / "lef" / "zolin_site.lef", *sorted((ROOT / "lef").glob("csl*.lef"))]
    command = ["klayout", "-zz", "-r", str(ROOT / "flow" / "def2gds.py"),
               "-rd", f"design={CASE}", "-rd", f"out={out}",
               "-rd", f"layouts={' '.join(str(path) for path in layouts)}",
               "-rd", f"layer_map={LAYER_MAP}"]
    if lefs:
        command += ["-rd", f"lefs={' '.join(str(path) for path in lef_files)}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120), out


def test_merge_takes_every_cell_from_its_gds(tmp_path):
    layouts = [write_gds(tmp_path, name) for name in ("csl_tap", "csl_inv_x1")]
    result, out = def2gds(tmp_path, layouts)
    assert result.returncode == 0, result.stderr
    library = gdstk.read_gds(str(out))
    top = next(cell for cell in library.top_level() if cell.name == "two_cells")
    assert {reference.cell.name for reference in top.references if reference.cell.name.startswith("csl")} \
        == {"csl_tap", "csl_inv_x1"}
    drawn = next(cell for cell in library.cells if cell.name == "csl_inv_x1")
    assert len(drawn.polygons) == len(cells.LIBRARY["csl_inv_x1"].draw("csl_inv_x1").polygons)


def test_merge_without_a_cell_gds_fails(tmp_path):
    result, out = def2gds(tmp_path, [write_gds(tmp_path, "csl_inv_x1")])
    assert result.returncode == 1
    assert "csl_tap" in result.stderr
    assert not out.exists()


def test_merge_without_lef_fails(tmp_path):
    layouts = [write_gds(tmp_path, name) for name in ("csl_tap", "csl_inv_x1")]
    result, _ = def2gds(tmp_path, layouts, lefs=False)
    assert result.returncode == 1
    assert "lefs" in result.stderr


def test_flow_refuses_a_fixed_cell_of_another_kind(tmp_path):
    (tmp_path / "flow").mkdir()
    (tmp_path / "lef").symlink_to(ROOT / "lef")
    for name in ("block.tcl", "zolin_block.v"):
        shutil.copy(ROOT / "flow" / name, tmp_path / "flow" / name)
    floorplan = (ROOT / "flow" / "zolin_block_floorplan.tcl").read_text()
    assert "{tap_1_0 csl_tap " in floorplan
    (tmp_path / "flow" / "zolin_block_floorplan.tcl").write_text(
        floorplan.replace("{tap_1_0 csl_tap ", "{tap_1_0 csl_fill_8 "))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(tmp_path / "flow" / "block.tcl")],
                            capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert result.returncode != 0
    assert "no csl_fill_8 named tap_1_0" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "block" / "zolin_block.odb").exists()

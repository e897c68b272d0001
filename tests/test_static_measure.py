# ------------------------------------------------------------------------------
# tests/test_static_measure.py    static current spread of static.sp
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "static_measure.py"


def table(folder, *lines, header="cell state current"):
    (folder / "static.txt").write_text("\n".join([header, *lines]) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# -- figures -------------------------------------------------------------------
def test_spread_is_taken_over_the_smaller_current(tmp_path):
    table(tmp_path, "csl_inv_x1 high 1.0200e-05", "csl_inv_x1 low 1.0000e-05")
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["csl_inv_x1_pct"] == pytest.approx(2.0)
    assert figures["csl_inv_x1_low_ua"] == pytest.approx(10.0)
    assert figures["csl_inv_x1_high_ua"] == pytest.approx(10.2)


@pytest.mark.parametrize("low, high", [(10.0, 10.5), (10.5, 10.0)])
def test_either_state_may_draw_more(tmp_path, low, high):
    table(tmp_path, f"csl_buf_x2 low {low}e-6", f"csl_buf_x2 high {high}e-6")
    _, figures, _ = run(tmp_path)
    assert figures["csl_buf_x2_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("high, above", [(10.49, False), (10.51, True)])
def test_spread_either_side_of_five_percent(tmp_path, high, above):
    table(tmp_path, "csl2cmos_x1 low 10e-6", f"csl2cmos_x1 high {high}e-6")
    _, figures, _ = run(tmp_path)
    assert (figures["csl2cmos_x1_pct"] > 5) == above


def test_every_cell_is_printed(tmp_path):
    table(tmp_path, "csl_inv_x1 high 1e-5", "csl_buf_x2 high 3e-5",
          "csl_inv_x1 low 1e-5", "csl_buf_x2 low 3e-5")
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert {"csl_inv_x1_pct", "csl_buf_x2_pct"} <= set(figures)


# -- broken input --------------------------------------------------------------
def test_missing_table_fails(tmp_path):
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert "not found" in error


@pytest.mark.parametrize("lines, header, message", [
    (["csl_inv_x1 low 1e-5", "csl_inv_x1 high 1e-5"], "current", "first line"),
    ([], "cell state current", "no currents"),
    (["csl_inv_x1 low 1e-5"], "cell state current", "input high"),
    (["csl_inv_x1 low 1e-5", "csl_inv_x1 low 1e-5", "csl_inv_x1 high 1e-5"],
     "cell state current", "twice"),
    (["csl_inv_x1 low 1e-5", "csl_inv_x1 middle 1e-5"], "cell state current",
     "unreadable line"),
    (["csl_inv_x1 low 1e-5", "csl_inv_x1 high"], "cell state current",
     "unreadable line"),
    (["csl_inv_x1 low 1e-5", "csl_inv_x1 high 1.0e-5x"], "cell state current",
     "unreadable current"),
    (["csl_inv_x1 low 1e-5", "csl_inv_x1 high nan"], "cell state current",
     "draws"),
    (["csl_inv_x1 low -1e-5", "csl_inv_x1 high 1e-5"], "cell state current",
     "draws"),
    (["csl_inv_x1 low 0", "csl_inv_x1 high 1e-5"], "cell state current",
     "draws"),
])
def test_garbled_table_fails(tmp_path, lines, header, message):
    table(tmp_path, *lines, header=header)
    code, figures, error = run(tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_no_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True,
                            text=True, env={}, cwd=tmp_path)
    assert result.returncode != 0

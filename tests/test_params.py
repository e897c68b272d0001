# ------------------------------------------------------------------------------
# tests/test_params.py    fits of the model's device parameters
# ------------------------------------------------------------------------------

import math

import pytest

from zolin import params
from zolin.params import ParamsError


def square_law(vt, beta, n, currents):
    return [vt + math.sqrt(2 * n * i / beta) for i in currents]


CURRENTS = [step * 0.5e-6 for step in range(5, 81)]


# ------------------------------------------------------------------------------
# Square law, slope factor, triode and junction
# ------------------------------------------------------------------------------

def test_square_law_fit_recovers_its_curve():
    gates = square_law(0.35, 400e-6, 1.2, CURRENTS)
    vt, beta_over_n, residual, points = params.fit_square_law(CURRENTS, gates)
    assert vt == pytest.approx(0.35, abs=1e-9)
    assert beta_over_n == pytest.approx(400e-6 / 1.2, rel=1e-9)
    assert residual < 1e-9
    assert points == 51


def test_window_edges_hold_their_points():
    gates = square_law(0.35, 400e-6, 1.2, CURRENTS)
    *_, points = params.fit_square_law(CURRENTS, gates, window=(5e-6, 6e-6))
    assert points == 3
    with pytest.raises(ParamsError, match="at least 3"):
        params.fit_square_law(CURRENTS, gates, window=(5e-6, 5.99e-6))


def test_curve_with_no_point_in_the_window_fails():
    low = [i for i in CURRENTS if i < 4.9e-6]
    with pytest.raises(ParamsError, match="no point"):
        params.fit_square_law(low + [40e-6], square_law(0.35, 4e-4, 1.2,
                                                        low + [40e-6]))


def test_two_points_in_the_window_fail():
    currents = [4e-6, 10e-6, 20e-6, 40e-6]
    with pytest.raises(ParamsError, match="at least 3"):
        params.fit_square_law(currents, square_law(0.35, 4e-4, 1.2, currents))


def test_falling_curve_fails():
    gates = [-v for v in square_law(0.35, 400e-6, 1.2, CURRENTS)]
    with pytest.raises(ParamsError):
        params.fit_square_law(CURRENTS, gates)


def test_slope_factor_from_a_line():
    sources = [0.02 * k for k in range(16)]
    slope, residual = params.fit_slope_factor(sources,
                                              [0.6 + 1.15 * v for v in sources])
    assert slope == pytest.approx(1.15)
    assert residual < 1e-12


def test_slope_factor_of_one_fails():
    sources = [0.02 * k for k in range(16)]
    with pytest.raises(ParamsError):
        params.fit_slope_factor(sources, [0.6 + v for v in sources])


def test_triode_fit_recovers_beta():
    drains = [0.005 * k for k in range(41)]
    currents = [300e-6 * ((0.86 - 0.3) * v - 1.2 * v * v / 2) for v in drains]
    beta, residual = params.fit_triode(drains, currents, 0.3, 1.2, 0.86)
    assert beta == pytest.approx(300e-6)
    assert residual < 1e-9


def test_triode_fit_below_vt_fails():
    with pytest.raises(ParamsError):
        params.fit_triode([0.01, 0.02, 0.03], [1e-6] * 3, 0.5, 1.2, 0.4)


def test_junction_fit_recovers_its_coefficients():
    samples = [(a, p, 0.7e-15 * a + 0.025e-15 * p + 0.3e-15)
               for a in (0.2, 0.4, 0.8) for p in (1.4, 2.8, 5.5)]
    c_area, c_perimeter, c_fixed, residual = params.fit_junction(samples)
    assert c_area == pytest.approx(0.7e-15)
    assert c_perimeter == pytest.approx(0.025e-15)
    assert c_fixed == pytest.approx(0.3e-15)
    assert residual < 1e-24


def test_junction_fit_without_spread_fails():
    with pytest.raises(ParamsError):
        params.fit_junction([(0.4, 2.8, 1e-15)] * 9)


def test_junction_lines_incomplete_fail():
    device = params.devices()[3]
    with pytest.raises(ParamsError):
        params.read_junction("junction 0.100000 00 1e-15\n", device)


def test_garbled_junction_line_fails():
    device = params.devices()[3]
    with pytest.raises(ParamsError):
        params.read_junction("junction 0.1 00 one\n", device)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "1 2\n", "1 2 x\n", "1 nan 3\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "saturation.txt"
    path.write_text(text)
    with pytest.raises(ParamsError):
        params.read_columns(path, 3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ParamsError):
        params.read_columns(tmp_path / "body.txt", 3)


@pytest.mark.parametrize("text, code", [
    ("Error: no such model\n", 0),
    ("wrdata: no such vector current\n", 0),
    ("Note: Simulation executed from .control section\n", 1),
])
def test_failed_run_fails(text, code):
    with pytest.raises(ParamsError):
        params.check_log(text, code, "run")


def test_clean_run_passes():
    params.check_log("Note: Simulation executed from .control section\n", 0,
                     "run")


def test_deck_runs_on_one_thread_at_its_corner():
    deck = params.deck(params.devices()[0], "ss", 125)
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".temp 125" in deck
    assert "set num_threads = 1" in deck
    assert "triode.txt" in deck


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def test_committed_table_reads():
    table = params.load()
    assert len(table) == len(params.CORNERS) * len(params.TEMPS) * 4
    assert table[("tt", 27, "MC")]["ca_ff_um2"] > 0
    assert table[("ss", -40, "ML")]["kp_triode_ua"] > 0


def _copy(tmp_path, old, new):
    text = params.TABLE.read_text()
    assert old in text
    path = tmp_path / "params.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ('name   = "MD"', 'name   = "MX"'),
    ('name   = "MD"', 'name   = "ML"'),
    ('corner = "tt"', 'corner = "nokit"'),
    ("kp_ua          =", "kp_ua          = -"),
    ("n              =", "slope          ="),
    ("vt             =", 'vt             = "0.3" #'),
    ("ca_ff_um2      =", "ca_ff_um2      = nan #"),
    ("[window]", "[window"),
])
def test_garbled_table_fails(tmp_path, old, new):
    with pytest.raises(ParamsError):
        params.load(_copy(tmp_path, old, new))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ParamsError):
        params.load(tmp_path / "sg13g2_lv.toml")

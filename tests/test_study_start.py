# ------------------------------------------------------------------------------
# tests/test_study_start.py    paused ramps and mismatch starts of the bias line
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "study" / "start" / "cases.py"


def load():
    spec = importlib.util.spec_from_file_location("start_cases", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load()
CaseError = cases.CaseError

KIT = "/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* run at ss, 1.08 V, 125 C, res wcs, cap wcs
.lib {KIT}/cornerMOSlv.lib mos_ss
.lib {KIT}/cornerMOShv.lib mos_ss
.lib {KIT}/cornerRES.lib res_wcs
.lib {KIT}/cornerCAP.lib cap_wcs
.lib {KIT}/cornerHBT.lib hbt_typ
.lib {KIT}/cornerDIO.lib dio_ss
.option seed=1 
.temp 125
.param vdd=1.08
.include cells.spice"""
CIRCUIT = """.param slices = 400
vdd   vdd 0     pwl(0 {ramp_from} {rise} {vdd})
xbias vdd 0 vbp vbc csl_bias_ref"""
DECK = HEADER + "\n" + CIRCUIT + "\n.control\nop\n.endc\n.param vdd=1.08\n.end\n"


# -- limit ---------------------------------------------------------------------
def test_limit_is_the_locked_rows(tmp_path):
    assert cases.start_limit() == 1.0


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(CaseError):
        cases.start_limit(tmp_path / "none.toml")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "bias_start_block"\nmax = "one"\n')
    with pytest.raises(CaseError):
        cases.start_limit(garbled)


# -- decks ---------------------------------------------------------------------
def test_deck_splits_into_header_and_circuit():
    header, circuit = cases.split(DECK)
    assert header[-1] == ".include cells.spice"
    assert circuit == CIRCUIT.splitlines()
    assert cases.supply(header) == 1.08


@pytest.mark.parametrize("text", [
    DECK.replace(".include cells.spice", ".include other.spice"),
    DECK.replace(".control", "* no control"),
    CIRCUIT + "\n.control\n.endc\n" + HEADER,
])
def test_garbled_deck_fails(text):
    with pytest.raises(CaseError):
        cases.split(text)


def test_supply_needs_exactly_one_line():
    header, _ = cases.split(DECK)
    with pytest.raises(CaseError):
        cases.supply([line for line in header if not line.startswith(".param")])
    with pytest.raises(CaseError):
        cases.supply(header + [".param vdd=1.2"])


def test_mismatch_header_swaps_five_libraries_and_the_seed():
    header, _ = cases.split(DECK)
    sampled = cases.mismatched(header, 17)
    assert sum(line.endswith("_mismatch") for line in sampled) == 5
    assert f".lib {KIT}/cornerDIO.lib dio_ss" in sampled
    assert ".option seed=17" in sampled
    with pytest.raises(CaseError, match="sampled already"):
        cases.mismatched(sampled, 3)


def test_header_without_a_seed_fails():
    header, _ = cases.split(DECK)
    with pytest.raises(CaseError):
        cases.mismatched([line for line in header if "seed" not in line], 2)


def test_supply_source_is_replaced_once():
    _, circuit = cases.split(DECK)
    out = cases.with_supply(circuit, "vdd vdd 0 1.08")
    assert "vdd vdd 0 1.08" in out and len(out) == len(circuit)
    with pytest.raises(CaseError):
        cases.with_supply([line for line in circuit if not line.startswith("vdd")],
                          "vdd vdd 0 1.08")


def test_paused_ramp_keeps_the_bench_slope():
    # 1.08 V in 10 us is 0.108 V/us: 0.648 V takes 6 us, the rest 4 us
    source, end = cases.paused_source(1.08, 0.648, 10e-6)
    assert source == "vdd vdd 0 pwl(0 0 6e-06 0.648 1.6e-05 0.648 2e-05 1.08)"
    assert end == pytest.approx(20e-6)


@pytest.mark.parametrize("level", [0, 1.08, 1.2, -0.1])
def test_pause_outside_the_ramp_fails(level):
    with pytest.raises(CaseError):
        cases.paused_source(1.08, level, 10e-9)


# -- thresholds ----------------------------------------------------------------
VDD = [0.1 * step for step in range(1, 13)]


def test_threshold_is_interpolated_in_both_directions():
    rising = [0.0] * 5 + [value for value in VDD[5:]]
    falling = [value for value in VDD[:7]] + [0.0] * 5
    found = cases.thresholds(VDD, {"up": rising, "down": falling})
    assert [name for _, name in found] == ["up", "down"]
    # rising: 0.25 V under half of VDD at 0.5 V, 0.3 V over it at 0.6 V
    assert found[0][0] == pytest.approx(0.5 + 0.1 * 0.25 / 0.55)
    # falling: 0.35 V over at 0.7 V, 0.4 V under at 0.8 V
    assert found[1][0] == pytest.approx(0.7 + 0.1 * 0.35 / 0.75)


def test_thresholds_below_the_sweep_floor_are_left_out():
    gates = {"one": [0.0] + [value for value in VDD[1:]]}
    assert cases.thresholds(VDD, gates, low=0.15) == []
    assert len(cases.thresholds(VDD, gates, low=0.0)) == 1


def test_close_thresholds_merge():
    a = [0.0] * 5 + VDD[5:]
    b = [0.0] * 5 + [0.59] + VDD[6:]
    found = cases.thresholds(VDD, {"a": a, "b": b}, merge=0.02)
    assert len(found) == 1 and set(found[0][1].split("+")) == {"a", "b"}
    assert len(cases.thresholds(VDD, {"a": a, "b": b}, merge=0.0005)) == 2


def test_sweep_that_does_not_rise_fails():
    with pytest.raises(CaseError):
        cases.thresholds(VDD[::-1], {"a": VDD})
    with pytest.raises(CaseError):
        cases.thresholds(VDD, {"a": VDD[1:]})


def test_sweep_file_is_read_and_checked(tmp_path):
    names = "v-sweep v(xbias.dng) v(xbias.upg) v(xbias.vcg)"
    good = tmp_path / "sweep.txt"
    good.write_text(names + "\n0.1 0 0.1 0\n0.2 0 0.2 0\n")
    vdd, gates = cases.read_sweep(good)
    assert vdd == [0.1, 0.2] and gates["vbp_up"] == [0.1, 0.2]
    for text in ("", "v-sweep v(a)\n0.1 0\n", names + "\n0.1 0 x 0\n",
                 names + "\n0.1 0 0\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(CaseError):
            cases.read_sweep(bad)
    with pytest.raises(CaseError):
        cases.read_sweep(tmp_path / "none.txt")


# -- starts --------------------------------------------------------------------
def start_file(path, settle, stop=6e-6):
    """VDD ramps in 10 ns; VBP and VBC step into their band at settle."""
    lines = ["time v(vdd) v(vbp) v(vbc)"]
    for step in range(int(stop / 1e-8) + 1):
        time = step * 1e-8
        vdd = min(1.08, 1.08 * time / 1e-8)
        off = 0.05 if time < settle else 0.0
        lines.append(f"{time:.9g} {vdd} {0.6 + off} {0.3 + off}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_start_is_taken_from_the_ramp_end(tmp_path):
    time, trusted = cases.start(start_file(tmp_path / "a.txt", 0.51e-6))
    assert trusted
    assert time == pytest.approx(0.50, abs=0.011)


def test_start_that_moves_at_the_end_is_given_the_whole_run(tmp_path):
    time, trusted = cases.start(start_file(tmp_path / "a.txt", 5.5e-6))
    assert not trusted and time == pytest.approx(5.99, abs=0.01)


def test_missing_start_file_fails(tmp_path):
    with pytest.raises(cases.WaveformError):
        cases.start(tmp_path / "none.txt")


def test_worst_picks_the_longest_in_either_order():
    a, b = ("a", 0.4, True), ("b", 0.7, True)
    assert cases.worst([a, b]) == b
    assert cases.worst([b, a]) == b
    with pytest.raises(CaseError):
        cases.worst([])


def test_a_start_just_past_the_limit_is_a_miss():
    results = [("at", 1.0, True), ("past", 1.001, True), ("open", 0.2, False)]
    assert [case for case, *_ in cases.misses(results, 1.0)] == ["past", "open"]


def test_report_lists_each_miss():
    lines = cases.report("mismatch", [("a", 0.4, True), ("b", 1.2, True)], 1.0)
    assert lines[0].startswith("mismatch: 2 starts, longest 1.200 us (b)")
    assert lines[1] == "mismatch: 1 listed misses"
    assert lines[2].strip() == "miss  1.200 us  b"


# -- bench figures -------------------------------------------------------------
def bench_log(tmp_path, lines):
    folder = tmp_path / "spec" / "bias" / "ss_temp_125"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path


BENCH_LINES = ["bias_start = 0.05442  start_1_10n_vss",
               "bias_start_block = 0.49822  start_400_10n_vss",
               "bias_start_block = 0.47523  start_400_10n_vdd",
               "bias_start_block = 0.35928  start_400_10u_vss",
               "bias_start_block = 0.06514  start_400_10u_vdd",
               "bias_overshoot = 0.01018  step_1_up"]


def test_bench_starts_are_read_per_run(tmp_path):
    found = cases.bench_starts(bench_log(tmp_path, BENCH_LINES), "ss_temp_125")
    assert found[("10n", "vss")] == 0.49822
    assert found[("10u", "vdd")] == 0.06514
    assert len(found) == 4


def test_bench_log_without_a_start_fails(tmp_path):
    with pytest.raises(CaseError):
        cases.bench_starts(bench_log(tmp_path, BENCH_LINES[:-2]), "ss_temp_125")
    with pytest.raises(CaseError):
        cases.bench_starts(tmp_path, "tt_temp_27")


# -- trips ---------------------------------------------------------------------
def sweep(down_at, up_at, vdd=1.2, operating=10e-6):
    """Currents rising to 2.5 I, the pull-down's gate low from down_at and
    the pull-up's from up_at, both given as shares of I."""
    current = [operating * step / 100 for step in range(251)]
    down = [vdd if value < down_at * operating else 0.0 for value in current]
    up = [vdd if value < up_at * operating else 0.0 for value in current]
    return current, {"vbp_down": down, "vbp_up": up,
                     "vbc_down": [0.0] * len(current)}


def test_trips_are_shares_of_the_operating_current():
    current, gates = sweep(0.85, 1.15)
    found = cases.trips(current, gates, 1.2, 10e-6)
    assert found["vbp_down"] == pytest.approx(0.845, abs=0.011)
    assert found["vbp_up"] == pytest.approx(1.145, abs=0.011)


def test_trips_do_not_depend_on_the_sweep_order():
    current, gates = sweep(0.8, 1.2)
    backwards = {name: values[::-1] for name, values in gates.items()}
    assert cases.trips(current[::-1], backwards, 1.2, 10e-6) == \
        cases.trips(current, gates, 1.2, 10e-6)


def test_trip_that_never_happens_or_starts_low_fails():
    current, gates = sweep(0.8, 3.0)
    with pytest.raises(CaseError, match="never"):
        cases.trips(current, gates, 1.2, 10e-6)
    current, gates = sweep(0.0, 1.2)
    with pytest.raises(CaseError, match="least current"):
        cases.trips(current, gates, 1.2, 10e-6)
    with pytest.raises(CaseError):
        cases.trips(current, gates, 1.2, 0.0)


def test_trip_just_inside_each_margin_passes_and_just_outside_misses():
    def result(down, up):
        return ("ss_temp_125", 1, {}, {"vbp_down": down, "vbp_up": up})
    results = [result(cases.DOWN_TRIP_MOST, cases.UP_TRIP_LEAST),
               result(cases.DOWN_TRIP_MOST + 0.001, 1.5),
               result(0.5, cases.UP_TRIP_LEAST - 0.001)]
    missed = cases.trip_misses(results)
    assert [found["vbp_down"] for _, _, found in missed] == \
        [cases.DOWN_TRIP_MOST + 0.001, 0.5]


def test_trip_file_is_read_and_checked(tmp_path):
    names = "v-sweep i(vline) v(xbias.dng) v(xbias.upg) v(xbias.vcg)"
    good = tmp_path / "trip.txt"
    good.write_text(names + "\n1.2 1e-9 1.2 1.2 0\n0.6 2e-5 0 0 0\n")
    current, gates = cases.read_trip(good)
    assert current == [1e-9, 2e-5] and gates["vbp_up"] == [1.2, 0.0]
    for text in ("", "v-sweep i(vline)\n1 2\n", names + "\n1.2 x 1 1 0\n",
                 names + "\n1.2 1e-9 1.2 1.2\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(CaseError):
            cases.read_trip(bad)
    with pytest.raises(CaseError):
        cases.read_trip(tmp_path / "none.txt")


def test_operating_point_needs_every_figure():
    text = "\n".join(["current = 1.0e-05", "ro_error = 0.006",
                      "vbp_down = 0.0", "vbp_up = 1.2", "vbc_down = 0.0"])
    assert cases.read_operating(text)["ro_error"] == 0.006
    with pytest.raises(CaseError, match="lacks"):
        cases.read_operating(text.replace("vbp_up = 1.2", ""))


def test_trip_bounds_take_the_sample_sigma():
    mean, sigma, low, high = cases.trip_bounds([1.1, 1.2, 1.3])
    assert mean == pytest.approx(1.2) and sigma == pytest.approx(0.1)
    assert low == pytest.approx(1.2 - cases.TRIP_SIGMAS * 0.1)
    assert high == pytest.approx(1.2 + cases.TRIP_SIGMAS * 0.1)
    assert cases.trip_bounds([1.3, 1.1, 1.2]) == pytest.approx((mean, sigma, low, high))
    with pytest.raises(CaseError):
        cases.trip_bounds([1.2])

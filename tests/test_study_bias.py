# ------------------------------------------------------------------------------
# tests/test_study_bias.py    bias study netlists against the schematic
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "study" / "bias" / "netlist.py"


def load():
    spec = importlib.util.spec_from_file_location("bias_netlist", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_chosen_matches_the_cdl():
    result = subprocess.run([sys.executable, str(SCRIPT), "chosen"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".subckt csl_bias_ref vdd vss vbp vbc" in result.stdout


@pytest.mark.parametrize("old, new", [
    ("MN1 D1 RO TAIL VSS sg13_lv_nmos w=3.64u", "MN1 D1 RO TAIL VSS sg13_lv_nmos w=3.65u"),
    ("MUL UPL NC VSS VSS", "MUL UPL QR VSS VSS"),
    ("MPV VBC VBC VDD", "MPV VBC VDD VDD"),
    (".SUBCKT csl_bias_ref VDD VSS VBP VBC", ".SUBCKT csl_bias_ref VDD VSS VBC VBP"),
])
def test_a_changed_cdl_stops_the_writer(tmp_path, monkeypatch, old, new):
    module = load()
    text = module.CDL.read_text()
    assert old in text
    changed = tmp_path / "csl_bias_ref.cdl"
    changed.write_text(text.replace(old, new))
    monkeypatch.setattr(module, "CDL", changed)
    with pytest.raises(SystemExit, match="differs"):
        module.check()


def test_garbled_value_fails(tmp_path, monkeypatch):
    module = load()
    changed = tmp_path / "csl_bias_ref.cdl"
    changed.write_text(module.CDL.read_text().replace("w=3.64u", "w=3.64q"))
    monkeypatch.setattr(module, "CDL", changed)
    with pytest.raises(SystemExit, match="unreadable"):
        module.check()


def test_unknown_variant_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "nokit"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


@pytest.mark.parametrize("variant", ["former", "rppd_tail", "no_start_up",
                                     "boost", "b_min", "b_robust",
                                     "b_robust_vbc2", "chosen_vbc2",
                                     "chosen_single_tail", "reviewed",
                                     "weak_inverters", "reviewed_small_cap",
                                     "reviewed_large_cap",
                                     "reviewed_robust_trips"])
def test_variants_differ_from_chosen(variant):
    module = load()
    chosen = module.write("chosen", module.chosen())
    other = module.VARIANTS[variant]()
    assert module.write("chosen", other) != chosen


def test_no_variant_lists_a_device_twice():
    module = load()
    for variant, build in module.VARIANTS.items():
        names = [device[0] for device in build()]
        assert len(names) == len(set(names)), variant

# ------------------------------------------------------------------------------
# tests/test_benchparam.py    fill count of the benches against the block
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from zolin import benchparam, block
from zolin.benchparam import BenchParamError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benchparam"
BENCHES = ("bias.sp", "vbp.sp")
X1_SITES = block.read_sites(ROOT / "lef")["csl_inv_x1"]


# -- one rule ------------------------------------------------------------------
# 12 slices fill 5 x 24 sites exactly and 13 slices are just past them.
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("slices", (400, 12, 13))
def test_bench_fills_as_the_block_places(bench, slices):
    count = benchparam.evaluate(ROOT / "benches" / bench, "fills", slices=slices)
    assert count == block.rule_fill_count(slices * X1_SITES)


def test_multiple_and_just_past_differ():
    deck = ROOT / "benches" / "bias.sp"
    assert benchparam.evaluate(deck, "fills", slices=13) == \
        benchparam.evaluate(deck, "fills", slices=12) + 1


def test_one_slice_line_holds_no_fill_or_gap():
    deck = ROOT / "benches" / "bias.sp"
    assert benchparam.evaluate(deck, "fills", slices=1) == 0
    assert benchparam.evaluate(deck, "gaps", slices=1) == 0
    assert benchparam.evaluate(deck, "gaps", slices=400) == 1


def test_bias_bench_holds_every_gap_fill_of_the_vbp_bench():
    def gaps(name):
        text = (ROOT / "benches" / name).read_text().lower()
        return {cell for cell in block.FILLS if cell != block.RULE_FILL and cell in text}
    assert gaps("bias.sp") == gaps("vbp.sp") == set(block.FILLS) - {block.RULE_FILL}


# -- refusals ------------------------------------------------------------------
@pytest.mark.parametrize("deck", ("no_fills.sp", "garbled_fills.sp", "twice.sp",
                                  "missing.sp"))
def test_bad_decks_fail(deck):
    with pytest.raises(BenchParamError):
        benchparam.evaluate(CASES / deck, "fills", slices=400)


def test_unknown_parameter_to_set_fails():
    with pytest.raises(BenchParamError):
        benchparam.evaluate(ROOT / "benches" / "bias.sp", "fills", slice=400)

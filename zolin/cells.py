# ------------------------------------------------------------------------------
# zolin/cells.py    library cells and their LEF symmetry
# ------------------------------------------------------------------------------

from functools import partial
from typing import Callable, NamedTuple

from zolin import bias, fill, restorer, stages, taps


class Entry(NamedTuple):
    draw: Callable
    symmetry: str


# A tap flipped about Y would swap its VBP and VBC stripes
LIBRARY = {
    "csl_inv_x1":   Entry(stages.csl_inv, "X Y"),
    "csl_buf_x2":   Entry(stages.csl_buf, "X Y"),
    "csl2cmos_x1":  Entry(restorer.csl2cmos, "X Y"),
    "csl_tap":      Entry(taps.csl_tap, "X"),
    "csl_bias_ref": Entry(bias.csl_bias_ref, "X Y"),
    "csl_fill_1":   Entry(partial(fill.csl_fill, sites=1), "X Y"),
    "csl_fill_2":   Entry(partial(fill.csl_fill, sites=2), "X Y"),
    "csl_fill_4":   Entry(partial(fill.csl_fill, sites=4), "X Y"),
    "csl_fill_8":   Entry(partial(fill.csl_fill, sites=8), "X Y"),
}

# Gv study: the reference's single M_P and the library's cascoded source,
# M_L as in the library and M_D's length set by Gv
GAINS = (2, 3, 4, 5, 6)


def gv_name(gain, source):
    suffix = "" if source == stages.SINGLE else f"_{source}"
    return f"csl_inv_gv{gain}{suffix}"


GV_VARIANTS = {
    gv_name(gain, source): Entry(
        partial(stages.csl_inv,
                size=stages.StageSize(gv=float(gain), source=source)), "X Y")
    for source in (stages.SINGLE, stages.CASCODE) for gain in GAINS
}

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

# ------------------------------------------------------------------------------
# zolin/design.py    committed table of design values
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("design_values.toml")

SECTIONS = {
    "reference": ("k", "divider_strips", "strip_width", "strip_length"),
    "stage":     ("gv", "wl", "ll", "l_fingers", "wd", "wp", "lp", "wc",
                  "lc"),
    "bias":      ("pair_finger", "ref_finger", "pair_fingers", "pair_length",
                  "mirror_width", "mirror_length", "row_length",
                  "tail_fingers", "nc_fingers", "sink_fingers",
                  "reference_length", "copy_width", "copy_length",
                  "diode_width", "diode_length", "diode_fingers",
                  "vbc_cap_length", "vbp_cap_length"),
    "start_up":  ("comparator_length", "offset_length", "mirror_width",
                  "sense_width",
                  "sense_length", "up_ref_length", "vbc_sense_width",
                  "vbc_sense_length",
                  "vbc_ref_length", "limiter_width", "limiter_length",
                  "up_limit_length", "switch_length", "down_switch_width",
                  "down_buffer_width", "up_switch_width", "weak_width", "weak_length",
                  "down_cap_width", "down_cap_length", "up_cap_length",
                  "up_cap_fingers", "pull_length", "down_pull_fingers",
                  "up_pull_width"),
}
COUNTS = ("divider_strips", "pair_fingers", "l_fingers", "tail_fingers",
          "nc_fingers", "sink_fingers", "diode_fingers", "up_cap_fingers",
          "down_pull_fingers")


class DesignError(ValueError):
    pass


def load(path=TABLE):
    """Read the table; every section and value must be there, and no more."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    if set(table) != set(SECTIONS):
        raise DesignError(f"{path}: sections {sorted(table)}, expected "
                          f"{sorted(SECTIONS)}")
    for section, names in SECTIONS.items():
        values = table[section]
        if set(values) != set(names):
            missing = sorted(set(names) - set(values))
            extra = sorted(set(values) - set(names))
            raise DesignError(f"{path}: [{section}] misses {missing}, has "
                              f"unknown {extra}")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"{path}: [{section}] {name} = {value!r} is "
                                  "not a number")
            if name in COUNTS and not isinstance(value, int):
                raise DesignError(f"{path}: [{section}] {name} = {value} is "
                                  "not a whole number")
            if value <= 0:
                raise DesignError(f"{path}: [{section}] {name} = {value} is "
                                  "not positive")
    return table


def tap_after(reference):
    """Strips above V_REF, from k and the strip count."""
    strips = reference["divider_strips"]
    above = strips * (1 - reference["k"])
    if abs(above - round(above)) > 1e-9 or not 0 < round(above) < strips:
        raise DesignError(f"k = {reference['k']} puts V_REF inside a strip "
                          f"of a divider of {strips}")
    return round(above)


def divider_links(reference, stack=5):
    """V_REF's link and the comparators' taps one strip either side, each
    inside an ascending stack of the divider, as the bias slice draws them."""
    after = tap_after(reference)
    links = (after - 1, after, after + 1)
    for link in links:
        index, strip = divmod(link, stack)
        if index % 2 == 0 or strip == 0:
            raise DesignError(f"k = {reference['k']} puts a tap after strip "
                              f"{link}, on no link of an ascending stack")
    return links


VALUES = load()
REFERENCE = VALUES["reference"]
STAGE = VALUES["stage"]
BIAS = VALUES["bias"]
START_UP = VALUES["start_up"]

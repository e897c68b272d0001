# ------------------------------------------------------------------------------
# zolin/rules.py    design rules used by the slice generator
# ------------------------------------------------------------------------------

import json
import re
import os
from dataclasses import dataclass
from pathlib import Path

MINIMUM = "minimum"
MAXIMUM = "maximum"
EXACT = "exact"
KINDS = (MINIMUM, MAXIMUM, EXACT)


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    kind: str
    kit_name: str
    what: str


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------
# Values are in um (um2 for areas). Each row names the kit rule and the key
# of that rule in the kit's rule value file, which is not always the rule
# name with '.' replaced (Metal2 to Metal4 share the Mn and Vn rows). The
# value file has no key for the Metal2 to Metal4 end caps over the via
# below, so those rows are read from the deck's own rule message
# ('deck:' names).

_ROWS = [
    # name        value   kind     kit key   meaning
    ("grid",      0.005,  EXACT,   "grid",   "manufacturing grid"),
    ("NW.a",      0.62,   MINIMUM, "NW_a",   "NWell width"),
    ("NW.c",      0.31,   MINIMUM, "NW_c",   "NWell enclosure of P+Activ"),
    ("NW.d",      0.31,   MINIMUM, "NW_d",   "NWell space to N+Activ"),
    ("NW.e",      0.24,   MINIMUM, "NW_e",   "NWell enclosure of NWell tie"),
    ("NW.f",      0.24,   MINIMUM, "NW_f",   "NWell space to substrate tie"),
    ("Act.a",     0.15,   MINIMUM, "Act_a",  "Activ width"),
    ("Act.b",     0.21,   MINIMUM, "Act_b",  "Activ space"),
    ("Act.d",     0.122,  MINIMUM, "Act_d",  "Activ area"),
    ("Gat.a",     0.13,   MINIMUM, "Gat_a",  "GatPoly width"),
    ("Gat.b",     0.18,   MINIMUM, "Gat_b",  "GatPoly space"),
    ("Gat.c",     0.18,   MINIMUM, "Gat_c",  "GatPoly end cap over Activ"),
    ("Gat.d",     0.07,   MINIMUM, "Gat_d",  "GatPoly space to Activ"),
    ("Gat.e",     0.09,   MINIMUM, "Gat_e",  "GatPoly area"),
    ("pSD.a",     0.31,   MINIMUM, "pSD_a",  "pSD width"),
    ("pSD.b",     0.31,   MINIMUM, "pSD_b",  "pSD space"),
    ("pSD.c",     0.18,   MINIMUM, "pSD_c",  "pSD enclosure of P+Activ in NWell"),
    ("pSD.c1",    0.03,   MINIMUM, "pSD_c1", "pSD enclosure of P+Activ in PWell"),
    ("pSD.d",     0.18,   MINIMUM, "pSD_d",  "pSD space to N+Activ in PWell"),
    ("pSD.d1",    0.03,   MINIMUM, "pSD_d1", "pSD space to N+Activ in NWell"),
    ("pSD.i",     0.30,   MINIMUM, "pSD_i",  "pSD enclosure of PFET gate"),
    ("pSD.j",     0.30,   MINIMUM, "pSD_j",  "pSD space to NFET gate"),
    ("pSD.n",     0.18,   MINIMUM, "pSD_n",  "pSD enclosure of p-type poly resistor"),
    ("Cnt.a",     0.16,   EXACT,   "Cnt_a",  "Cont size"),
    ("Cnt.b",     0.18,   MINIMUM, "Cnt_b",  "Cont space"),
    ("Cnt.c",     0.07,   MINIMUM, "Cnt_c",  "Activ enclosure of Cont"),
    ("Cnt.d",     0.07,   MINIMUM, "Cnt_d",  "GatPoly enclosure of Cont"),
    ("Cnt.e",     0.14,   MINIMUM, "Cnt_e",  "Cont on GatPoly space to Activ"),
    ("Cnt.f",     0.11,   MINIMUM, "Cnt_f",  "Cont on Activ space to GatPoly"),
    ("M1.a",      0.16,   MINIMUM, "M1_a",   "Metal1 width"),
    ("M1.b",      0.18,   MINIMUM, "M1_b",   "Metal1 space"),
    ("M1.c1",     0.05,   MINIMUM, "M1_c1",  "Metal1 end cap over Cont"),
    ("M1.d",      0.09,   MINIMUM, "M1_d",   "Metal1 area"),
    ("M1.e",      0.22,   MINIMUM, "M1_e",   "Metal1 space beside a wide line"),
    ("V1.a",      0.19,   EXACT,   "V1_a",   "Via1 size"),
    ("V1.b",      0.22,   MINIMUM, "V1_b",   "Via1 space"),
    ("V1.c",      0.01,   MINIMUM, "V1_c",   "Metal1 enclosure of Via1"),
    ("V1.c1",     0.05,   MINIMUM, "V1_c1",  "Metal1 end cap over Via1"),
    ("M2.a",      0.20,   MINIMUM, "Mn_a",   "Metal2 width"),
    ("M2.b",      0.21,   MINIMUM, "Mn_b",   "Metal2 space"),
    ("M2.c",      0.005,  MINIMUM, "Mn_c",   "Metal2 enclosure of Via1"),
    ("M2.c1",     0.05,   MINIMUM, "deck:M2.c1", "Metal2 end cap over Via1"),
    ("M2.d",      0.144,  MINIMUM, "Mn_d",   "Metal2 area"),
    ("V2.a",      0.19,   EXACT,   "Vn_a",   "Via2 size"),
    ("V2.b",      0.22,   MINIMUM, "Vn_b",   "Via2 space"),
    ("V2.c1",     0.05,   MINIMUM, "Vn_c1",  "Metal2 end cap over Via2"),
    ("M3.a",      0.20,   MINIMUM, "Mn_a",   "Metal3 width"),
    ("M3.c1",     0.05,   MINIMUM, "deck:M3.c1", "Metal3 end cap over Via2"),
    ("M3.d",      0.144,  MINIMUM, "Mn_d",   "Metal3 area"),
    ("V3.a",      0.19,   EXACT,   "Vn_a",   "Via3 size"),
    ("V3.b",      0.22,   MINIMUM, "Vn_b",   "Via3 space"),
    ("M4.a",      0.20,   MINIMUM, "Mn_a",   "Metal4 width"),
    ("M4.b",      0.21,   MINIMUM, "Mn_b",   "Metal4 space"),
    ("M4.e",      0.24,   MINIMUM, "Mn_e",   "Metal4 space beside a wide line"),
    ("M4.c1",     0.05,   MINIMUM, "deck:M4.c1", "Metal4 end cap over Via3"),
    ("Sal.a",     0.42,   MINIMUM, "Sal_a",  "SalBlock width"),
    ("Sal.b",     0.42,   MINIMUM, "Sal_b",  "SalBlock space"),
    ("Sal.c",     0.20,   MINIMUM, "Sal_c",  "SalBlock extension over GatPoly"),
    ("Sal.d",     0.20,   MINIMUM, "Sal_d",  "SalBlock space to unrelated GatPoly"),
    ("Sal.e",     0.20,   MINIMUM, "Sal_e",  "SalBlock space to Cont"),
    ("EXTB.a",    0.31,   MINIMUM, "EXTB_a", "EXTBlock width"),
    ("EXTB.b",    0.31,   MINIMUM, "EXTB_b", "EXTBlock space"),
    ("EXTB.c",    0.31,   MINIMUM, "EXTB_c", "EXTBlock space to pSD"),
    ("Rppd.a",    0.50,   MINIMUM, "Rppd_a", "rppd body width"),
    ("Rppd.b",    0.18,   MINIMUM, "Rppd_b", "pSD enclosure of rppd body"),
    ("Rppd.c",    0.20,   EXACT,   "Rppd_c", "rppd SalBlock space to Cont"),
    ("Rppd.d",    0.18,   MINIMUM, "Rppd_d", "EXTBlock enclosure of rppd GatPoly"),
    ("Rppd.e",    0.50,   MINIMUM, "Rppd_e", "rppd SalBlock length"),
    ("LU.a",      20.0,   MAXIMUM, "LU_a",   "P+Activ in NWell to an NWell tie"),
    ("LU.b",      20.0,   MAXIMUM, "LU_b",   "N+Activ in PWell to a substrate tie"),
]

RULES = {name: Rule(name, value, kind, kit, what)
         for name, value, kind, kit, what in _ROWS}


def value(name):
    return RULES[name].value


# ------------------------------------------------------------------------------
# Kit rule value file
# ------------------------------------------------------------------------------

KIT_RULE_FILE = ("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/"
                 "sg13g2_tech_default.json")
KIT_DECK_FILE = "sg13g2_maximal.drc"
DECK_PREFIX = "deck:"
_DECK_MESSAGE = re.compile(
    r'output\("([^"]+)",\s*"[^"]*=\s*([0-9]+(?:\.[0-9]+)?)\s*"\)')


def kit_rule_path(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule value file "
                        "can't be found")
    return Path(root) / KIT_RULE_FILE


def read_kit_rules(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"kit rule value file not found: {path}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"kit rule value file {path} is not valid JSON: "
                        f"{error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict) or not table:
        raise RuleError(f"kit rule value file {path} has no 'drc_rules' table")
    return table


def read_deck_values(path):
    """Values that the kit's deck states in its rule messages."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"kit DRC deck not found: {path}")
    values = {DECK_PREFIX + name: float(number)
              for name, number in _DECK_MESSAGE.findall(path.read_text())}
    if not values:
        raise RuleError(f"kit DRC deck {path} states no rule values")
    return values


def compare(rules, kit):
    """Return one message per rule that is unsafe against the kit's values."""
    faults = []
    for rule in rules.values():
        if rule.kind not in KINDS:
            faults.append(f"{rule.name}: unknown kind '{rule.kind}'")
            continue
        if rule.kit_name not in kit:
            faults.append(f"{rule.name}: kit has no rule '{rule.kit_name}'")
            continue
        kit_value = kit[rule.kit_name]
        if isinstance(kit_value, bool) or not isinstance(kit_value,
                                                         (int, float)):
            faults.append(f"{rule.name}: kit value of '{rule.kit_name}' is "
                          f"not a number ({kit_value!r})")
            continue
        low = rule.value < kit_value - 1e-9
        high = rule.value > kit_value + 1e-9
        if rule.kind == MINIMUM and low:
            faults.append(f"{rule.name}: minimum {rule.value} is below the "
                          f"kit's {kit_value}")
        elif rule.kind == MAXIMUM and high:
            faults.append(f"{rule.name}: maximum {rule.value} is above the "
                          f"kit's {kit_value}")
        elif rule.kind == EXACT and (low or high):
            faults.append(f"{rule.name}: exact size {rule.value} differs from "
                          f"the kit's {kit_value}")
    return faults


def check_against_kit(path=None):
    path = Path(path or kit_rule_path())
    kit = dict(read_kit_rules(path))
    if any(rule.kit_name.startswith(DECK_PREFIX) for rule in RULES.values()):
        kit.update(read_deck_values(path.parent / KIT_DECK_FILE))
    faults = compare(RULES, kit)
    if faults:
        raise RuleError("rule table disagrees with the kit:\n  "
                        + "\n  ".join(faults))
    return len(RULES)

# ------------------------------------------------------------------------------
# tests/test_template.py    slice template limits
# ------------------------------------------------------------------------------

import pytest

from zolin import template


def test_template_is_consistent():
    template.check()


def test_sites_rejects_partial_site():
    with pytest.raises(ValueError):
        template.sites(4.80 + 0.24)


# -- each limit just past and at -----------------------------------------------
@pytest.mark.parametrize("name, value, rule", [
    ("PMOS_BOTTOM", 1.14 + 0.31 - 0.005, "NW.c"),
    ("PSD_TOP", 5.50 + 0.30 - 0.005, "pSD.i"),
    ("NWELL_TOP", 6.30 + 0.24 + 0.15 - 0.005, "NW.e"),
    ("SUBSTRATE_TIE_Y", 0.08 + 0.07 + 0.03 + 0.155 - 0.005, "pSD.b"),
    ("TAP_INTERVAL", 40.0 + 0.01, "LU.b"),
    ("NMOS_BOTTOM", 0.30 - 0.16 - 0.005, "pSD.j"),
    ("VBC_Y", 5.72 - 0.30 - 0.21 + 0.005, "M2.b"),
    ("VBP_Y", 6.30 - 0.22 - 0.18 - 0.155 + 0.005, "VDD rail"),
    ("STRIPE_WIDTH", 0.48 - 0.21 + 0.005, "shifted by one site"),
    ("STRIPE_WIDTH", 0.20 - 0.005, "M4.a"),
    ("STRIPE_OFFSET", (0.21 + 0.26) / 2 - 0.005, "stripes too close"),
])
def test_template_just_past_a_rule_fails(monkeypatch, name, value, rule):
    monkeypatch.setattr(template, name, value)
    with pytest.raises(ValueError, match=rule):
        template.check()


@pytest.mark.parametrize("name, value", [
    ("PMOS_BOTTOM", 1.14 + 0.31),
    ("PSD_TOP", 5.50 + 0.30),
    ("NWELL_TOP", 6.30 + 0.24 + 0.15),
    ("SUBSTRATE_TIE_Y", 0.08 + 0.07 + 0.03 + 0.155),
    ("TAP_INTERVAL", 40.0),
    ("NMOS_BOTTOM", 0.30 - 0.16),
    ("VBC_Y", 5.72 - 0.30 - 0.21),
    ("VBP_Y", 6.30 - 0.22 - 0.18 - 0.155),
    ("STRIPE_WIDTH", 0.48 - 0.21),
    ("STRIPE_WIDTH", 0.20),
    ("STRIPE_OFFSET", (0.21 + 0.26) / 2),
])
def test_template_at_a_rule_passes(monkeypatch, name, value):
    monkeypatch.setattr(template, name, value)
    template.check()

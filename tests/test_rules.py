# ==============================================================================
# tests/test_rules.py   rule table and parameter checks
# ==============================================================================

import math

import pytest

from inilay import rules
from inilay.rules import RuleError

# ------------------------------------------------------------------------------
# Limits: just past fails naming the rule, just inside passes
# ------------------------------------------------------------------------------

EDGES = [
    ("mos w",      lambda v: rules.check_mos("nfet_01v8", v, 0.15),    0.415, 0.42,  "difftap.2"),
    ("pfet w",     lambda v: rules.check_mos("pfet_01v8", v, 0.15),    0.415, 0.42,  "difftap.2"),
    ("mos l",      lambda v: rules.check_mos("nfet_01v8", 1.0, v),     0.145, 0.15,  "poly.1a"),
    ("mos w max",  lambda v: rules.check_mos("nfet_01v8", v, 0.15),    100.005, 100.0, "model limit"),
    ("mos l max",  lambda v: rules.check_mos("pfet_01v8", 1.0, v),     100.005, 100.0, "model limit"),
    ("mos grid",   lambda v: rules.check_mos("nfet_01v8", v, 0.15),    0.4213, 0.425, "x.1b"),
    ("mim w",      lambda v: rules.check_capmim(v, 2.0),               0.995, 1.0,   "capm.1"),
    ("mim l",      lambda v: rules.check_capmim(2.0, v),               0.995, 1.0,   "capm.1"),
    ("mim w max",  lambda v: rules.check_capmim(v, 2.0),               100.005, 100.0, "drawing limit"),
    ("mim l max",  lambda v: rules.check_capmim(2.0, v),               100.005, 100.0, "drawing limit"),
    ("ptap width", lambda v: rules.check_ring("ptap", (0, 0, 5, 5), v), 0.285, 0.29, "licon.5c"),
    ("ntap width", lambda v: rules.check_ring("ntap", (0, 0, 5, 5), v), 0.475, 0.48, "nwell.1"),
    ("ring width max", lambda v: rules.check_ring("ptap", (0, 0, 5, 5), v), 100.005, 100.0, "drawing limit"),
    ("ptap box",   lambda v: rules.check_ring("ptap", (0, 0, v, 5)),   0.375, 0.38,  "nsd.1"),
    ("ntap box",   lambda v: rules.check_ring("ntap", (0, 0, 5, v)),   1.265, 1.27,  "nwell.2a"),
    ("tap length", lambda v: rules.check_tap("ptap", v, 0.29),         0.405, 0.41,  "licon.7"),
    ("tap length max", lambda v: rules.check_tap("ptap", v, 0.29),     100.005, 100.0, "drawing limit"),
    ("ptap strip width", lambda v: rules.check_tap("ptap", 2.0, v),    0.285, 0.29,  "licon.5c"),
    ("ntap strip width", lambda v: rules.check_tap("ntap", 2.0, v),    0.475, 0.48,  "nwell.1"),
    ("fingers",    lambda v: rules.check_mos("nfet_01v8", 1.0, 0.15, v, 0), 65, 64, "outside 1..64"),
    ("dummies",    lambda v: rules.check_mos("nfet_01v8", 1.0, 0.15, 1, v), 5, 4,   "outside 0..4"),
]


@pytest.mark.parametrize("label, check, past, inside, name", EDGES, ids=[e[0] for e in EDGES])
def test_limit(label, check, past, inside, name):
    with pytest.raises(RuleError, match=name.replace(".", r"\.")):
        check(past)
    check(inside)


def test_message_names_parameter_and_value():
    with pytest.raises(RuleError) as caught:
        rules.check_mos("nfet_01v8", 0.3, 0.15)
    assert str(caught.value) == "w = 0.3 um is below difftap.2 (0.42 um)"


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

BAD = [None, -1.0, "abc", math.nan, math.inf, True]

CALLS = {
    "mos w":      lambda v: rules.check_mos("nfet_01v8", v, 0.15),
    "mos l":      lambda v: rules.check_mos("pfet_01v8", 1.0, v),
    "mim w":      lambda v: rules.check_capmim(v, 2.0),
    "mim l":      lambda v: rules.check_capmim(2.0, v),
    "ring box":   lambda v: rules.check_ring("ntap", (0, 0, v, 5)),
    "tap length": lambda v: rules.check_tap("ntap", v, 0.48),
}


@pytest.mark.parametrize("call", CALLS, ids=list(CALLS))
@pytest.mark.parametrize("value", BAD, ids=["none", "negative", "string", "nan", "inf", "bool"])
def test_bad_value(call, value):
    with pytest.raises(RuleError):
        CALLS[call](value)


@pytest.mark.parametrize("value", BAD[1:], ids=["negative", "string", "nan", "inf", "bool"])
def test_bad_ring_width(value):
    with pytest.raises(RuleError):
        rules.check_ring("ptap", (0, 0, 5, 5), value)


def test_ring_width_defaults_to_minimum():
    assert rules.check_ring("ntap", (0, 0, 5, 5))[1] == pytest.approx(0.48)


def test_missing_and_non_numeric_messages():
    with pytest.raises(RuleError, match="w is missing"):
        rules.check_mos("nfet_01v8", None, 0.15)
    with pytest.raises(RuleError, match="not a number"):
        rules.check_mos("nfet_01v8", "abc", 0.15)
    with pytest.raises(RuleError, match="not a finite number"):
        rules.check_capmim(math.nan, 2.0)
    with pytest.raises(RuleError, match="negative"):
        rules.check_capmim(2.0, -2.0)


@pytest.mark.parametrize("dev", ["nokit_nfet", None, 3, "cap_mim_m3_1"])
def test_unknown_or_wrong_device(dev):
    with pytest.raises(RuleError, match="device"):
        rules.check_mos(dev, 1.0, 0.15)


def test_mim_rejects_transistor():
    with pytest.raises(RuleError, match="device"):
        rules.check_capmim(2.0, 2.0, dev="nokit_nfet")


@pytest.mark.parametrize("fingers, dummies", [(0, 0), (1.5, 0), ("2", 0), (None, 0), (65, 0), (1, -1), (1, 5)])
def test_bad_counts(fingers, dummies):
    with pytest.raises(RuleError):
        rules.check_mos("nfet_01v8", 1.0, 0.15, fingers, dummies)


@pytest.mark.parametrize("kind, box", [("btap", (0, 0, 5, 5)), ("ptap", None), ("ptap", (0, 0, 5)),
                                       ("ptap", 7), ("ptap", (0, 0, "x", 5)), ("ptap", (5, 0, 0, 5))])
def test_bad_ring(kind, box):
    with pytest.raises(RuleError):
        rules.check_ring(kind, box)


def test_bad_gate_side():
    with pytest.raises(RuleError, match="gate_side"):
        rules.check_mos("nfet_01v8", 1.0, 0.15, gate_side="left")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_error_is_value_error():
    assert issubclass(RuleError, ValueError)


def test_tables_are_consistent():
    assert all(rule.value > 0 for rule in rules.RULES.values())
    for name in rules.DEVICE_RULES.values():
        assert name in rules.RULES
    assert rules.DEVICES["nfet_01v8"].w_min == rules.rule("difftap.2")
    assert rules.DEVICES["pfet_01v8"].l_min == rules.rule("poly.1a")
    assert rules.DEVICES["cap_mim_m3_1"].w_min == rules.rule("capm.1")

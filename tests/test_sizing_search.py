# Sizing search: worst corners, targets, refusals and mirror counts

import pytest

from mika_sizer import sizing, specification
from tests.test_sizing import SPEC


def _spec():
    return specification.load(SPEC)


def _corner(gain=56.0, ugf=80.0, idd=150.0, beta=0.46, cmc=0.0, pair=40.0):
    return {"gain_db": gain, "ugf_with_cmfb_mhz": ugf, "idd_ua": idd, "feedback_factor": beta,
            "fold_pole_mhz": 300.0, "sink_pole_mhz": 400.0, "crossover_mhz": 20.0,
            "cmc_vbn_mv": cmc, "pair_current_ua": pair}


# worst corner

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_least_and_greatest_in_both_orders(order):
    values = {"a": 50.0, "b": 60.0}
    analysis = {name: {"gain_db": values[name]} for name in order}
    print("corners in order", order)
    assert sizing.worst(analysis, "gain_db", "min") == ("a", 50.0)
    assert sizing.worst(analysis, "gain_db", "max") == ("b", 60.0)


def test_worst_refuses_a_bad_sense_and_no_corner():
    with pytest.raises(ValueError):
        sizing.worst({"a": {"x": 1.0}}, "x", "least")
    with pytest.raises(sizing.SizingError):
        sizing.worst({}, "x", "min")


# targets at every corner

def _rows(analysis, offset=1.0, sized=None):
    return {row["name"]: row for row in sizing.target_rows(_spec(), analysis, offset, sized)}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_gain_is_held_at_the_least_corner(order):
    corners = {"tt": _corner(gain=60.0), "ss": _corner(gain=54.9)}
    rows = _rows({name: corners[name] for name in order})
    assert rows["DC gain"]["corner"] == "ss" and not rows["DC gain"]["holds"]


@pytest.mark.parametrize("order", [("ff", "ss"), ("ss", "ff")])
def test_supply_is_held_at_the_greatest_corner(order):
    corners = {"ff": _corner(idd=200.1), "ss": _corner(idd=150.0)}
    rows = _rows({name: corners[name] for name in order})
    assert rows["supply current"]["corner"] == "ff" and not rows["supply current"]["holds"]


@pytest.mark.parametrize("idd,holds", [(199.9, True), (200.1, False)])
def test_supply_target_just_inside_and_past(idd, holds):
    assert _rows({"tt": _corner(), "ff_hot": _corner(idd=idd)})["supply current"]["holds"] == holds


@pytest.mark.parametrize("beta,holds", [(0.4501, True), (0.4499, False)])
def test_feedback_floor_at_every_corner(beta, holds):
    rows = _rows({"ss": _corner(), "ff_hot": _corner(beta=beta)})
    assert rows["feedback factor"]["holds"] == holds
    assert rows["feedback factor"]["corner"] == "ff_hot"


@pytest.mark.parametrize("cmc,holds", [(14.9, True), (-15.1, False), (15.1, False)])
def test_cmc_vbn_just_inside_and_past(cmc, holds):
    rows = _rows({"tt": _corner(), "ss_cold": _corner(cmc=cmc)}, sized=40e-6)
    assert rows["cmc - vbn"]["holds"] == holds


@pytest.mark.parametrize("pair,holds", [(41.19, True), (38.81, True), (41.21, False), (38.79, False)])
def test_pair_current_just_inside_and_past(pair, holds):
    rows = _rows({"tt": _corner(), "ff": _corner(pair=pair)}, sized=40e-6)
    assert rows["pair current against its sized value"]["holds"] == holds


# refusals

def test_refusal_names_the_blocking_target_and_best_figure():
    progress = sizing.Progress()
    for idd in (260.0, 230.0, 245.0):
        progress.note(sizing.target_rows(_spec(), {"tt": _corner(), "ff": _corner(idd=idd)}, 1.0), 1)
    message = progress.refusal()
    print(message)
    assert message == ("no design meets the supply current target of at most 200.0 uA; "
                       "the best reached is 230.0 uA (ff)")


def test_refusal_prefers_the_furthest_stage():
    progress = sizing.Progress()
    early = [{"name": "offset sigma", "value": 1.7, "corner": "tt", "bound": 1.5, "sense": "max", "unit": "mV",
              "holds": False}]
    progress.note(early, 0)
    progress.note(sizing.target_rows(_spec(), {"tt": _corner(), "ss": _corner(beta=0.44, gain=50.0)}, 1.0), 1)
    message = progress.refusal()
    print(message)
    assert message.startswith("no design meets the DC gain target of at least 55.0 dB; the best reached is 50.0 dB")


def test_refusal_with_nothing_evaluated():
    assert sizing.Progress().refusal() == "no design could be evaluated in the tables"


# folding-node division

def test_fold_share_against_hand_calculation():
    # Hand: (gm + gmb) / (gm + gmb + gds_pair + gds_source) = 350 / (350 + 73.5) = 0.8264
    cascode = {"gm": 300e-6, "gmbs": 50e-6, "gds": 5e-6}
    share = sizing.fold_share({"gds": 40e-6}, {"gds": 33.5e-6}, cascode)
    print(f"share {share:.4f} against 0.8264 by hand")
    assert share == pytest.approx(0.8264, rel=0.02)
    assert sizing.fold_share({"gds": 33.5e-6}, {"gds": 40e-6}, cascode) == pytest.approx(share)


# mirror counts

@pytest.mark.parametrize("ratio,units", [(8.0, 4), (5.333333, 2), (1.5, 2)])
def test_mirror_counts_hit_exact_ratios(ratio, units):
    fingers, reference, finger, count = sizing.mirror_counts(ratio, units, lambda count: count * 2.0)
    print(ratio, fingers, reference, finger, count)
    assert count == pytest.approx(ratio, rel=1e-5)
    assert count == pytest.approx(units * fingers / reference)
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6


def test_mirror_counts_at_least_never_falls_short():
    fingers, reference, finger, count = sizing.mirror_counts(7.6, 4, lambda count: count * 2.0, at_least=True)
    assert count >= 7.6
    nearest = sizing.mirror_counts(7.6, 4, lambda count: count * 2.0)[3]
    assert abs(nearest - 7.6) <= abs(count - 7.6)


def test_mirror_counts_refuse_what_no_finger_fits():
    with pytest.raises(sizing.SizingError):
        sizing.mirror_counts(8.0, 4, lambda count: 0.1)

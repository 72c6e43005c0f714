# Switched-capacitor CMFB sizing: switches, refresh error, capacitors and the common-mode loop

import math

import numpy as np
import pytest

from mika_sizer import cmfb, kit, specification
from mika_sizer.sizing import SizingError
from tests.test_sizing import SPEC

# Square-law stand-in for the tables: gds = k (vgs - vth) above threshold, cgg constant
VTH = 0.4
SLOPE = 1e-3
CGG = 10e-15


class Table:
    def __init__(self, slope=SLOPE, cgg=CGG, vth=VTH):
        self.width = 10.0
        self.vgs = np.round(np.arange(0.0, 1.3251, 0.025), 6)
        self.vds = np.array([0.025, 0.075])
        self.vsb = np.array([0.0, 0.3, 0.6])
        self.slope, self.cgg, self.vth = slope, cgg, vth

    def slice(self, length, vds, vsb):
        assert length == cmfb.SWITCH_LENGTH_UM
        drive = np.maximum(self.vgs - self.vth, 0.0)
        return {"gds": self.slope * drive, "cgg": np.full_like(self.vgs, self.cgg),
                "vth": np.full_like(self.vgs, self.vth)}


class Tables(dict):
    def __init__(self, spec, nmos=None, pmos=None):
        super().__init__()
        for corner in spec.corners:
            self[("n", corner.name)] = nmos or Table()
            self[("p", corner.name)] = pmos or Table()


def _spec():
    return specification.load(SPEC)


def _volts(spec, vbn=0.4):
    return {corner.name: {"out": spec.vocm(corner.vdd), "vbn": vbn, "cmc": vbn} for corner in spec.corners}


# one switch against a hand calculation

def test_switch_resistance_and_charge_by_hand():
    spec = _spec()
    corner = spec.corner("tt")
    point = cmfb.switch_point(Tables(spec), corner, 0.6, 1.0, 2.0)

    # NMOS 1 um at VGS 0.6 V, PMOS 2 um at VSG 0.6 V, both 0.2 V above threshold
    unit = SLOPE / 10.0
    print("resistance", point["resistance"], "charges", point["qn"], point["qp"])
    assert point["resistance"] == pytest.approx(1.0 / (unit * 0.2 + 2 * unit * 0.2), rel=1e-6)
    assert point["qn"] == pytest.approx(CGG / 10.0 * 0.2, rel=1e-3)
    assert point["qp"] == pytest.approx(2 * CGG / 10.0 * 0.2, rel=1e-3)
    assert point["injected"] == pytest.approx(CGG / 10.0 * 0.2 / 2, rel=1e-3)


def test_switch_below_threshold_carries_no_charge():
    spec = _spec()
    point = cmfb.switch_point(Tables(spec), spec.corner("tt"), 0.35, 1.0, 1.0)
    print("PMOS at VSG 0.35 V:", point["qp"], point["gp"])
    assert point["qp"] == 0.0 and point["gp"] == 0.0


def test_least_width_just_meets_the_resistance():
    spec = _spec()
    corner = spec.corner("tt")
    tables = Tables(spec)
    unit = cmfb.switch_point(tables, corner, 0.6, 1.0, 2.0)["resistance"]
    width = cmfb.least_width(tables, corner, 0.6, unit / 2.5, 2.0)
    print("width for a 2.5 times lower resistance", width)
    assert width == pytest.approx(2.5)
    assert cmfb.switch_point(tables, corner, 0.6, width, 2.0)["resistance"] <= unit / 2.5 * (1 + 1e-9)
    assert cmfb.switch_point(tables, corner, 0.6, width - 0.01, 2.0)["resistance"] > unit / 2.5
    assert cmfb.least_width(tables, corner, 0.6, unit * 100, 2.0) == cmfb.LEAST_WIDTH_UM


def test_a_switch_that_never_conducts_is_refused():
    spec = _spec()
    off = Table(slope=0.0)
    with pytest.raises(SizingError, match="does not conduct"):
        cmfb.least_width(Tables(spec, off, off), spec.corner("tt"), 0.6, 1e4, 2.0)


# refresh error and capacitors

def test_refresh_error_adds_the_two_phi1_switches():
    spec = _spec()
    widths = {"vocm": 1.0, "out": 1.0, "vbn": 1.0, "cmc": 1.0}
    found = cmfb.errors(spec, Tables(spec), widths, 1.0, 0.1e-12, _volts(spec))
    corner = spec.corner("tt")
    charge = lambda node: cmfb.switch_point(Tables(spec), corner, node, 1.0, 1.0)["injected"]
    expected = (charge(spec.vocm(corner.vdd)) + charge(0.4)) / 0.1e-12 * 1e3
    print("tt refresh error", found["tt"]["refresh_mv"], "by hand", expected)
    assert found["tt"]["refresh_mv"] == pytest.approx(expected, rel=1e-9)
    assert found["tt"]["cmc_step_mv"] == pytest.approx(charge(0.4) / 0.2e-12 * 1e3, rel=1e-9)


def _strong(spec):
    """Tables of switches that reach their resistance at the least width, so the capacitor sets the error."""
    return Tables(spec, Table(slope=0.05, cgg=2e-15), Table(slope=0.05, cgg=2e-15, vth=0.45))


def test_size_takes_the_least_capacitor_within_the_bound():
    spec = _spec()
    sized = cmfb.size(spec, _strong(spec), _volts(spec))
    worst = max(max(values.values()) for values in sized["errors_mv"].values())
    print("Cc = Cs =", sized["cc_pf"], "pF, worst error", worst, "mV, ratio", sized["pmos_ratio"])
    assert worst <= spec.targets["cmfb_refresh_error_mv"]
    assert sized["cc_pf"] == sized["cs_pf"]
    assert max(sized["rc_ns"].values()) <= spec.targets["switch_rc_ns"] * (1 + 1e-9)

    # One step less misses the bound with every ratio and share
    smaller = (sized["cc_pf"] - cmfb.CAPACITOR_STEP_PF) * 1e-12
    slow = spec.corner(cmfb.SIZING_CORNER)
    nodes = cmfb.node_voltages(spec, slow, _volts(spec)[cmfb.SIZING_CORNER])
    rc = spec.targets["switch_rc_ns"] * 1e-9
    for ratio in cmfb.PMOS_RATIOS:
        for share in cmfb.TOP_SHARES:
            widths = {role: cmfb.least_width(_strong(spec), slow, nodes[cmfb.SWITCHES[role]["net"]],
                                             rc * (share if cmfb.SWITCHES[role]["plate"] == "top" else 1 - share)
                                             / smaller, ratio) for role in cmfb.SWITCHES}
            found = cmfb.errors(spec, _strong(spec), widths, ratio, smaller, _volts(spec))
            assert max(max(values.values()) for values in found.values()) > spec.targets["cmfb_refresh_error_mv"]


def test_shares_split_the_rc_of_each_phase():
    spec = _spec()
    sized = cmfb.size(spec, _strong(spec), _volts(spec))
    rc = spec.targets["switch_rc_ns"]
    capacitance = sized["cs_pf"] * 1e-12
    print("top share", sized["top_share"], "resistances", sized["resistance_kohm"], "RC", sized["rc_ns"])
    assert sized["top_share"] in cmfb.TOP_SHARES
    for role, value in sized["resistance_kohm"].items():
        share = sized["top_share"] if cmfb.SWITCHES[role]["plate"] == "top" else 1 - sized["top_share"]
        assert value * 1e3 * capacitance <= rc * 1e-9 * share * (1 + 1e-9)
    assert max(sized["rc_ns"].values()) <= rc * (1 + 1e-9)


def test_size_keeps_the_capacitor_the_core_was_sized_for():
    spec = _spec()
    least = cmfb.size(spec, _strong(spec), _volts(spec))["cc_pf"]
    kept = cmfb.size(spec, _strong(spec), _volts(spec), least_pf=least + 0.05)
    assert kept["cc_pf"] == pytest.approx(least + 0.05)


def test_unreachable_refresh_error_is_refused_with_the_best_figure():
    spec = _spec()
    spec.targets["cmfb_refresh_error_mv"] = 0.001
    with pytest.raises(SizingError, match=r"cmfb_refresh_error_mv target of at most 0.001 mV; the best reached"):
        cmfb.size(spec, Tables(spec), _volts(spec))


def test_a_specification_without_the_slow_cold_crossing_is_refused():
    spec = _spec()
    spec.corners = [corner for corner in spec.corners if corner.name != "ss_cold"]
    with pytest.raises(SizingError, match="no corner ss_cold"):
        cmfb.size(spec, Tables(spec), _volts(spec))


def test_mim_side_gives_the_capacitance():
    density = {"area": 0.0015, "perimeter": 4e-11}
    side = cmfb.mim_side_um(0.2, density)
    value = 1.5e-15 * side * side + 4 * 4e-17 * side
    print("0.2 pF:", side, "um a side,", value * 1e12, "pF")
    assert side == pytest.approx(11.5)
    assert 0.2e-12 <= value < 0.2e-12 * 1.003


# common-mode loop

def _analysis(crossover=25.0, sink_pole=1000.0):
    return {"output_cap_ff": 40.0, "cmc_gate_ff": 100.0, "gm_us": {"nsink": 200.0},
            "crossover_mhz": crossover, "sink_pole_mhz": sink_pole}


def test_loop_by_hand():
    spec = _spec()
    sized = {"cc_pf": 0.2, "cs_pf": 0.2}
    figures = cmfb.loop(spec, {"tt": _analysis()}, sized)["tt"]
    sense1, sense2 = 0.4 / 0.5, 0.8 / 0.9

    # The sink pole at 1 GHz lowers the crossover f0 of the one-pole loop to f with f^2 (1 + f^2 / fs^2) = f0^2
    def crossing(f0, fs=1000.0):
        return math.sqrt((-1 + math.sqrt(1 + 4 * f0 ** 2 / fs ** 2)) * fs ** 2 / 2)
    crossover1 = crossing(sense1 * 200e-6 / (2 * math.pi * 1.24e-12) / 1e6)
    crossover2 = crossing(sense2 * 200e-6 / (2 * math.pi * 1.44e-12) / 1e6)
    print("phi1", figures["crossover_phi1_mhz"], crossover1, "phi2", figures["crossover_phi2_mhz"], crossover2)
    assert figures["sense_phi1"] == pytest.approx(sense1)
    assert figures["crossover_phi1_mhz"] == pytest.approx(crossover1, rel=1e-6)
    assert figures["crossover_phi2_mhz"] == pytest.approx(crossover2, rel=1e-6)
    assert figures["pm_phi2_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover2 / 1000.0)))
    assert figures["pm_deg"] == min(figures["pm_phi1_deg"], figures["pm_phi2_deg"])


def test_switches_in_series_with_cs_move_phi2_toward_phi1():
    spec = _spec()
    sized = {"cc_pf": 0.2, "cs_pf": 0.2}
    analysis = {"tt": _analysis()}
    plain = cmfb.loop(spec, analysis, sized)["tt"]
    figures = {ohm: cmfb.loop(spec, analysis, sized, {"tt": ohm})["tt"] for ohm in (1e3, 30e3, 1e9)}
    print({ohm: round(value["crossover_phi2_mhz"], 3) for ohm, value in figures.items()}, plain["crossover_phi1_mhz"])
    assert figures[1e3]["crossover_phi2_mhz"] == pytest.approx(plain["crossover_phi2_mhz"], rel=0.01)
    assert figures[1e9]["crossover_phi2_mhz"] == pytest.approx(plain["crossover_phi1_mhz"], rel=0.01)

    # The resistance puts a zero in series with Cs, which adds phase at the crossover
    assert figures[30e3]["pm_phi2_deg"] > plain["pm_phi2_deg"]


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_loop_crossing_above_the_differential_one_is_refused_in_either_order(order):
    spec = _spec()
    sized = {"cc_pf": 0.2, "cs_pf": 0.2}
    corners = {"tt": _analysis(crossover=40.0), "ss": _analysis(crossover=10.0)}
    analysis = {name: corners[name] for name in order}
    figures = cmfb.loop(spec, analysis, sized)
    with pytest.raises(SizingError, match=r"^ss: the CMFB crossover"):
        cmfb.check_loop(spec, analysis, figures)


def test_loop_just_below_the_differential_crossover_holds():
    spec = _spec()
    sized = {"cc_pf": 0.2, "cs_pf": 0.2}
    crossover = cmfb.loop(spec, {"tt": _analysis()}, sized)["tt"]["crossover_phi2_mhz"]
    for margin, refused in ((1.001, False), (0.999, True)):
        analysis = {"tt": _analysis(crossover=crossover * margin)}
        if refused:
            with pytest.raises(SizingError):
                cmfb.check_loop(spec, analysis, cmfb.loop(spec, analysis, sized))
        else:
            cmfb.check_loop(spec, analysis, cmfb.loop(spec, analysis, sized))


def test_loop_margin_below_the_limit_is_refused():
    spec = _spec()
    sized = {"cc_pf": 0.2, "cs_pf": 0.2}
    analysis = {"tt": _analysis(crossover=1000.0, sink_pole=10.0)}
    with pytest.raises(SizingError, match="misses the cmfb_phase_margin_deg limit"):
        cmfb.check_loop(spec, analysis, cmfb.loop(spec, analysis, sized))


def test_devices_hold_both_sides_and_transmission_gates():
    sized = {"cc_pf": 0.2, "cs_pf": 0.2, "pmos_ratio": 1.5,
             "widths_um": {"vocm": 3.87, "out": 4.94, "vbn": 0.3, "cmc": 0.3},
             "resistance_kohm": {"vocm": 25.0, "out": 25.0, "vbn": 20.0, "cmc": 22.0},
             "nodes_v": {"vocm": 0.54, "out": 0.55, "vbn": 0.4, "cmc": 0.41}}
    devices = {device["name"]: device for device in cmfb.devices(sized)}
    print(sorted(devices))
    assert len(devices) == 4 + 16
    assert devices["CCP"]["plus"] == "cmc" and devices["CCP"]["minus"] == "outp"
    assert devices["MOUTN_N"]["d"] == "outn" and devices["MOUTN_N"]["g"] == "phi2"
    assert devices["MOUTP_N"]["g"] == "phi2b" and devices["MOUTP_N"]["w"] == pytest.approx(7.41)
    assert devices["MVBNN_P"]["g"] == "phi1" and devices["MVBNN_P"]["s"] == "cstp"
    assert kit.mim_density()["area"] > 0

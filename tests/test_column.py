# Column stage tests

import copy
import json
import math
from pathlib import Path

import pytest

from mika_sizer import cmfb, column, specification
from mika_sizer.sizing import SizingError

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "specs" / "cds_column.yaml"
CASES = Path(__file__).parent / "cases" / "column"


def _spec(**stage):
    data = copy.deepcopy(specification.load(SPEC).raw)
    data["stage"].update(stage)
    return specification.parse(data, SPEC)


def _groups(order):
    return {name: column.group_of(name) for row in order for name in row}


# capacitor array

def test_unit_counts_and_side():
    cell = column.capacitor_cell(_spec())
    print("units", cell["units"], "side", cell["unit_side_um"], "um")
    assert cell["units"] == {"CSP": 4, "CFP": 2, "CHP": 2, "CSN": 4, "CFN": 2, "CHN": 2}
    assert cell["unit_side_um"] == cmfb.mim_side_um(column.UNIT_PF, column.kit.mim_density())
    assert len(cell["devices"]) == 16
    assert all(device["model"] == "cap_cmim" for device in cell["devices"])


def test_top_plates_on_the_summing_side():
    cell = column.capacitor_cell(_spec())
    for device in cell["devices"]:
        group = device["group"]
        print(device["name"], device["plus"], device["minus"])
        if group in ("CSP", "CFP"):
            assert device["plus"] == "sump"
        elif group in ("CSN", "CFN"):
            assert device["plus"] == "sumn"
        else:
            assert device["plus"].endswith("_top")
    nets = {device[terminal] for device in cell["devices"] for terminal in ("plus", "minus")}
    assert nets == set(column.CAPACITOR_PORTS)


def test_gain_depends_on_counts_alone():
    cell = column.capacitor_cell(_spec())
    units = cell["units"]
    for side in ("P", "N"):
        x1 = units[f"CS{side}"] / (units[f"CF{side}"] + units[f"CH{side}"])
        x2 = units[f"CS{side}"] / units[f"CF{side}"]
        print(side, "gain x1", x1, "x2", x2)
        assert x1 == 1.0 and x2 == 2.0


def test_a_half_of_cf_that_is_not_whole_units_is_refused():
    with pytest.raises(SizingError, match="whole number"):
        column.unit_counts(_spec(feedback_pf=0.75))


def test_counts_the_drawn_order_cannot_hold_are_refused():
    with pytest.raises(SizingError, match="draws 4 units of CSP"):
        column.unit_order(_spec(sampling_pf=1.5))


def test_the_drawn_order_shares_one_centroid():
    order = column.unit_order(_spec())
    found = column.centroids(order, _groups(order))
    print("centroids", found)
    assert set(found.values()) == {(3.5, 0.5)}
    assert column.check_centroids(order, _groups(order)) == 0.0


def test_an_order_off_centroid_fails():
    order = column.unit_order(_spec())
    order[0][0], order[0][1] = order[0][1], order[0][0]
    with pytest.raises(ValueError, match="unit pitches apart") as error:
        column.check_centroids(order, _groups(order))
    print(error.value)


def test_the_farthest_pair_is_named_in_both_orders():
    # CSN1 with CSP1 moves each by a quarter pitch; CSN1 with CFN1 moves CFN by 1.0 and CSN by 0.5
    base = column.unit_order(_spec())
    for (first, second), named in (((0, 1), "CSN (3.75, 0.5) and CSP (3.25, 0.5) lie 0.500"),
                                   ((0, 2), "CFN (2.5, 0.5) and CSN (4.0, 0.5) lie 1.500")):
        order = [list(line) for line in base]
        order[0][first], order[0][second] = order[0][second], order[0][first]
        with pytest.raises(ValueError) as error:
            column.check_centroids(order, _groups(order))
        print(error.value)
        assert named in str(error.value)


@pytest.mark.parametrize("case", ["ragged", "twice", "unknown", "missing", "not a list", "empty row"])
def test_a_garbled_order_fails(case):
    order = column.unit_order(_spec())
    groups = _groups(order)
    if case == "ragged":
        order[1] = order[1][:7]
    elif case == "twice":
        order[1][0] = order[0][0]
    elif case == "unknown":
        order[1][0] = "CXP9"
    elif case == "missing":
        groups["CSP9"] = "CSP"
    elif case == "not a list":
        order = "CSP1 CFP1"
    else:
        order[1] = []
    with pytest.raises(ValueError) as error:
        column.check_centroids(order, groups)
    print(case, error.value)


# switch sizing, with gates whose conductance is known per um

class Gates(cmfb.SimulatedGates):
    """Gates whose conductance is WIDTH times nmos(node) plus WIDTH times RATIO times pmos(node)."""

    def __init__(self, nmos, pmos, nodes):
        self.corner = _spec().corner(column.SIZING_CORNER)
        self.nodes = sorted(set(nodes))
        self.ratios = cmfb.PMOS_RATIOS
        self.table = {(node, ratio, width): width * (nmos(node) + ratio * pmos(node))
                      for node in self.nodes for ratio in self.ratios for width in self.WIDTHS_UM}


DESIGN = {"predictions": {"ss_cold": {"input_cap_ff": 150.0, "output_cap_ff": 100.0}},
          "cmfb": {"cc_pf": 0.22, "cs_pf": 0.22}}


def _nodes(spec):
    corner = spec.corner(column.SIZING_CORNER)
    return [node for values in column.node_voltages(spec, corner).values() for node in values]


def _flat(node):
    return 2e-5


def test_every_switch_meets_its_rc_and_one_step_narrower_does_not():
    spec = _spec()
    gates = Gates(_flat, _flat, _nodes(spec))
    sized = column.size_switches(spec, DESIGN, gates)
    for role, entry in sized.items():
        target = spec.targets["switch_rc_ns"] * column.SWITCHES[role].get("rc_share", 1.0)
        assert entry["rc_target_ns"] == pytest.approx(target)
        # The next drawable width down takes 10 nm off every finger
        step = 0.01 * entry["nmos_fingers"]
        narrower = 1.0 / gates.conductance(entry["node_v"], entry["nmos_um"] - step, entry["pmos_ratio"])
        print(f"{role}: {entry['nmos_um']} um, {entry['rc_ns']:.3f} ns against {target:g} ns, one step narrower "
              f"{narrower * entry['load_pf'] * 1e-3:.3f} ns")
        assert entry["rc_ns"] <= target * (1 + 1e-9)
        if entry["nmos_um"] > cmfb.LEAST_WIDTH_UM:
            assert narrower * entry["load_pf"] * 1e-12 > target * 1e-9


def test_summing_and_output_switches_take_a_quarter_of_the_rc():
    shares = {role: entry.get("rc_share", 1.0) for role, entry in column.SWITCHES.items()}
    print(shares)
    assert shares == {"summing": 0.25, "sample": 1.0, "clear": 1.0, "output": 0.25, "half_top": 1.0,
                      "half_bottom": 1.0, "park_top": 1.0, "park_bottom": 1.0, "join": 1.0}


def test_loads_by_hand():
    loads = column.loads_pf(_spec(), DESIGN)
    print(loads)
    assert loads["summing"] == pytest.approx(1.0 + 1.0 + 0.15)
    assert loads["output"] == pytest.approx(1.0 + 1.0 + 0.44 + 0.1)
    assert loads["half"] == pytest.approx(0.5)
    assert loads["sampling"] == loads["join"] == pytest.approx(1.0)


@pytest.mark.parametrize("weak", [0.3, 0.9])
def test_the_column_switch_is_sized_at_its_weakest_level(weak):
    spec = _spec()
    gates = Gates(lambda node: 2e-6 if node == weak else 2e-5, lambda node: 2e-6 if node == weak else 2e-5,
                  _nodes(spec))
    sized = column.size_switches(spec, DESIGN, gates)
    print("weak level", weak, "chosen", sized["sample"]["node_v"], sized["sample"]["nmos_um"], "um")
    assert sized["sample"]["node_v"] == weak
    assert sized["join"]["node_v"] == weak
    assert sized["sample"]["rc_ns"] <= spec.targets["switch_rc_ns"] * (1 + 1e-9)


@pytest.mark.parametrize("nmos, pmos, ratio", [(4e-5, 1e-5, 1.0), (1e-5, 4e-5, 3.0)])
def test_the_ratio_of_least_gate_area_wins(nmos, pmos, ratio):
    spec = _spec()
    sized = column.size_switches(spec, DESIGN, Gates(lambda node: nmos, lambda node: pmos, _nodes(spec)))
    print({role: (entry["nmos_um"], entry["pmos_ratio"]) for role, entry in sized.items()})
    assert sized["output"]["pmos_ratio"] == ratio


def test_a_switch_that_cannot_reach_its_rc_is_refused():
    spec = _spec()
    with pytest.raises(SizingError, match="no transmission gate"):
        column.size_switches(spec, DESIGN, Gates(lambda node: 1e-9, lambda node: 1e-9, _nodes(spec)))


def _measure(spec, penalty):
    """Resistance of drawn gates: the flat gates' figure times PENALTY(NMOS width)."""
    calls = []

    def measure(cases):
        calls.append(len(cases))
        return [1.0 / (nmos * 2e-5 + pmos * 2e-5) * penalty(nmos) for _, nmos, pmos in cases]

    return measure, calls


def test_a_drawn_gate_that_misses_is_widened_until_it_meets():
    # Gates in more than one finger conduct 30 % less than the table says
    spec = _spec()
    measure, calls = _measure(spec, lambda width: 1.3 if width > column.FINGER_UM else 1.0)
    sized = column.size_switches(spec, DESIGN, Gates(_flat, _flat, _nodes(spec)), measure)
    print("passes", len(calls), {role: (entry["nmos_um"], round(entry["rc_ns"], 3)) for role, entry in sized.items()})
    assert 1 < len(calls) <= column.MEASURE_PASSES + 1
    for entry in sized.values():
        penalty = 1.3 if entry["nmos_um"] > column.FINGER_UM else 1.0
        expected = 1.0 / ((entry["nmos_um"] + entry["pmos_um"]) * 2e-5) * penalty
        assert entry["resistance_kohm"] == pytest.approx(expected / 1e3)
        assert entry["rc_ns"] <= spec.targets["switch_rc_ns"] * (1 + 1e-9)
        assert entry["nmos_fingers"] == column.fingers(entry["nmos_um"])


@pytest.mark.parametrize("weak", [0.3, 0.9])
def test_the_measured_worst_level_is_recorded_in_both_orders(weak):
    spec = _spec()

    def measure(cases):
        return [1.0 / ((nmos + pmos) * 2e-5) * (1.2 if node == weak else 1.0) for node, nmos, pmos in cases]

    sized = column.size_switches(spec, DESIGN, Gates(_flat, _flat, _nodes(spec)), measure)
    print(weak, sized["sample"]["node_v"], sized["sample"]["resistance_kohm"])
    assert sized["sample"]["node_v"] == weak
    assert sized["join"]["node_v"] == weak
    assert sized["sample"]["rc_ns"] <= spec.targets["switch_rc_ns"] * (1 + 1e-9)


def test_a_drawn_gate_that_never_meets_is_refused_after_its_passes():
    spec = _spec()
    measure, calls = _measure(spec, lambda width: 1e3 * width)
    with pytest.raises(SizingError, match="still misses") as error:
        column.size_switches(spec, DESIGN, Gates(_flat, _flat, _nodes(spec)), measure)
    print(len(calls), "passes:", error.value)
    assert len(calls) == column.MEASURE_PASSES + 1


@pytest.mark.parametrize("garbled", ["short", "nan", "negative"])
def test_a_missing_or_garbled_measurement_fails(garbled):
    spec = _spec()

    def measure(cases):
        values = [1e3] * len(cases)
        if garbled == "short":
            return values[:-1]
        values[3] = math.nan if garbled == "nan" else -1e3
        return values

    with pytest.raises(SizingError, match="measured resistance") as error:
        column.size_switches(spec, DESIGN, Gates(_flat, _flat, _nodes(spec)), measure)
    print(garbled, error.value)


@pytest.mark.parametrize("width, count, drawn", [(0.86, 1, 0.86), (4.0, 1, 4.0), (4.01, 2, 4.02),
                                                 (13.71, 4, 13.72)])
def test_fingers_and_drawn_widths(width, count, drawn):
    print(width, column.fingers(width), column.drawn_width(width))
    assert column.fingers(width) == count
    assert column.drawn_width(width) == drawn
    assert column.fingers(drawn) == count


@pytest.mark.parametrize("broken", ["no predictions", "no cmfb", "not a number", "negative"])
def test_a_design_point_without_its_capacitances_is_refused(broken):
    design = copy.deepcopy(DESIGN)
    if broken == "no predictions":
        del design["predictions"]
    elif broken == "no cmfb":
        del design["cmfb"]
    elif broken == "not a number":
        design["predictions"]["ss_cold"]["input_cap_ff"] = "lots"
    else:
        design["cmfb"]["cc_pf"] = -1.0
    with pytest.raises(SizingError) as error:
        column.loads_pf(_spec(), design)
    print(broken, error.value)


# hold droop

def _leakage(spec, value=lambda role, held, far: 0.0):
    corner = spec.corner(column.DROOP_CORNER)
    return {(role, held, far): value(role, held, far)
            for node in column.held_nodes(spec, corner).values()
            for role, fars in node["switches"].items() for held in node["held"] for far in fars}


@pytest.mark.parametrize("amps, holds", [(0.124e-9, True), (0.126e-9, False)])
def test_summing_droop_just_inside_and_past_its_bound(amps, holds):
    # 1 mV on 0.5 pF over 2 us is 0.25 nA, shared by the two off switches
    spec = _spec()
    found = column.droop(spec, _leakage(spec, lambda role, held, far: amps if role != "sample" else 0.0))
    print(found["summing"])
    assert found["summing"]["error_mv"] == pytest.approx(2 * amps * 2e-6 / 0.5e-12 * 1e3)
    assert found["summing"]["holds"] is holds
    if not holds:
        with pytest.raises(SizingError, match="summing node"):
            column.check_droop(found)


@pytest.mark.parametrize("amps, holds", [(1.66e-9, True), (1.67e-9, False)])
def test_bottom_droop_just_inside_and_past_its_bound(amps, holds):
    # 10 mV of common mode over 2 us is 5 nA spread over both Cf of 0.5 pF, shared by three off switches
    spec = _spec()
    found = column.droop(spec, _leakage(spec, lambda role, held, far: amps))
    print(found["bottom"])
    assert found["bottom"]["holds"] is holds
    assert found["bottom"]["reach"] == "common"


@pytest.mark.parametrize("leaky, setting", [("park_top", "x1"), ("half_top", "x2")])
def test_the_worse_gain_setting_is_taken_in_both_orders(leaky, setting):
    spec = _spec()
    found = column.droop(spec, _leakage(spec, lambda role, held, far: 1e-10 if role == leaky else 1e-11))
    print(leaky, found["summing"])
    assert found["summing"]["setting"] == setting
    assert found["summing"]["leakage_na"] == pytest.approx(0.11)


@pytest.mark.parametrize("level", [0.3, 0.9])
def test_the_worst_held_level_and_far_end_are_taken(level):
    spec = _spec()

    # The largest current sits at one held level against one far level, and a negative one elsewhere
    def current(role, held, far):
        if role == "sample" and held == level and far == round(1.2 - level, 6):
            return -3e-10
        return 1e-12

    found = column.droop(spec, _leakage(spec, current))
    print(found["bottom"])
    assert found["bottom"]["held_v"] == level
    assert found["bottom"]["leakage_na"] == pytest.approx(0.3 + 0.002)


@pytest.mark.parametrize("broken", ["missing", "not finite"])
def test_a_missing_or_garbled_leakage_fails(broken):
    spec = _spec()
    leakage = _leakage(spec, lambda role, held, far: 1e-12)
    key = next(key for key in leakage if key[0] == "join")
    if broken == "missing":
        del leakage[key]
    else:
        leakage[key] = math.nan
    with pytest.raises(SizingError, match="join"):
        column.droop(spec, leakage)


# column netlist

def _sized():
    spec = _spec()
    return column.size_switches(spec, DESIGN, Gates(_flat, _flat, _nodes(spec)))


def _cell():
    spec = _spec()
    found = column.droop(spec, _leakage(spec))
    return column.column_cell(_sized(), found)


def test_netlist_connects_every_pin_of_every_instance():
    cell = _cell()
    text = column.netlist(cell)
    print(text[:800])
    lines = text.splitlines()
    heads = [line.split() for line in lines if line.startswith(".subckt")]
    assert heads == [[".subckt", "cds_column", *column.PORTS]]
    for entry in column.INSTANCES:
        line = next(line.split() for line in lines if line.split()[0] == entry["name"])
        ports = column.INSTANCE_PORTS[entry["cell"]]
        assert line[-1] == entry["cell"]
        assert line[1:-1] == [entry["pins"][port] for port in ports]
        assert "m=" not in " ".join(line)
    used = {word for line in lines[2:] for word in line.split()}
    assert set(column.PORTS) <= used
    assert lines[-1] == ".ends cds_column"


def test_the_switches_are_kit_transmission_gates_on_both_sides():
    cell = _cell()
    models = {device["model"] for device in cell["devices"]}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    gates = {device["name"]: device["g"] for device in cell["devices"]}
    print(gates)
    assert gates["MSUMMING_P_N"] == "phi_se" and gates["MSUMMING_P_P"] == "phi_seb"
    assert gates["MSUMMING_N_N"] == "phi_re" and gates["MSUMMING_N_P"] == "phi_reb"
    assert gates["MSAMPLE_P_N"] == "phi_s" and gates["MSAMPLE_N_N"] == "phi_r"
    assert gates["MJOIN_N"] == "phi_a" and gates["MJOIN_P"] == "phi_ab"
    assert gates["MHALF_TOP_P_N"] == "gain2b" and gates["MHALF_TOP_P_P"] == "gain2"
    assert gates["MPARK_TOP_P_N"] == "gain2" and gates["MPARK_TOP_P_P"] == "gain2b"
    assert gates["MCLEAR_P_N"] == "phi_rst" and gates["MOUTPUT_N_N"] == "phi1"

    # The switched half of Cf is never floating: each plate has a switch to its node and one to a fixed level
    ends = {(device["s"], device["d"]) for device in cell["devices"]}
    for plate, fixed in (("halfp_top", "vicm"), ("halfp_bottom", "vocm"), ("halfn_top", "vicm"),
                         ("halfn_bottom", "vocm")):
        assert any(plate in pair and fixed in pair for pair in ends)


@pytest.mark.parametrize("broken", ["pin left out", "unknown cell", "port unused"])
def test_a_broken_column_cell_is_refused(broken):
    cell = _cell()
    if broken == "pin left out":
        del cell["instances"][0]["pins"]["ibias"]
    elif broken == "unknown cell":
        cell["instances"][1]["cell"] = "nocell"
    else:
        cell["ports"].append("spare")
    with pytest.raises(ValueError) as error:
        column.netlist(cell)
    print(broken, error.value)


def test_the_design_point_is_plain_json():
    cell = _cell()
    text = json.dumps({"cds_column": cell, "cds_capacitors": column.capacitor_cell(_spec())})
    print(len(text), "characters")
    assert json.loads(text)["cds_column"]["ports"] == column.PORTS


# clock check

EDGE_NS = 0.1
LEADS = {"phi_se": 3.0, "phi_seb": 3.0, "phi_re": 3.0, "phi_reb": 3.0}
EARLY = {"phi_s": "phi_se", "phi_r": "phi_re"}


def clock_deck(leads=LEADS, cycles=((100.0, 300.0),)):
    """PWL clocks: phi_s high over each (rise, fall) window in ns and phi_r 400 ns later. Each early clock and
    its complement lead at the fall by the given ns, one figure for every cycle or a tuple of one a cycle."""
    lines = ["* clocks", ".param vdd=1.2"]
    for late, shift in (("phi_s", 0.0), ("phi_r", 400.0)):
        early = EARLY[late]
        for net, lead, inverted in ((late, 0.0, False), (f"{late}b", 0.0, True), (early, leads[early], False),
                                    (f"{early}b", leads[f"{early}b"], True)):
            low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
            points = [f"0 {low}"]
            for index, (rise, fall) in enumerate(cycles):
                advance = lead[index] if isinstance(lead, tuple) else lead
                start, stop = rise + shift - 5.0, fall + shift - advance
                points += [f"{start:g}n {low}", f"{start + EDGE_NS:g}n {high}", f"{stop:g}n {high}",
                           f"{stop + EDGE_NS:g}n {low}"]
            lines.append(f"v{net} {net} 0 pwl({' '.join(points)})")
    lines += [f".tran 0.1n {len(cycles)}u", ".end"]
    return "\n".join(lines) + "\n"


def test_clocks_with_early_edges_pass():
    found = column.check_clocks(clock_deck())
    print(found)
    assert found == {key: pytest.approx(3.0) for key in ("phi_se:phi_s", "phi_seb:phi_sb", "phi_re:phi_r",
                                                         "phi_reb:phi_rb")}


@pytest.mark.parametrize("net", list(LEADS))
@pytest.mark.parametrize("lead, passes", [(1.99, False), (2.01, True)])
def test_each_lead_just_past_two_ns(net, lead, passes):
    deck = clock_deck(dict(LEADS, **{net: lead}))
    if passes:
        found = column.check_clocks(deck)
        print(net, found)
        assert min(found.values()) == pytest.approx(lead)
    else:
        with pytest.raises(column.ClockError, match=net) as error:
            column.check_clocks(deck)
        print(net, error.value)


@pytest.mark.parametrize("net", list(LEADS))
def test_each_edge_swapped_fails(net):
    with pytest.raises(column.ClockError, match=net) as error:
        column.check_clocks(clock_deck(dict(LEADS, **{net: -3.0})))
    print(net, error.value)


@pytest.mark.parametrize("leads", [(1.9, 3.0), (3.0, 1.9), (2.5, 3.0), (3.0, 2.5)])
def test_the_least_lead_of_two_cycles_is_judged_in_both_orders(leads):
    deck = clock_deck(dict(LEADS, phi_se=leads), cycles=((100.0, 300.0), (1100.0, 1300.0)))
    if min(leads) < 2.0:
        with pytest.raises(column.ClockError, match="phi_se falls 1.900 ns") as error:
            column.check_clocks(deck)
        print(leads, error.value)
    else:
        found = column.check_clocks(deck)
        print(leads, found)
        assert found["phi_se:phi_s"] == pytest.approx(2.5)


def test_pulse_clocks_are_read():
    deck = (CASES / "pulse_clocks.spice").read_text()
    found = column.check_clocks(deck)
    print(found)
    assert found["phi_se:phi_s"] == pytest.approx(2.5)
    assert found["phi_seb:phi_sb"] == pytest.approx(2.01)
    with pytest.raises(column.ClockError, match="phi_reb"):
        column.check_clocks(deck.replace("pulse(1.2 0 400n 0.1n 0.1n 197.99n 1u)",
                                         "pulse(1.2 0 400n 0.1n 0.1n 198.01n 1u)"))


@pytest.mark.parametrize("case", ["no source", "bad number", "odd pwl", "unknown parameter", "pulse no stop",
                                  "pulse short", "backwards", "flat", "two sources"])
def test_a_garbled_clock_description_fails(case):
    deck = clock_deck()
    if case == "no source":
        deck = "\n".join(line for line in deck.splitlines() if not line.startswith("vphi_rb "))
    elif case == "bad number":
        deck = deck.replace("300n", "300x", 1)
    elif case == "odd pwl":
        deck = deck.replace("pwl(0 0 ", "pwl(0 0 7n ", 1)
    elif case == "unknown parameter":
        deck = deck.replace(".param vdd=1.2", ".param supply=1.2")
    elif case == "pulse no stop":
        deck = (CASES / "pulse_clocks.spice").read_text().replace(".tran 0.1n 3u", "")
    elif case == "pulse short":
        deck = (CASES / "pulse_clocks.spice").read_text().replace("0.1n 0.1n 197.5n 1u", "0.1n 197.5n 1u")
    elif case == "backwards":
        deck = deck.replace("300.1n", "94n", 1)
    elif case == "flat":
        lines = deck.splitlines()
        deck = "\n".join("vphi_s phi_s 0 pwl(0 0 1u 0)" if line.startswith("vphi_s ") else line for line in lines)
    else:
        deck = deck.replace(".tran", "vagain phi_s 0 pwl(0 0 1u 0)\n.tran")
    with pytest.raises(column.ClockError) as error:
        column.check_clocks(deck)
    print(case, error.value)


def test_a_clock_file_is_read_and_a_missing_one_fails(tmp_path):
    found = column.check_clock_file(CASES / "pulse_clocks.spice")
    print(found)
    assert min(found.values()) == pytest.approx(2.01)
    with pytest.raises(column.ClockError, match="not found"):
        column.check_clock_file(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b"\xff\xfe vphi_s phi_s 0 pwl(0 0")
    with pytest.raises(column.ClockError) as error:
        column.check_clock_file(garbled)
    print(error.value)


@pytest.mark.parametrize("case", ["no design", "output exists", "no specification", "usage"])
def test_the_command_refuses_bad_inputs(case, tmp_path, capsys):
    design = tmp_path / "design"
    design.mkdir()
    out = tmp_path / "out"
    if case == "output exists":
        (design / "design.json").write_text(json.dumps({"specification": str(SPEC)}))
        out.mkdir()
    elif case == "no specification":
        (design / "design.json").write_text(json.dumps({"cell": "ota"}))
    argv = [str(design)] if case == "usage" else [str(design), str(out)]
    status = column.main(argv)
    message = capsys.readouterr().err
    print(case, status, message)
    assert status == (2 if case == "usage" else 1)
    assert message.strip()
    if case != "output exists":
        assert not out.exists()


# xschem netlist of the column

def _column_lines(cell):
    return column.netlist(cell).replace(f".ends {cell['cell']}", ".ends")


@pytest.mark.parametrize("broken", [None, "ports", "no ends", "line lost", "pin swapped", "no subckt"])
def test_the_xschem_netlist_check(broken):
    cell = _cell()
    text = _column_lines(cell)
    if broken == "ports":
        text = text.replace("col vicm vocm", "vicm col vocm", 1)
    elif broken == "no ends":
        text = text.replace(".ends", "")
    elif broken == "line lost":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("XMJOIN_P "))
    elif broken == "pin swapped":
        text = text.replace("XOTA sump sumn", "XOTA sumn sump", 1)
    elif broken == "no subckt":
        text = text.replace(".subckt cds_column", ".subckt other", 1)
    if broken is None:
        column.check_column_netlist(text, cell)
        return
    with pytest.raises(column.xschem.XschemError) as error:
        column.check_column_netlist(text, cell)
    print(broken, error.value)


def test_a_symbol_without_the_cell_ports_is_refused(tmp_path):
    cell = _cell()
    for name, ports in (("ota", ["inp", "inn"]), ("cmfb", column.cmfb.PORTS),
                        ("cds_capacitors", column.CAPACITOR_PORTS)):
        boxes = "\n".join(f"B 5 -122.5 {20 * index - 2.5} -117.5 {20 * index + 2.5} {{name={port} dir=in}}"
                          for index, port in enumerate(ports))
        (tmp_path / f"{name}.sym").write_text(f"v {{xschem version=3.4.7 file_version=1.2\n}}\n{boxes}\n")
    with pytest.raises(column.xschem.XschemError, match="ota.sym") as error:
        column.schematic_text(cell, tmp_path, "test")
    print(error.value)

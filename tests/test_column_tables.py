# Column stage of the bundled design against ngspice and xschem

import json
from pathlib import Path

import pytest

from mika_sizer import cmfb, column, kit, ngspice, specification, xschem

pytestmark = pytest.mark.tables

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "build" / "cds_column" / "design.json"
SPEC = ROOT / "specs" / "cds_column.yaml"

# The design point interpolates between simulated widths
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC)


@pytest.fixture(scope="module")
def design():
    assert DESIGN.is_file(), f"{DESIGN} is missing; run make size first"
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def built(spec, design, tmp_path_factory):
    return column.build(spec, design, tmp_path_factory.mktemp("column"), command="tests/test_column_tables.py")


def on_resistance_deck(corner, node, nmos_width, pmos_width):
    """A transmission gate held on and drawn in fingers, its source side at NODE and its drain side 1 mV above."""
    return "\n".join([
        f"* on-resistance of a transmission gate at {corner.name}, {node:.3f} V",
        kit.model_include(corner.section),
        f".temp {corner.temp:g}",
        f"vsupply vdd 0 {corner.vdd:g}",
        f"vnode s 0 {node:.6f}",
        f"vdrain d 0 {node + 1e-3:.6f}",
        f"xn d vdd s 0 sg13_lv_nmos w={nmos_width:g}u l={cmfb.SWITCH_LENGTH_UM:g}u ng={column.fingers(nmos_width)}",
        f"xp d 0 s vdd sg13_lv_pmos w={pmos_width:g}u l={cmfb.SWITCH_LENGTH_UM:g}u ng={column.fingers(pmos_width)}",
        ".control", "op", "let r_kohm = 1e-3 / -i(vdrain) / 1e3", "print r_kohm", ".endc", ".end", ""])


@pytest.mark.parametrize("role", list(column.SWITCHES))
def test_switch_resistance_against_ngspice(role, spec, built, tmp_path):
    corner = spec.corner(column.SIZING_CORNER)
    entry = built["cds_column"]["switches"][role]
    deck = on_resistance_deck(corner, entry["node_v"], entry["nmos_um"], entry["pmos_um"])
    simulated = ngspice.run(deck, tmp_path / role, required=["r_kohm"]).figures["r_kohm"]
    rc_ns = simulated * 1e3 * entry["load_pf"] * 1e-12 * 1e9
    print(f"{role}: {entry['nmos_um']:g}/{entry['pmos_um']:g} um at {entry['node_v']:.3f} V, "
          f"{entry['resistance_kohm']:.2f} kOhm in the design point, {simulated:.2f} kOhm in ngspice, "
          f"{rc_ns:.2f} ns on {entry['load_pf']:.3f} pF")
    assert simulated == pytest.approx(entry["resistance_kohm"], rel=TOLERANCE)
    assert rc_ns <= spec.targets["switch_rc_ns"] * column.SWITCHES[role].get("rc_share", 1.0) * (1 + TOLERANCE)


def test_hold_droop_within_its_bounds(built):
    for name, entry in built["cds_column"]["droop"].items():
        print(f"{name}: {entry['leakage_na']:.4f} nA at {entry['held_v']:.3f} V ({entry['setting']}), "
              f"{entry['error_mv']:.4f} mV {entry['reach']} against {entry['bound_mv']:g} mV")
        assert entry["holds"]


def test_capacitor_cell_netlists_in_xschem(built, tmp_path):
    cell = built["cds_capacitors"]
    paths = xschem.write_cell(cell, tmp_path, command="tests/test_column_tables.py")
    text = paths["netlist"].read_text()
    print(text[:600])
    assert text.count("cap_cmim") == len(cell["devices"])


def test_column_netlist_holds_its_reset_state(spec, design, built, tmp_path):
    """An operating point of the whole column in reset at tt: summing nodes at vicm and outputs near vocm."""
    corner = spec.corner("tt")
    vocm = spec.vocm(corner.vdd)
    vicm = spec.stage["vicm_v"]
    high = {"phi_rst", "phi_se", "phi_re", "phi1", "gain2b", "phi_sb", "phi_rb", "phi_ab", "phi2b"}
    clocks = [port for port in column.PORTS if port.startswith(("phi", "gain"))]
    cells = "\n".join([(DESIGN.parent / "ota.spice").read_text(), (DESIGN.parent / "cmfb.spice").read_text(),
                       column.netlist(built["cds_capacitors"]), column.netlist(built["cds_column"])])
    lines = [f"* column stage in reset at {corner.name}", kit.model_include(corner.section),
             kit.capacitor_include(), f".temp {corner.temp:g}", cells,
             f"vsupply vdd 0 {corner.vdd:g}", "vground vss 0 0", f"vcm vicm 0 {vicm:g}", f"vout vocm 0 {vocm:g}",
             f"vcol col 0 {vicm:g}", f"iref vdd ibias {spec.stage['ibias_ua']:g}u",
             f"vcontrol cmc 0 {design['predictions']['tt']['volts']['cmc']:.6f}"]
    lines += [f"v{clock} {clock} 0 {corner.vdd if clock in high else 0:g}" for clock in clocks]
    lines += ["xcolumn " + " ".join(column.PORTS) + " cds_column", ".control", "op",
              "let sum_p = v(xcolumn.sump)", "let sum_n = v(xcolumn.sumn)", "let out_p = v(outp)",
              "let out_n = v(outn)", "let ref_v = v(ibias)",
              "print sum_p sum_n out_p out_n ref_v", ".endc", ".end", ""]
    names = ["sum_p", "sum_n", "out_p", "out_n", "ref_v"]
    figures = ngspice.run("\n".join(lines), tmp_path / "reset", required=names).figures
    print({name: round(figures[name], 5) for name in names}, "vicm", vicm, "vocm", vocm)
    assert figures["sum_p"] == pytest.approx(vicm, abs=1e-3)
    assert figures["sum_n"] == pytest.approx(vicm, abs=1e-3)
    assert abs(figures["out_p"] - figures["out_n"]) < 1e-3
    assert figures["out_p"] == pytest.approx(vocm, abs=0.03)
    assert figures["ref_v"] == pytest.approx(design["predictions"]["tt"]["volts"]["ibias"], abs=0.05)


# One readout at tt in ns: reset, sample signal, sample reset, amplify. The control net is tied through an inductor
# to the CMFB's steady state, as in the ota benches, so the readout starts from it.
READOUT = {"phi_rst": [(0, 100)], "phi_se": [(0, 395)], "phi_s": [(110, 400)], "phi_re": [(0, 795)],
           "phi_r": [(460, 800)], "phi1": [(0, 805)], "phi2": [(815, 1500)], "phi_a": [(820, 1500)]}
SIGNAL_V, RESET_V = 0.45, 0.65
EDGE_NS = 0.5


def readout_deck(spec, design, built, gain2):
    corner = spec.corner("tt")
    vdd = corner.vdd
    cells = "\n".join([(DESIGN.parent / "ota.spice").read_text(), (DESIGN.parent / "cmfb.spice").read_text(),
                       column.netlist(built["cds_capacitors"]), column.netlist(built["cds_column"])])
    lines = [f"* one readout of the column at {corner.name}, gain x{2 if gain2 else 1}",
             kit.model_include(corner.section), kit.capacitor_include(), f".temp {corner.temp:g}", cells,
             f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", f"vcm vicm 0 {spec.stage['vicm_v']:g}",
             f"vout vocm 0 {spec.vocm(vdd):g}", f"iref vdd ibias {spec.stage['ibias_ua']:g}u",
             "lcontrol cmc tie 1T", "btie tie 0 v = v(xcolumn.vbn) + (v(outp) + v(outn)) / 2 - v(vocm)",
             f"vcol col 0 pwl(0 {SIGNAL_V} 450n {SIGNAL_V} {450 + EDGE_NS:g}n {RESET_V})",
             f"vgain gain2 0 {vdd if gain2 else 0:g}", f"vgainb gain2b 0 {0 if gain2 else vdd:g}"]
    for clock, windows in READOUT.items():
        for net, low, high in ((clock, 0.0, vdd), (f"{clock}b", vdd, 0.0)):
            points = []
            for start, stop in windows:
                if start == 0:
                    points += [f"0 {high:g}"]
                else:
                    points += [f"0 {low:g}", f"{start:g}n {low:g}", f"{start + EDGE_NS:g}n {high:g}"]
                points += [f"{stop:g}n {high:g}", f"{stop + EDGE_NS:g}n {low:g}"]
            lines.append(f"v{net} {net} 0 pwl({' '.join(points)})")
    lines += ["xcolumn " + " ".join(column.PORTS) + " cds_column", ".tran 0.2n 1500n", ".control", "run",
              "let difference = v(outp) - v(outn)", "let common = (v(outp) + v(outn)) / 2",
              "meas tran output_diff find difference at=1400n", "meas tran output_cm find common at=1400n",
              ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("gain2, low, high", [(False, 0.98, 1.01), (True, 1.96, 2.02)])
def test_one_readout_gives_the_stage_gain(gain2, low, high, spec, design, built, tmp_path):
    deck = readout_deck(spec, design, built, gain2)
    leads = column.check_clocks(deck)
    result = ngspice.run(deck, tmp_path / "readout", required=["output_diff", "output_cm"])
    gain = result.figures["output_diff"] / (RESET_V - SIGNAL_V)
    print(f"x{2 if gain2 else 1}: output {result.figures['output_diff'] * 1e3:.2f} mV differential, common mode "
          f"{result.figures['output_cm']:.4f} V, gain {gain:.4f} against {low:g} to {high:g}, "
          f"{result.seconds:.1f} s; clock leads {leads}")
    assert low <= gain <= high


def test_column_views_netlist_in_xschem(built, tmp_path):
    paths = column.write_views(built, DESIGN.parent, tmp_path, command="tests/test_column_tables.py")
    text = paths["cds_column.spice"].read_text()
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    print("\n".join(heads))
    assert sorted(line.split()[1] for line in heads) == ["cds_capacitors", "cds_column", "cmfb", "ota"]

# CMFB switches of the bundled design against ngspice, run after make lut size

import json
from pathlib import Path

import pytest

from mika_sizer import cmfb, kit, ngspice, specification, verify

pytestmark = pytest.mark.tables

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "build" / "cds_column" / "design.json"
SPEC = ROOT / "specs" / "cds_column.yaml"

# The design point interpolates between simulated widths
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def cell():
    assert DESIGN.is_file(), f"{DESIGN} is missing; run make size first"
    return json.loads(DESIGN.read_text())["cmfb"]


def on_resistance_deck(corner, node, nmos_width, pmos_width):
    """A transmission gate held on, its source side at NODE and its drain side 1 mV above."""
    return "\n".join([
        f"* on-resistance of a transmission gate at {corner.name}, {node:.3f} V",
        kit.model_include(corner.section),
        f".temp {corner.temp:g}",
        f"vsupply vdd 0 {corner.vdd:g}",
        f"vnode s 0 {node:.6f}",
        f"vdrain d 0 {node + 1e-3:.6f}",
        f"xn d vdd s 0 sg13_lv_nmos w={nmos_width:g}u l={cmfb.SWITCH_LENGTH_UM:g}u ng=1",
        f"xp d 0 s vdd sg13_lv_pmos w={pmos_width:g}u l={cmfb.SWITCH_LENGTH_UM:g}u ng=1",
        ".control", "op", "let r_kohm = 1e-3 / -i(vdrain) / 1e3", "print r_kohm", ".endc", ".end", ""])


@pytest.mark.parametrize("role", list(cmfb.SWITCHES))
def test_switch_resistance_against_ngspice(role, cell, tmp_path):
    spec = specification.load(SPEC)
    corner = spec.corner(cmfb.SIZING_CORNER)
    node = cell["switch_nodes_v"][cmfb.SWITCHES[role]["net"]]
    width = cell["switch_widths_um"][role]
    deck = on_resistance_deck(corner, node, width, round(width * cell["pmos_ratio"], 2))
    simulated = ngspice.run(deck, tmp_path / role, required=["r_kohm"]).figures["r_kohm"]
    predicted = cell["switch_resistance_kohm"][role]
    print(f"{role}: {predicted:.2f} kOhm in the design point, {simulated:.2f} kOhm in ngspice at {corner.name}")
    assert simulated == pytest.approx(predicted, rel=TOLERANCE)
    share = cell["top_share"] if cmfb.SWITCHES[role]["plate"] == "top" else 1.0 - cell["top_share"]
    assert simulated * 1e3 * cell["cs_pf"] * 1e-12 <= spec.targets["switch_rc_ns"] * 1e-9 * share * (1 + TOLERANCE)


# Listed miss (case:cmfb_crossover_prediction in signoff/pending): the ratio of the two crossovers is predicted
# about 11 % low at tt, where the switches in series with Cs are only a few kOhm
@pytest.mark.xfail(strict=True, reason="the ratio of the phi2 and phi1 crossovers is predicted about 11 % low")
def test_common_mode_loop_against_the_cmfb_testbench(cell, tmp_path):
    """The predicted crossovers and their ratio against the cmfb testbench on the schematics at tt."""
    spec = specification.load(SPEC)
    corner = spec.corner("tt")
    body, includes, _ = verify.read_body(DESIGN.parent, "cmfb")
    deck = verify.deck(body, corner, corner.section, 1, includes)
    names = ["crossover_phi1_mhz", "crossover_phi2_mhz", "pm_phi1_deg", "pm_phi2_deg"]
    simulated = ngspice.run(deck, tmp_path / "cmfb", required=names).figures
    predicted = cell["predictions"]["tt"]
    for phase in ("phi1", "phi2"):
        print(f"{phase}: crossover {predicted[f'crossover_{phase}_mhz']:.2f} MHz predicted, "
              f"{simulated[f'crossover_{phase}_mhz']:.2f} MHz simulated; sense {predicted[f'sense_{phase}']:.3f}")
        assert simulated[f"crossover_{phase}_mhz"] == pytest.approx(predicted[f"crossover_{phase}_mhz"], rel=0.15)

    # Cs raises the sense gain in phi2 and loads the outputs as well, so the crossovers' ratio is the ratio of the
    # sense gains over the ratio of the loads
    ratio = simulated["crossover_phi2_mhz"] / simulated["crossover_phi1_mhz"]
    expected = predicted["crossover_phi2_mhz"] / predicted["crossover_phi1_mhz"]
    print(f"phi2 over phi1: {ratio:.3f} simulated, {expected:.3f} predicted, sense gains alone "
          f"{predicted['sense_phi2'] / predicted['sense_phi1']:.3f}")
    assert ratio == pytest.approx(expected, rel=0.10)

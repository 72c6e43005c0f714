"""Tests of the xschem views of ota"""

import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mika_sizer import xschem

ROOT = Path(__file__).resolve().parent.parent
DESIGN_POINT = ROOT / "tests" / "cases" / "ota_design_point.json"
PORTS = "inp inn outp outn cmc vbn ibias vdd vss"

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs PDK_ROOT for the kit's xschem files")


def load_design():
    return json.loads(DESIGN_POINT.read_text())


def subckt_body(text):
    lines = text.replace("\n+", " ").splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[start], lines[start + 1:end]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("ota")
    print(f"writing ota views into {out_dir}")
    return load_design(), xschem.write_cell(load_design(), out_dir, "pytest tests/test_xschem.py")


# Netlist of the design point

def test_subckt_line_in_port_order(written):
    design, paths = written
    head, _ = subckt_body(paths["netlist"].read_text())
    assert head.split() == [".subckt", "ota", *PORTS.split()]
    assert design["ports"] == PORTS.split()


def test_one_x_line_per_device(written):
    design, paths = written
    _, body = subckt_body(paths["netlist"].read_text())
    x_lines = [line.split() for line in body if line[:1] in "xX"]
    assert len(x_lines) == len(design["devices"])
    assert [words[0] for words in x_lines] == ["X" + device["name"] for device in design["devices"]]
    for words, device in zip(x_lines, design["devices"]):
        assert words[1:6] == [device["d"], device["g"], device["s"], device["b"], device["model"]]
        assert f"w={device['w']:g}u" in words and f"l={device['l']:g}u" in words
        assert f"ng={device['ng']}" in words and "m=1" in words


def test_dummies_are_devices(written):
    design, paths = written
    text = paths["netlist"].read_text()
    dummies = [device["name"] for device in design["devices"] if device["dummy"]]
    assert dummies
    for name in dummies:
        assert re.search(rf"(?m)^X{name} vss vss vss vss sg13_lv_nmos|^X{name} vdd vdd vdd vdd sg13_lv_pmos", text)


def test_headers_name_the_command(written):
    _, paths = written
    for path in paths.values():
        head = "\n".join(path.read_text().splitlines()[:3])
        assert "pytest tests/test_xschem.py" in head, path.name
    assert "sch_path" not in paths["netlist"].read_text()


def test_schematic_uses_kit_symbols(written):
    design, paths = written
    text = paths["schematic"].read_text()
    for device in design["devices"]:
        symbol = xschem.KIT_SYMBOLS[device["model"]]
        assert re.search(rf"C \{{{symbol}\}} \S+ \S+ 0 0 \{{name={device['name']} ", text)
    for port in design["ports"]:
        assert re.search(rf"C \{{(ipin|opin|iopin)\.sym\}} .*lab={port}\}}", text)


def test_symbol_pins_in_port_order_on_grid(written):
    _, paths = written
    text = paths["symbol"].read_text()
    assert "type=subcircuit" in text
    boxes = re.findall(r"(?m)^B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) dir=(\w+)\}", text)
    assert [name for _, _, name, _ in boxes] == PORTS.split()
    for x, y, name, _ in boxes:
        assert (float(x) + 2.5) % 20 == 0 and (float(y) + 2.5) % 20 == 0, name
    directions = {name: direction for _, _, name, direction in boxes}
    assert directions["inp"] == "in" and directions["outp"] == "out" and directions["vdd"] == "inout"


def test_no_temporary_folder_left(written):
    _, paths = written
    left = sorted(path.name for path in paths["netlist"].parent.iterdir())
    assert left == ["ota.sch", "ota.spice", "ota.sym"]


def test_other_port_order_is_followed(tmp_path):
    design = load_design()
    design["ports"] = list(reversed(design["ports"]))
    paths = xschem.write_cell(design, tmp_path)
    head, _ = subckt_body(paths["netlist"].read_text())
    assert head.split()[2:] == list(reversed(PORTS.split()))


def test_missing_user_folder_is_created(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    xschem.write_cell(load_design(), tmp_path / "out")
    assert (home / ".xschem").is_dir()
    assert (tmp_path / "out" / "ota.spice").is_file()


def test_kit_pin_positions():
    pins = xschem.kit_pins()
    assert pins["sg13_lv_nmos"] == {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
    assert pins["sg13_lv_pmos"] == {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}


def test_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mika_sizer.xschem", str(DESIGN_POINT), str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "ota.spice").is_file()


# Garbled design points

def garble(change):
    design = load_design()
    change(design)
    return design


def set_device(key, value, index=1):
    return lambda design: design["devices"][index].__setitem__(key, value)


def drop_device_key(key, index=1):
    return lambda design: design["devices"][index].pop(key)


GARBLED = {
    "no ports": (lambda design: design.pop("ports"), "no 'ports'"),
    "no devices": (lambda design: design.pop("devices"), "no 'devices'"),
    "empty device list": (lambda design: design.__setitem__("devices", []), "has no devices"),
    "device without gate": (drop_device_key("g"), "has no 'g'"),
    "device without width": (drop_device_key("w"), "has no 'w'"),
    "unknown model": (set_device("model", "nokit_nmos"), "unknown model"),
    "empty net": (set_device("d", ""), "d = ''"),
    "net with a space": (set_device("s", "ta il"), "s = 'ta il'"),
    "zero width": (set_device("w", 0), "w = 0"),
    "text length": (set_device("l", "1u"), "l = '1u'"),
    "zero fingers": (set_device("ng", 0), "ng = 0"),
    "fractional fingers": (set_device("ng", 2.5), "ng = 2.5"),
    "name used twice": (set_device("name", "MINP_1", index=2), "used twice"),
    "empty port name": (lambda design: design["ports"].__setitem__(0, ""), "port ''"),
    "port twice": (lambda design: design["ports"].__setitem__(1, "inp"), "twice"),
    "port on no device": (lambda design: design["ports"].append("spare"), "port spare"),
    "empty cell name": (lambda design: design.__setitem__("cell", ""), "cell name"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_design_fails_in_one_line(case, tmp_path):
    change, words = GARBLED[case]
    with pytest.raises(ValueError) as error:
        xschem.write_cell(garble(change), tmp_path)
    assert words in str(error.value)
    assert "\n" not in str(error.value)
    assert list(tmp_path.iterdir()) == []


def test_garbled_json_fails_on_command_line(tmp_path):
    broken = tmp_path / "design.json"
    broken.write_text('{"cell": "ota", "ports": [')
    done = subprocess.run([sys.executable, "-m", "mika_sizer.xschem", str(broken), str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1


def test_floating_gate_net_fails(tmp_path):
    design = garble(set_device("g", "nowhere"))
    with pytest.raises(xschem.XschemError, match="undriven node: nowhere"):
        xschem.write_cell(design, tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == []


# Netlist check

@pytest.fixture(scope="module")
def good_netlist(written):
    design, paths = written
    return design, paths["netlist"].read_text()


def test_check_accepts_the_written_netlist(good_netlist):
    design, text = good_netlist
    xschem.check_netlist(text, design)


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace(f".subckt ota {PORTS}", ".subckt ota inn inp outp outn cmc vbn ibias vdd vss"), "has ports"),
    (lambda text: text.replace(f".subckt ota {PORTS}", f".subckt ota {PORTS} spare"), "has ports"),
    (lambda text: text.replace(".subckt ota", ".subckt ota2"), "not one of ota"),
    (lambda text: re.sub(r"(?m)^XMINP_3 .*\n", "", text), "X lines"),
    (lambda text: text.replace("XMNB0 ", "XMNB0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1\nXMNB9 ", 1), "X lines"),
    (lambda text: text.replace("XMINP_3 foldn inp", "XMINP_3 foldp inp"), "XMINP_3 foldn"),
    (lambda text: text.replace("XMTAIL_1 tail ibias vss vss sg13_lv_nmos w=8u", "XMTAIL_1 tail ibias vss vss sg13_lv_nmos w=4u"), "XMTAIL_1"),
    (lambda text: text.replace(".ends", ""), "cut off"),
])
def test_check_rejects_a_wrong_netlist(good_netlist, edit, words):
    design, text = good_netlist
    changed = edit(text)
    assert changed != text
    with pytest.raises(xschem.XschemError, match=words):
        xschem.check_netlist(changed, design)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(xschem.XschemError, match="no xschemrc"):
        xschem.write_cell(load_design(), tmp_path / "out")
    assert not (tmp_path / "out" / "ota.spice").exists()


# Cells with MIM capacitors and their own port directions

def small_cmfb():
    return {"cell": "cmfb", "ports": ["outp", "cmc", "phi", "phib", "vdd", "vss"],
            "directions": {"outp": "in", "cmc": "out"},
            "devices": [
                {"name": "CC", "model": "cap_cmim", "w": 11.5, "l": 11.5, "plus": "cmc", "minus": "outp"},
                {"name": "MSN", "model": "sg13_lv_nmos", "w": 1.0, "l": 0.13, "ng": 1, "d": "outp", "g": "phi",
                 "s": "cmc", "b": "vss"},
                {"name": "MSP", "model": "sg13_lv_pmos", "w": 1.5, "l": 0.13, "ng": 1, "d": "outp", "g": "phib",
                 "s": "cmc", "b": "vdd"}]}


def test_capacitor_is_netlisted_top_plate_first(tmp_path):
    paths = xschem.write_cell(small_cmfb(), tmp_path)
    text = paths["netlist"].read_text()
    print(text)
    assert "XCC cmc outp cap_cmim w=11.5u l=11.5u m=1" in text
    assert xschem.kit_pins()["cap_cmim"]["plus"][1] < xschem.kit_pins()["cap_cmim"]["minus"][1]


def test_cell_directions_override_the_defaults(tmp_path):
    paths = xschem.write_cell(small_cmfb(), tmp_path)
    symbol = paths["symbol"].read_text()
    assert "{name=cmc dir=out}" in symbol and "{name=outp dir=in}" in symbol
    assert "*.PININFO outp:I cmc:O" in paths["netlist"].read_text()


@pytest.mark.parametrize("change,words", [
    (lambda design: design["devices"][0].pop("plus"), "has no 'plus'"),
    (lambda design: design["devices"][0].__setitem__("minus", "a b"), "minus = 'a b'"),
    (lambda design: design["devices"][0].__setitem__("w", -1), "w = -1"),
    (lambda design: design.__setitem__("directions", {"nowhere": "in"}), "port directions"),
    (lambda design: design.__setitem__("directions", {"cmc": "sideways"}), "port directions"),
])
def test_garbled_capacitor_or_direction_fails(change, words, tmp_path):
    design = small_cmfb()
    change(design)
    with pytest.raises(ValueError, match=words):
        xschem.write_cell(design, tmp_path)

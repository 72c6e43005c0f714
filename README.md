# mika-sizer

mika-sizer turns an amplifier specification into a sized, laid-out and signed-off fully differential OTA on IHP SG13G2, using the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos. Its first block is the OTA of the switched-capacitor CDS stage at the end of every column of an X-ray pixel array: an NMOS-input folded cascode with PMOS sources and cascodes, NMOS cascodes on NMOS sinks, a wide-swing bias network fed by a 10 uA reference, and a switched-capacitor CMFB that drives the sink gates through `cmc`. The stage samples the column onto 1 pF capacitors and amplifies at gain x1 or x2.

The cell `ota` has these ports.

| port | direction | function |
| --- | --- | --- |
| `inp`, `inn` | input | differential input, common mode 0.6 V to 0.75 V |
| `outp`, `outn` | output | differential output, common mode set by the CMFB |
| `cmc` | input | CMFB control, gate of the NMOS sinks |
| `vbn` | output | nominal sink gate voltage, the CMFB's refresh reference |
| `ibias` | input | 10 uA reference current, sunk into the cell from VDD |
| `vdd`, `vss` | supply | 1.2 V nominal, 1.08 V to 1.32 V |

## Setting up a fresh machine

You need the tools of the chip machine on PATH (ngspice, xschem, KLayout, Magic, netgen), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and `SIGNOFF FAIL` means that something else failed.

Run the main job on the bundled specification (tables, sizing, layout and sign-off):

```
pip install -e ".[test]" && make all
```

Run the tests (pytest, then tables and the design point built from source, the tests that need them, the layout, the operating-point check and `signoff run signoff/cds_column.toml` whole, with `signoff/pending` printed last):

```
pip install -e ".[test]" && make test
```

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.

## Commands

| command | reads | writes |
| --- | --- | --- |
| `mika-sizer lut --device sg13_lv_nmos,sg13_lv_pmos --corners mos_tt,mos_ss,mos_ff` | the kit's models | `build/lut/DEVICE/SECTION_TEMP.npz` and `build/lut/mismatch.json` |
| `mika-sizer size specs/cds_column.yaml -o build/cds_column` | specification, tables | `design.json`, `design_point.rst`, `ota.sch`, `ota.sym`, `ota.spice`, `benches/ac.spice` |
| `mika-sizer layout build/cds_column` | design point | `layout/ota.gds` and the layout check report `layout/check.txt` |
| `mika-sizer signoff build/cds_column` | design folder | the run of `signoff run signoff/cds_column.toml -D design=build/cds_column`, with its output and exit status unchanged |
| `mika-sizer verify build/cds_column` | design folder | not built yet, listed in `signoff/pending` |

Every command first prints the PDK_ROOT it uses (`PDK_ROOT is not set, falling back to /opt/pdk` where it is unset), and `size` also prints its table folder. Every command prints its progress, exits non-zero with one line on a missing, garbled or out-of-range input, and writes into a temporary folder that is renamed when the result is complete.

## Output folders

`size` and `lut` mark the folder they write with a file `.mika-sizer`, which holds `size` in a design folder and `lut` in a table folder. A command writes only to a new path or to a folder that carries its own marker. It refuses any other existing path (a file, such as the specification itself, or a folder it did not make) with one line and a non-zero exit, and leaves it as it was. A folder written by an older mika-sizer holds no marker, so you must remove it once and build it again (`rm -rf build/cds_column build/lut` before `make lut size layout`).

A design folder holds what mika-sizer writes there, and nothing else:

| entry | written by |
| --- | --- |
| `.mika-sizer`, `design.json`, `design_point.rst`, `ota.sch`, `ota.sym`, `ota.spice`, `benches/README`, `benches/ac.spice` | `mika-sizer size` |
| `layout/ota.gds`, `layout/check.txt` | `mika-sizer layout` |
| `operating/` | `make operating` |
| `views/` | the committed views, not built yet |

When you run `size` again into a design folder, it replaces the folder whole. The old `layout/`, `operating/` and `views/` are removed with it, because they belong to the old design point, and `size` says so in one line, so you must run `mika-sizer layout` again. Where the folder holds any other file, `size` names it and stops, and nothing is removed. Move the file away, or give `-o` another folder.

`size` predicts every figure from the devices as written, each solved from `ibias` at every corner of the specification, the crossings ss_cold and ff_hot included, and holds every target at its worst corner: gain, unity-gain frequency with the CMFB load, offset, supply current, feedback factor, the poles against the x1 crossover, and `cmc - vbn` within 15 mV. Where no design meets them it exits with one line that names the target which blocks and the best figure reached. The `ac` body takes the load, the reference current and both common modes from the specification as `.param` lines.

`python3 -m mika_sizer.operating build/cds_column --pending signoff/pending` (`make operating`) runs an operating point of the schematic at every corner and prints the pair current against its sized value and `cmc - vbn` against the prediction. It fails where either leaves the design's bounds (3 % and 15 mV) at a corner that `signoff/pending` does not list, or where a listed corner is back inside.

`lut` sweeps each device at W = 10 um over VGS, VDS and VSB for lengths from 0.13 um to 5 um at -40 C, 27 C and 85 C in each model section, and fits the pair mismatch coefficients of both device types from a fixed-seed Monte Carlo of matched pairs at two areas. `size` runs the gm/ID procedure: the input pair from the unity-gain frequency with a margin of 1.2 and from the offset budget, the loads and cascode lengths from the gain at every corner, the folding pole from the x1 crossover, then the bias network, whose mirrors share their references' finger widths. `design_point.rst` gives every device with the reason for its size and the predicted gain, unity-gain frequency and phase margin at each corner.

## Sign-off

`signoff/cds_column.toml` includes the specification's limits, `signoff/cds_column.limits.toml`, an exact copy of the locked file. It lists the cell `ota` and the testbench `ac` (open loop, 1 pF on each output, `cmc` tied through a bench inductor to `vbn + (outp + outn)/2 - vocm`), and the planted faults in `tests/faults/`. `signoff/pending` lists every row, cell, testbench, fault and part that is not met or not built yet, each with its reason.

Every path, fault build and check command of the configuration takes the design folder from the entry `design` of `[vars]`, which is `build/cds_column` unless the run sets it. To sign off another design folder, size and lay it out, then run `signoff` on it:

```
mika-sizer size specs/other.yaml -o build/other
mika-sizer layout build/other
mika-sizer signoff build/other
```

`mika-sizer signoff build/other` runs `signoff run signoff/cds_column.toml -D design=build/other`, and passes any further arguments (such as `-v` or `--out`) to it. The folder must be a design folder, given relative to the project and placed under `build/`, because every fault is built in a copy of the project. Note that such a run is still named `cds_column`. It replaces the results in `build/signoff/cds_column/` unless you give `--out build/signoff/other`, and it is judged against `signoff/pending`, which describes `build/cds_column`. The fault builds that size again (`tail_halved`, `pair_not_common_centroid`) use `specs/cds_column.yaml`, whichever specification the folder was sized from.

### Reading the figures of a run

Every run empties `build/signoff/cds_column/` and writes its results there:

| file | contents |
| --- | --- |
| `spec/table.md` | one line per row of the specification with its limit, the worst value and its corner, the least and greatest value, and whether it is met |
| `spec/values.csv` | every measured value, one line per row and corner (`row,where,value,unit,netlist`) |
| `report.json` | the verdict, the main figures under `figures` (for example `spec.unity_gain_frequency` in MHz and `spec.supply_current` in uA, each the worst over the corners) and every check with its items |
| `spec/ac/CORNER/` | the testbench deck and the ngspice log of each corner |

`signoff run signoff/cds_column.toml -v` (or `mika-sizer signoff build/cds_column -v`) also prints every passed item with its worst value and corner, and ends with a `figures:` line.

## Folders

| folder | contents |
| --- | --- |
| `mika_sizer/` | the package: `kit`, `ngspice`, `lut`, `specification`, `sizing`, `design`, `xschem`, `benches`, `operating` |
| `mika_sizer/layout/` | KLayout scripts that draw `ota` and the layout check |
| `benches/` | xschem testbenches |
| `specs/` | amplifier specifications |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table |
| `tests/` | pytest, `cases/` for inputs written here, `faults/` for planted patches |

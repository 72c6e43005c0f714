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

You need the tools of the chip machine on PATH (ngspice, xschem, KLayout, Magic, netgen, OpenVAF), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and `SIGNOFF FAIL` means that something else failed.

Run the main job on the bundled specification (tables, sizing, layout and sign-off):

```
pip install -e ".[test]" && make all
```

Run the tests (pytest, then tables and the design point built from source, the tests that need them, `verify` of the schematics, the layout, the operating-point check, the short kT/C study and `mika-sizer signoff build/cds_column`, which runs `signoff run signoff/cds_column.toml` whole and writes the views, with `signoff/pending` printed last):

```
pip install -e ".[test]" && make test
```

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.

## User guide

This walk takes the bundled specification `specs/cds_column.yaml` from a fresh clone to a signed-off block with its views. The output quoted below is from such a walk on a fresh clone on 2026-12-23, with an empty home folder, in a virtual environment made with `python3 -m venv --system-site-packages .venv`, on a machine of 8 cores. The times are those of that walk.

Install the package, which gives you the command `mika-sizer`:

```
pip install -e ".[test]"
```

### 1. Tables

```
mika-sizer lut --device sg13_lv_nmos,sg13_lv_pmos --corners mos_tt,mos_ss,mos_ff
```

`lut` sweeps both devices in each model section at -40 C, 27 C and 85 C and fits the pair mismatch, printing a line for every ngspice run and ending with the fit and the folder (43 s in the walk):

```
sg13_lv_nmos: pair A_VGS 5.29 mV um, A_VT 5.47 mV um, A_beta 0.880 % um; 12/1 um gives 1.52 mV over 200 pairs
sg13_lv_pmos: pair A_VGS 3.20 mV um, A_VT 3.17 mV um, A_beta 0.473 % um; 12/1 um gives 0.91 mV over 200 pairs
built mismatch.json, kept the entries of no other device
lut: wrote build/lut with 18 new tables and 0 files carried over, in 42.9 s
```

It writes `build/lut/`, which `size` reads by default.

### 2. Sizing

```
mika-sizer size specs/cds_column.yaml -o build/cds_column
```

`size` sizes the core, then the CMFB, then the core again with the CMFB's capacitors on its outputs, and last the column's capacitors and switches. It prints each pass, each switch with its on-resistance and RC at ss_cold, the hold droop at ff_hot, and the predictions at every corner (236 s in the walk):

```
column: output switch 89.47/89.47 um, 0.97 kOhm, 2.45 ns
column: summing node 0.0850 nA, 0.3400 mV at the outputs against 1 mV
size: tt: gain 59.1 dB, UGF 123.7 MHz, PM 83.0 deg, IDD 192 uA
size: ff_hot: gain 56.5 dB, UGF 106.8 MHz, PM 83.6 deg, IDD 199 uA
size: offset sigma 1.33 mV; design point in build/cds_column/design.json
```

The design folder then holds `design.json`, the readable design point `design_point.rst`, the schematics, symbols and netlists of the four cells, the testbench decks in `benches/` and the CACE datasheet in `cace/`.

### 3. Simulation of the schematics

```
mika-sizer verify build/cds_column --pending signoff/pending
```

`verify` runs every testbench on the schematics at the five corners and the mismatch testbenches over 40 samples at tt, through CACE where it serves them (155 of 155 runs in the walk, 130 s). It prints a table of every limit and stretch limit at each corner with its margin and path, the predictions against the simulation, and its verdict:

```
verify: worst ac.gain_db 56.34 at ss, margin +4.337
verify: stretch noise.cds_uv at ff_hot is fail (442.3 against max 200), which does not fail
verify: PASS, report in build/cds_column/verify/report.rst
```

With `--pending signoff/pending`, a prediction that misses by more than 10 % passes only while the pending list gives its reason. The report is in `build/cds_column/verify/`.

### 4. Layout

```
mika-sizer layout build/cds_column
```

`layout` draws the four cells, writes a LEF abstract of each and runs the layout check (17 s in the walk):

```
layout: wrote build/cds_column/layout/cds_column.gds, ota, cmfb, 10 buses of the array and 34 switches, 148.26 x 92.34 um = 13690 um2
layout: wrote build/cds_column/layout/cds_column.lef (27 pins, 2959 obstruction shapes)
layout check PASS: build/cds_column/layout/ota.gds, build/cds_column/layout/cmfb.gds, build/cds_column/layout/cds_capacitors.gds and build/cds_column/layout/cds_column.gds against build/cds_column/design.json
```

### 5. Sign-off

```
mika-sizer signoff build/cds_column
```

`signoff` runs `signoff run signoff/cds_column.toml -D design=build/cds_column`: DRC, LVS and extraction of the four cells, the testbenches on the extracted netlists at every corner and over mismatch, the committed views and the planted faults. It then writes the views (1441 s in all in the walk). Its output ends with the verdict line:

```
PASS  rebuilt      8 of 8 items passed, 2 s
PASS  lef          12 of 12 items passed, 2 s
PASS  lvs          8 of 8 items passed, 6 s
PASS  drc          4 of 4 items passed, 19 s
PASS  pex          4 of 4 items passed, 19 s
PASS  spec         10 of 10 items passed, 1093 s
        note: stretch row cds_output_noise, missed: 446.3979 uV (at most 200) at ff_hot; 5 values from 393.68 to 446.4, 5 outside
PASS  faults       7 of 7 items passed, 338 s
SIGNOFF PASS cds_column: 8 passed; not applicable: goals
```

The run's reports are in `build/signoff/cds_column/`, and the views are in `build/cds_column/views/` and in the committed `views/`. The datasheet `views/cds_column.rst` gives every figure of the run. The stretch rows that the run misses gate nothing, and `signoff/pending` gives their reasons.

`make all` runs steps 1, 2, 4 and 5 in one go, and `make test` runs all five with the unit tests, the operating-point check and the short kT/C study.

## Commands

| command | reads | writes |
| --- | --- | --- |
| `mika-sizer lut --device sg13_lv_nmos,sg13_lv_pmos --corners mos_tt,mos_ss,mos_ff` | the kit's models | `build/lut/DEVICE/SECTION_TEMP.npz` and `build/lut/mismatch.json` |
| `mika-sizer size specs/cds_column.yaml -o build/cds_column` | specification, tables | `design.json`, `design_point.rst`, the schematic, symbol and netlist of `ota`, `cmfb`, `cds_capacitors` and `cds_column`, the body deck and short form of every testbench in `benches/`, and the CACE datasheet `cace/ota.yaml` with its templates |
| `mika-sizer layout build/cds_column` | design point | `layout/ota.gds`, `layout/cmfb.gds`, `layout/cds_capacitors.gds`, `layout/cds_column.gds`, a LEF abstract `layout/CELL.lef` of each, and the layout check report `layout/check.txt` |
| `mika-sizer signoff build/cds_column` | design folder | the run of `signoff run signoff/cds_column.toml -D design=build/cds_column`, with its output and exit status unchanged, then the views in `views/` of the design folder, copied into the committed `views/` for `build/cds_column` |
| `mika-sizer verify build/cds_column --corners mos_tt,mos_ss,mos_ff --mc 40 --seed 11` | design folder | `verify/report.rst`, `verify/report.json`, `verify/offset_histogram.png` and a folder for each run in `verify/runs/` |
| `mika-sizer ktc --corners tt --cycles 200 --seed 11 -o build/ktc` | the kit's models, the corners of `specs/cds_column.yaml` | `ktc.txt`, `ktc.json` and, for each corner, the `.noise` run and the hard and soft reset runs with their samples |

Every command first prints the PDK_ROOT it uses (`PDK_ROOT is not set, falling back to /opt/pdk` where it is unset), and `size` also prints its table folder. Every command prints its progress, exits non-zero with one line on a missing, garbled or out-of-range input, and writes into a temporary folder that is renamed when the result is complete.

## Output folders

`size` and `lut` mark the folder they write with a file `.mika-sizer`, which holds `size` in a design folder and `lut` in a table folder. A command writes only to a new path or to a folder that carries its own marker. It refuses any other existing path (a file, such as the specification itself, or a folder it did not make) with one line and a non-zero exit, and leaves it as it was. A folder written by an older mika-sizer holds no marker, so you must remove it once and build it again (`rm -rf build/cds_column build/lut` before `make lut size layout`).

A design folder holds what mika-sizer writes there, and nothing else:

| entry | written by |
| --- | --- |
| `.mika-sizer`, `design.json`, `design_point.rst`, the schematic, symbol and netlist of `ota`, `cmfb`, `cds_capacitors` and `cds_column` (`CELL.sch`, `CELL.sym`, `CELL.spice`), `benches/README`, `benches/BENCH.spice` and `benches/BENCH.short.spice` for every testbench, `cace/` | `mika-sizer size` |
| `layout/CELL.gds` and `layout/CELL.lef` of `ota`, `cmfb`, `cds_capacitors` and `cds_column`, `layout/check.txt` | `mika-sizer layout` |
| `operating/` | `make operating` |
| `verify/` | `mika-sizer verify` |
| `views/` | `mika-sizer signoff`, after a whole run |

When you run `size` again into a design folder, it replaces the folder whole. The old `layout/`, `operating/`, `verify/` and `views/` are removed with it, because they belong to the old design point, and `size` says so in one line, so you must run `mika-sizer layout` again. Where the folder holds any other file, `size` names it and stops, and nothing is removed. Move the file away, or give `-o` another folder.

`size` predicts every figure from the devices as written, each solved from `ibias` at every corner of the specification, the crossings ss_cold and ff_hot included, and holds every target at its worst corner: gain, unity-gain frequency with the CMFB load, offset, supply current, feedback factor, the poles against the x1 crossover, and `cmc - vbn` within 15 mV. Where no design meets them it exits with one line that names the target which blocks and the best figure reached. The testbench bodies take the load, the sampling and feedback capacitors, the reference current and both common modes from the specification as `.param` lines.

The switched-capacitor CMFB is sized after the core, from the core's bias voltages. Cc and Cs are equal, and each is the least capacitance that keeps the refresh error (the net channel charge that the phi1 switches leave on Cs) and the step that the cmc switches leave at the outputs within `targets.cmfb_refresh_error_mv` at every corner. Every switch is a transmission gate, sized at ss_cold at its own node voltage so that R times Cs stays within half of `targets.switch_rc_ns`, because two switches in series charge Cs. The on-resistance comes from a short ngspice run of the gates over a set of widths, since the tables are swept at 10 um and a narrow gate conducts less than its share of them. The PMOS to NMOS ratio is the one of 1 to 3 that needs the least capacitance. The core is then sized again with Cc and Cs on its outputs. Last, `size` writes the column stage's design point: the capacitor array of one 0.25 pF cap_cmim unit for Cs and Cf in a common-centroid order, and the CDS switches, each sized at ss_cold at the worst level it passes from an ngspice run of the gate as drawn, with the hold droop of the off switches checked at ff_hot. `design_point.rst` gives the CMFB's devices, the refresh error at each corner and the predicted crossover and margin of the common-mode loop in both phases, which must stay below the x1 crossover and above the margin limit.

`python3 -m mika_sizer.operating build/cds_column --pending signoff/pending` (`make operating`) runs an operating point of the schematic at every corner and prints the pair current against its sized value and `cmc - vbn` against the prediction. It fails where either leaves the design's bounds (3 % and 15 mV) at a corner that `signoff/pending` does not list, or where a listed corner is back inside.

`ktc` repeats the transient noise check of Appendix A of Active Pixel Sensors for X-ray Astronomy on a reset switch (sg13_lv_nmos, W = 1 um, L = 0.13 um) and a 1 pF capacitor. A `.noise` run of the closed switch gives its density, and a `trnoise` source sized from it (amplitude and a step 25 times shorter than the switch's RC) stands for the switch in a transient with a fixed count of reset cycles, every reset edge half a step off the noise grid. The rms of the capacitor samples is compared with kT/C for hard reset (drain at VDD - 0.8 V) and with kT/2C for soft reset (drain at VDD). ngspice-45 draws `trnoise` afresh on every run whatever seed it is given, so the command prints the hard-reset comparison as a score and exits non-zero only when a run fails. `make ktc` runs the short form at tt, and `doc/ktc.rst` gives the figures.

`lut` sweeps each device at W = 10 um over VGS, VDS and VSB for lengths from 0.13 um to 5 um at -40 C, 27 C and 85 C in each model section, and fits the pair mismatch coefficients of both device types from a fixed-seed Monte Carlo of matched pairs at two areas. `size` runs the gm/ID procedure: the input pair from the unity-gain frequency with a margin of 1.2 and from the offset budget, the loads and cascode lengths from the gain at every corner, the folding pole from the x1 crossover, then the bias network, whose mirrors share their references' finger widths. `design_point.rst` gives every device with the reason for its size and the predicted gain, unity-gain frequency and phase margin at each corner.

## Layout

`mika-sizer layout` draws the four cells with the kit's PCells and checks them.

| cell | drawing |
| --- | --- |
| `ota` | rows of devices with a dummy at each end, the input pair common-centroid, a ring of substrate taps and an n-well ring around the PMOS devices |
| `cmfb` | one line of NMOS and one of PMOS switches under a 2 by 2 array of Cc and Cs, each pair on a diagonal |
| `cds_capacitors` | two rows of eight 0.25 pF cap_cmim units, every group sharing one centroid, each plate led up on TopMetal1 to a Metal5 bus of its net |
| `cds_column` | `ota` at the bottom with the array stacked over it, a routing channel over the OTA, the CDS switches and `cmfb` above the channel, and one ring of substrate taps around all of it |

The array sits between Metal5 and TopMetal2, so it covers the OTA, whose wiring stays on Metal1 to Metal4. The lower unit of each column climbs over the upper one on TopMetal2 and beside it on Metal5. The channel holds a Metal3 track for every net that two blocks share, and Metal4 verticals that come up from the OTA's pins and the array's buses and down from the switches and the CMFB, each at its own place. Every port of the column, and `vbn` for the testbenches' probes, is labelled on Metal4 in the top cell.

Each GDS gets a LEF 5.8 abstract beside it (CLASS BLOCK, its size, every port as a PIN on its labelled metal and OBS over all other metal, with the kit's layer names), which the configuration lists so that the sign-off's `lef` check judges it.

The layout check (`layout/check.txt`) fails on a missing dummy, a missing or broken ring and a matched group off its shared centroid in `ota`, on a missing label, ring or device in `cmfb`, on a unit of the array whose plates reach nets of no group, a group short of a unit, or twin groups (CSP and CSN, CFP and CFN, CHP and CHN, and on each side the sampling units against the feedback units) whose centroids lie more than 0.1 um apart, and on a missing port label or a missing ring in `cds_column`. It judges the array in `cds_capacitors.gds` and again inside `cds_column.gds`, from the drawn plates and their labelled buses alone.

## Verification

`mika-sizer verify` simulates the schematic netlists of a design folder with the body decks in its `benches/`. The benches `ac`, `loop`, `cmfb`, `swing` and `noise` run at every corner of the specification whose model section you give in `--corners`, the crossings ss_cold and ff_hot included. The mismatch benches `offset`, `cmrr` and `psrr` run `--mc` times at tt in the kit's mismatch section (`mos_tt_mismatch`), with the seeds `--seed`, `--seed` + 1 and so on. Each run has one ngspice thread and a folder of its own, and `-j` sets how many run at once.

Two paths run the same body decks. verify runs CACE first, on the datasheet that `size` writes into the design folder, and takes every figure that CACE gives for a point. Each point that CACE does not serve (because CACE is not installed, fails, or gives no usable figure for it) then runs in batch ngspice, where the kit's corner section, `cap_typ`, `.temp`, `.param vdd` and `.option seed` are placed after the body's title line, with the cell netlists that the bench instantiates. The report names the path of every figure and, for every run in batch ngspice, the reason.

### The CACE datasheet

`size` writes `cace/ota.yaml` in the datasheet format of CACE 2.13 (format 5.2). It holds the pins of `ota`, the default conditions and one parameter for each bench and corner, such as `ac_tt` or `loop_ss_cold`. A parameter is needed for each corner because CACE runs every combination of the values of its conditions, while the corners of the specification pair a model section with a temperature and a supply. Each parameter carries its corner's section, temperature and supply as the conditions `corner`, `temperature` and `vdd`, and the limits of the specification on the figures of its bench. A mismatch bench has one parameter at tt, with the seeds as a collated condition `seed`. The offset limit is placed on the sigma that `cace/scripts/sigma.py` computes from the samples, CMRR and PSRR are held at their worst sample, and stretch limits carry `fail: false`.

Every bench has a template `cace/templates/BENCH.sch`, an xschem schematic that holds one code block. The block loads the kit's corner library at section `CACE{corner}` and `cap_typ` through `CACE{PDK_ROOT}` and `CACE{PDK}`, sets `.temp CACE{temperature}`, `.param vdd=CACE{vdd}` and `.option seed=CACE{seed}`, sets `num_threads=1`, includes the cell netlists and the body deck `benches/BENCH.spice` by their paths under `CACE{root}`, and writes the bench's figures into the result file that CACE reads. Nothing of the body is copied into a template, so CACE, batch ngspice and sign-off run the same body deck.

You can run the datasheet by hand, for example `cace build/cds_column/cace/ota.yaml -s schematic -p ac_tt`. CACE then writes its netlist and runs into `cace/netlist/` and `cace/runs/` of the design folder.

### How verify runs CACE

verify installs nothing. It copies the datasheet into `verify/cace/ota.yaml`, with the output paths moved into `verify/cace/` and the seeds of the run (`--seed` for the corner runs, the `--mc` seeds for the mismatch benches), and runs `python3 -m cace` on the parameters of the corners you asked for, with at most `-j` runs at once. CACE is not used at all when its Python module is missing, when the design folder holds no datasheet, or when the datasheet's limits differ from the specification's. CACE is stopped when it has not finished within 600 s for every run that one worker takes in turn, plus 600 s for netlisting, and every point then runs in batch ngspice.

Each CACE run folder is judged on its own. Its figures are taken only when all of the following hold, and otherwise its point runs in batch ngspice with the failed condition as the reason:

- the ngspice output holds no error line,
- the deck that xschem wrote includes the bench's body deck,
- the result file holds one line with one number for each figure of the bench, each within a relative 1e-5 of the figure that the ngspice log prints,
- the run's section, temperature, supply and seed are those of its point.

### Stretch limits

The specification's `stretch:` mapping holds the stretch rows of the sign-off limits file that belong to `ota`: CMRR and PSRR of at least 60 dB at every mismatch sample, an output swing of at least 1.0 Vpp and a CDS output noise of at most 200 uV. verify judges and reports them like the limits, but a miss or a figure that is not measured does not fail it. A bench that carries no limit, only stretch rows, and whose body deck the design folder lacks is reported as not run.

### Results

verify prints every run as it finishes, then a table of each limit and each stretch limit at each corner with its margin and path, and the predictions against the simulation. It writes its results into `verify/` in the design folder:

| file | contents |
| --- | --- |
| `report.rst`, `report.json` | the verdict, the path of every figure and why batch ngspice ran where it did, every figure with its corner, limit and margin, the stretch rows, the offset sigma and the worst CMRR and PSRR sample with their means, counts and seeds, the predictions with their errors, and the body hash of every bench by path |
| `BENCH_histogram.png` | the samples of `offset`, `cmrr` and `psrr` |
| `runs/BENCH/CORNER/` | the deck, the ngspice log and `body.sha256` of one batch run, with a `sample_NNN/` folder for each mismatch sample |
| `cace/` | the copy of the datasheet, CACE's log `cace.log`, and its run folders in `runs/RUN_*/parameters/PARAMETER/`, each with `body.sha256` |

Every run folder of both paths holds `body.sha256`, the SHA-256 of the body deck that it ran. The report reads the hashes back from the folders of the runs that gave figures and lists them by path, and verify fails when one differs from the hash of the body deck.

The offset row is the sample standard deviation about the mean, so a systematic offset does not count against it. verify exits with 1, and the report says that verification failed, when a run fails (of any bench, stretch benches included), a measure fails, a figure of a limit is missing or past its limit, or a body hash differs. A missing or garbled design folder, an unknown model section, a `--mc` below 1 or a missing body deck of `ac`, `loop`, `cmfb` or `offset` is refused with one line and exit 2, before anything runs. The report is written into a temporary folder that replaces `verify/` only when it is complete.

The design point's DC gain and unity-gain frequency are held against `ac` at every corner with a target of 10 %, the gain compared as a linear gain. The unity-gain frequency is the prediction with the CMFB load (`ugf_with_cmfb_mhz`), because `ac` holds the CMFB's clocks in phi2. A miss is printed and reported. With `--pending signoff/pending`, every miss must stand in the list as `prediction:gain_db:CORNER` or `prediction:ugf_mhz:CORNER` with its reason, and verify fails on a miss that is not listed and on a listed row whose prediction is back within 10 %.

## Sign-off

`signoff/cds_column.toml` includes the specification's limits, `signoff/cds_column.limits.toml`, an exact copy of the locked file. It lists the cells `ota`, `cmfb`, `cds_capacitors` and `cds_column`, all laid out and extracted with R and C, the short forms of the testbenches, and the planted faults in `tests/faults/`. Every row is judged on the extracted netlists.

The locked specifications of the next release's blocks are copied beside it as `signoff/ctia_pixel.limits.toml` (the CTIA pixel amplifier), `signoff/ota_hv.limits.toml` (the OTA on 3.3 V sg13_hv devices) and `signoff/ota_sky130.limits.toml` (the OTA on SKY130). No configuration includes them yet, because those blocks are not built, and each stands in `signoff/pending` as a `release:` row. `signoff lock` compares every copy with the locked file.

| testbench | method | prints |
| --- | --- | --- |
| `ac` | open loop, 1 pF on each output, clocks static in phi2 so that Cc and Cs load the outputs as in the amplify phase | `gain_db`, `ugf_mhz`, `idd_ua` |
| `loop` | differential probe (two injections) at the OTA outputs in the x1 network of 1 pF sampling, feedback and load capacitors | `pm_deg`, `crossover_mhz` |
| `cmfb` | probe in `cmc` between the two cells, clocks static in phi1 and again in phi2 | `pm_phi1_deg`, `pm_phi2_deg`, the lower as `pm_deg` |
| `offset` | operating point in unity-gain DC feedback, one run a mismatch sample | `vos_mv` |
| `cmrr`, `psrr` | AC at 1 kHz, one run a mismatch sample, the differential gain over the gain from the input common mode or from VDD | `cmrr_db`, `psrr_db` |
| `swing` | DC sweep of the differential output through a servo, the open-loop gain read at every point | `swing_vpp`, the range within 6 dB of mid-scale |
| `noise` | `.noise` of both samplings through the switches and of the x1 amplify network | `vn_uv`, `cds_uv` |
| `settle` | `cds_column`: one readout at x1 and one at x2 from an ideal stepped column source, a 0.5 V differential output step, `cmc` tied through the bench inductor | `x1_ns`, `x2_ns`, `step_x1_v`, `step_x2_v` |
| `cds` | `cds_column` fed by a 3T pixel of sg13_lv devices: 10 readouts at x1 and then 4 at x2 from power-up, `cmc` left open, 35 nA of photocurrent in odd readouts and 70 nA in even ones, each gain the slope of the output between the last two readouts at that gain against the column where each early clock falls | `gain_x1`, `gain_x2`, `offset_x1_mv`, `readout_mv`, `vocm_drift_mv`, `idd_ua`, `col_signal_v`, `col_reset_v` |

In every testbench but `cds`, `cmc` is tied through a bench inductor to `vbn + (outp + outn)/2 - vocm`, the steady state of the switched-capacitor loop, and the inductor is open at the frequencies of the AC runs. The `cds` testbench leaves `cmc` open and starts it at `vocm` with an `.ic` (no `uic`, so that the operating point also sets the extracted pieces of the net), and its readouts show the output common mode settling from power-up. The configuration adds three rows of the project's own on the `cds` testbench, judged on the extracted column at every corner and failing the run like the specification's binding rows: `gain_x1` from 0.98 to 1.01, `gain_x2` from 1.96 to 2.02 and `vocm_drift_mv` at most 30. `signoff/pending` lists every row, cell, testbench, fault and part that is not met or not built yet, each with its reason.

Every path, fault build and check command of the configuration takes the design folder from the entry `design` of `[vars]`, which is `build/cds_column` unless the run sets it. To sign off another design folder, size and lay it out, then run `signoff` on it:

```
mika-sizer size specs/other.yaml -o build/other
mika-sizer layout build/other
mika-sizer signoff build/other
```

`mika-sizer signoff build/other` runs `signoff run signoff/cds_column.toml -D design=build/other`, and passes any further arguments (such as `-v` or `--out`) to it. The folder must be a design folder, given relative to the project and placed under `build/`, because every fault is built in a copy of the project. Note that such a run is still named `cds_column`. It replaces the results in `build/signoff/cds_column/` unless you give `--out build/signoff/other`, and it is judged against `signoff/pending`, which describes `build/cds_column`. Its `rebuilt` check compares the committed `views/` of the bundled design with the symbols and LEF abstracts of `build/other`, so it fails unless they are equal, and its own views are written into `build/other/views/` alone. The fault builds that size again (`tail_halved`, `pair_not_common_centroid`, `narrowed_input_device`) use `specs/cds_column.yaml`, whichever specification the folder was sized from.

### Reading the figures of a run

Every run empties `build/signoff/cds_column/` and writes its results there:

| file | contents |
| --- | --- |
| `spec/table.md` | one line per row of the specification with its limit, the worst value and its corner, the least and greatest value, and whether it is met |
| `spec/values.csv` | every measured value, one line per row and corner (`row,where,value,unit,netlist`) |
| `report.json` | the verdict, the main figures under `figures` (for example `spec.unity_gain_frequency` in MHz and `spec.supply_current` in uA, each the worst over the corners) and every check with its items |
| `spec/ac/CORNER/` | the testbench deck and the ngspice log of each corner |

`make test` prints the wall time of every testbench after the run (`python3 -m mika_sizer.walltimes build/signoff/cds_column/spec`), from the times at which each run's deck and log were written: the count of runs, the longest with its corner or sample, and their sum.

`signoff run signoff/cds_column.toml -v` (or `mika-sizer signoff build/cds_column -v`) also prints every passed item with its worst value and corner, and ends with a `figures:` line.

## Views

`mika-sizer signoff build/cds_column` delivers the views of the block in `build/cds_column/views/` and copies them into the committed `views/`. The symbols and LEF abstracts exist before the run, so the run judges them, and the model and datasheet are written from its figures afterwards.

| view | files | written by | checked by |
| --- | --- | --- | --- |
| xschem symbol | `CELL.sym` of the four cells | `size`, from the ports of the design point | the `rebuilt` check, against `views/` |
| LEF abstract | `CELL.lef` of the four cells | `layout`, from the GDS | the `lef` and `rebuilt` checks |
| Verilog-A model | `ota.va`, with its check in `ota_model.txt` | `signoff`, after the run | OpenVAF and ngspice against the extracted netlist at tt |
| datasheet | `cds_column.rst` with the layout picture `cds_column.png` | `signoff`, after the run | names the run that made every figure |

The model `ota.va` has the ports of `ota` in the same order. Its DC gain, unity-gain frequency and supply current come from the `ac` testbench at tt, its second pole from the phase margin and crossover of the `loop` testbench, its output limit from the `swing` testbench, and its offset from the `offset` row, whose sigma it takes as the default offset. The common mode of its outputs is steered by `cmc` against `vbn` as in the cell, so the testbenches' `cmc` loop settles it at `vocm`. After the run, the model is compiled by `openvaf` into `ota.osdi` (which is not committed), and the `ac` testbench runs at tt once with the extracted `ota` and once with the model in its place, both with the extracted `cmfb`. The model passes only if its DC gain (as a linear gain) and unity-gain frequency lie within 10 % of the extracted cell's and the sense of its differential gain is the same. The check runs in `build/model-runs/cds_column/`.

The datasheet gives the block, its ports and operating conditions, every row of the specification at each corner with its margin and verdict, the stretch rows and the rows of the project's own, the `verify` results with their path and the prediction errors, the model check, the items that the run left open, the project's pending rows on the block, and a picture of the layout. Its first lines name the run, with its command, its last line and the date of its report.

The views are written only after a whole run that ends in `SIGNOFF PASS`, `SIGNOFF OPEN` or `SIGNOFF FAIL`, and never after `--only` or `--early`. Nothing is printed while they are written, so the verdict stays the last line. When a view cannot be written (a missing report or file, a failed compile, or a model outside its bounds), one line names the cause and `mika-sizer signoff` exits with 1 whatever the run's verdict, and the old views stay as they were. The views of a design folder other than `build/cds_column` stay in that folder.

The datasheet and the model stay out of `rebuilt`, because they are written from the run, so `views/` holds the ones of the last run of `mika-sizer signoff build/cds_column` that was committed. After a change to the design, the run fails `rebuilt` on every symbol or LEF abstract that changed, and `mika-sizer signoff build/cds_column` then copies the new ones into `views/`. Look at the difference, commit `views/` and run again.

## Folders

| folder | contents |
| --- | --- |
| `mika_sizer/` | the package: `kit`, `ngspice`, `lut`, `specification`, `sizing`, `cmfb`, `column`, `design`, `xschem`, `benches`, `noise`, `cace`, `operating`, `verify`, `ktc`, `model`, `datasheet`, `views`, `walltimes` |
| `mika_sizer/layout/` | KLayout scripts that draw `ota`, `cmfb`, `cds_capacitors` and `cds_column`, and the layout check |
| `benches/` | xschem testbenches |
| `specs/` | amplifier specifications |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `views/` | the committed views of the bundled design: symbols, LEF abstracts, the Verilog-A model of `ota` with its check, and the datasheet |
| `doc/` | design review table, capacitor crossings, kT/C study |
| `tests/` | pytest, `cases/` for inputs written here, `faults/` for planted patches |

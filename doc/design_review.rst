Design review findings
======================

The plan of the column stage was read against its requirements and the locked specification, and twelve faults were found. The table gives each one with its failing case, its severity, the fix in the design or the reason for none, and the test or run that covers it. A row whose test does not exist yet says so, and the matching row of ``signoff/pending`` names the missing part.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - offset budget
     - The kit's ``delvto_mm`` is the sigma of one device, not of a pair, and a budget of the pair alone leaves out the NMOS sinks and the fixed length error of every instance. A design sized to 2.0 mV fails a 40-sample sigma about half the time.
     - serious
     - ``lut`` fits the pair coefficients from a fixed-seed Monte Carlo of matched pairs at two areas in the kit's mismatch section. The budget of ``size`` sums the pair, the PMOS sources and the NMOS sinks, each weighted by its gm over the pair's, with the current-factor terms divided by gm/ID and a length term for every instance. The design target is 1.5 mV.
     - ``tests/test_lut.py`` (fit against a hand calculation), ``tests/test_sizing.py`` (budget against a hand sum). The 40-sample row runs in every ``signoff run`` on the extracted ``ota`` with the ``cmfb`` schematic (1.24 mV in the run of 2026-12-22, against a budget of 1.33 mV), and ``mika-sizer verify build/mc200 --corners mos_tt --mc 200 --seed 11`` on the schematics gave 1.20 mV over 200 samples (2026-12-22), below the 1.6 mV that the finding asks for.
   * - 2
     - planted offset fault invisible
     - The row is a sigma about the mean, so a narrowed device's systematic offset does not count, and a fault of one narrowed finger passes.
     - serious
     - The patch ``tests/faults/narrowed_input_device.patch`` writes every ``inp`` device of the pair at a fraction of its width taken from the design point's budget, so that the predicted sigma is 2.4 mV. For the bundled design the fraction is 0.12, because its budget is 1.33 mV rather than 1.6 mV. The design itself stays as sized.
     - The fault ``narrowed_input_device`` of ``signoff run signoff/cds_column.toml`` is caught by ``spec:offset_sigma/schematic`` at 2.66 mV over 40 samples (run of 2026-12-22).
   * - 3
     - one deck for three paths
     - A testbench written for one path fails under another, or runs every CACE condition at a default supply.
     - serious
     - Every testbench is an xschem schematic netlisted into a body deck with no model, corner or condition, and each path puts its own header in front. ``size`` writes a CACE datasheet with one parameter per testbench and corner, because CACE runs every combination of its conditions while a corner pairs a section with a temperature and a supply. Each template carries ``CACE{corner}``, ``CACE{temperature}``, ``CACE{vdd}`` and ``CACE{seed}`` and includes the body by path.
     - ``tests/test_benches.py`` rejects a body with ``.lib``, ``.temp``, ``.param vdd`` or ``.option seed``. ``tests/test_cace.py`` runs ``ac`` through CACE at 1.08 V and 1.32 V (185.7 and 187.4 uA), compares CACE's figures with the batch path's run for run, and falls back to batch where CACE fails for a condition. ``make verify`` of 2026-12-22 made every figure through CACE with the body's hash equal in every run folder. ``signoff run`` runs the short forms, whose hash differs from the body's by their title and AC points.
   * - 4
     - no bias into the column stage
     - Without an ``ibias`` port the OTA's reference inside ``cds_column`` floats and every bias collapses, and LVS cannot see it.
     - serious
     - ``ibias`` is a port of ``ota`` and of ``cds_column``, labelled on metal in the column's layout.
     - LVS of the extracted ``cds_column`` in ``signoff run`` matches the ``ibias`` port. The ``cds`` testbench feeds the column from its own reference and prints ``idd_ua``, which stands in for the tail current because an extracted netlist has no device names. On the schematics it read 2.3 to 2.8 % below the design point's supply current at every corner (``signoff sim signoff/cds_column.toml cds --schematic --corner tt,ss,ff,ss_cold,ff_hot -D design=build/cds_column -j 2 --out build/signoff/cds_schematic`` on the bundled design in a clean clone of 2563aed, 2026-12-23; ``tests/test_cds.py`` holds it within 10 % at tt).
   * - 5
     - settling step and noise not measurable on the pixel-fed testbench
     - The 3T pixel cannot give a 1.0 V step, and a transient run adds no device noise.
     - serious
     - Settling is measured by ``settle`` from an ideal stepped column source, and noise by ``noise`` from ``.noise`` of both samplings through the switches and of the amplify network.
     - ``tests/test_noise.py`` holds ``cds_uv`` against a hand calculation at 27 C on four stand-ins and shows that switching one noise source off changes it. The ``settle`` testbench drives the extracted column from an ideal stepped source, and ``signoff run`` in ``bash .ci/run`` on a clean clone (2026-12-23) gave settling of 43.7 to 64.1 ns at x1 and 60.3 to 91.4 ns at x2 over the five corners (``tests/test_settle.py`` holds the measurement against a first-order stand-in). The same run gave the ``cds`` gains 0.9908 to 0.9924 at x1 and 1.9672 to 1.9750 at x2 and ``vocm_drift_mv`` of 1.2 to 10.9 mV.
   * - 6
     - ``trnoise`` and clock edges
     - A clock edge on a ``trnoise`` sample instant stops the PSP model with "Timestep too small", and long noisy transients overrun CI.
     - serious
     - Every clock edge in a deck with ``trnoise`` sits off the noise grid, and short forms run a fixed count of readouts.
     - ``tests/test_noise.py`` checks that every edge of its transient deck sits at least 10 ps off the noise grid, and its transient of 2000 readouts ran in 114 s on one core. ngspice-45 seeds no ``trnoise`` source from ``.option seed``, ``rndseed`` or ``setseed``, so the two transient tests are a score, run by ``make pytest-transient`` outside CI. The ``cds`` testbench has no ``trnoise`` and runs a fixed count of 14 readouts, and ``make test`` prints the wall time of every testbench run after ``signoff run``. The kT/C study waits (``release:ktc``).
   * - 7
     - common modes tied by the reset
     - A unity-gain reset ties the output common mode to the input's 0.6 V or more and leaves too little swing at 1.08 V.
     - serious
     - The summing nodes are held at ``vicm`` and the outputs at ``vocm`` through switches during reset and sampling. The sources and sinks are sized for 0.175 V and the cascodes at gm/ID 22, which took the swing at ss from 0.46 to 0.87 Vpp.
     - The ``swing`` testbench reads the open-loop gain along a DC sweep of the differential output, and ``tests/test_swing.py`` holds its range against stand-ins limited on either side, just inside and just outside 6 dB. The bundled design gives 0.870 Vpp at ss and 0.850 Vpp at ff_hot, below the 1.0 Vpp stretch row (``stretch:output_swing`` lists the attempts). The ``settle`` testbench drives the extracted column from an ideal stepped source, and ``signoff run`` in ``bash .ci/run`` on a clean clone (2026-12-23) gave settling of 43.7 to 64.1 ns at x1 and 60.3 to 91.4 ns at x2 over the five corners (``tests/test_settle.py`` holds the measurement against a first-order stand-in). The same run gave the ``cds`` gains 0.9908 to 0.9924 at x1 and 1.9672 to 1.9750 at x2 and ``vocm_drift_mv`` of 1.2 to 10.9 mV.
   * - 8
     - noise limit below the kT/C floor
     - Four samplings on 1 pF give 129 uV at 27 C, so a 150 uV limit leaves the OTA almost nothing.
     - minor
     - The stretch limit is 200 uV. The ``noise`` testbench measures ``cds_uv`` from ``.noise`` of the two samplings, each through its switches with the OTA open loop and the other side already held, and of the x1 amplify network.
     - A transient of a linear stand-in with ``trnoise`` sources sized from its ``.noise`` densities gave 249.7 +- 4.0 uV over 2000 readouts against the testbench's 257.4 uV (``make pytest-transient``, 2026-12-22). The kT/C of the four samplings and the amplify share alone would give 157.5 uV there, because the OTA feeds part of the switches' noise back through Cf and the two sides' errors are correlated. On the bundled design ``cds_uv`` is 390 to 442 uV over the corners, past the stretch row (``stretch:cds_output_noise``).
   * - 9
     - area against the MIM
     - The four 1 pF capacitors need 3200 to 4300 um2 of MIM before the OTA is counted.
     - minor
     - The capacitor array is two rows of eight 0.25 pF units stacked over the OTA between Metal5 and TopMetal2, since the ``ota`` layout routes on Metal1 to Metal4 only. Each plate is led up to a Metal5 bus over the routing channel. The buses of the top plates are kept 3 um from those of the bottom plates, because the first drawing, with all ten buses 1 um apart, coupled each summing node to its neighbouring bus by about 20 fF and took the extracted gain at x1 to 0.970 (runs on that first drawing, whose commands were not recorded).
     - ``signoff run --only drc,lvs,pex`` on the bundled design is clean for all four cells (2026-12-23). The column is 13690 um2 against the 6000 um2 stretch row, because the tier of switches and ``cmfb`` over the channel adds about 148 x 31 um (``stretch:area``). ``tests/test_layout_column.py`` holds the array's centroid against a hand calculation from the unit pitch and plants orders off the centroid, which the layout check must catch. The ``settle`` testbench on the extracted column at tt gave a final output of 0.4848 V for a 0.5 V readout with the first bus order and 0.5003 V with the second (2026-12-23).
   * - 10
     - views written after the run that checks them
     - A LEF written after the run fails ``rebuilt`` and ``lef`` every time, and a project row keyed under the configuration's name stops the run.
     - serious
     - The symbol is written by ``size`` and the LEF by ``layout``, before the run, and ``[[rebuilt]]`` holds the committed copies in ``views/`` equal to them. The Verilog-A model and the datasheet are written by ``mika-sizer signoff`` after the run and stay out of ``[[rebuilt]]``. Every project row of ``signoff/pending`` is keyed under a name other than ``cds_column``.
     - ``mika-sizer signoff build/cds_column`` on a fresh clone passed 8 of 8 ``rebuilt`` and 12 of 12 ``lef`` items and ended in ``SIGNOFF PASS``, and the model it wrote came within -0.01 % of the extracted cell's DC gain and +2.82 % of its unity-gain frequency at tt (the walk of the README's user guide, 2026-12-23). ``tests/test_views.py`` and ``tests/test_cli.py`` cover the views written after the run, and ``tests/test_model.py`` the model check, which a doubled gain and a swapped input sense fail.
   * - 11
     - CMFB margin measured in the easier phase
     - With the clocks static in ``phi1`` the sense gain is lower than in ``phi2``, so the margin is read where it is larger.
     - serious
     - The ``cmfb`` testbench breaks ``cmc`` between the two cells with a probe, measures the clocks static in ``phi1`` and again in ``phi2``, and prints the lower margin as ``pm_deg``. The sizing predicts both phases and refuses a common-mode loop that crosses above the x1 loop or misses the margin limit.
     - ``tests/test_probe.py`` holds the probe against a two-pole loop of known margin (60 and 45 deg) and checks that ``pm_deg`` is the lower margin with either phase lower. In ``signoff run`` of ``bash .ci/run`` on a clean clone on 2026-12-22 the lower margin was 82.65 deg at ``ss_cold``. ``tests/test_cmfb_tables.py`` compares the predicted crossovers with the testbench at tt: ``phi1`` is predicted 3 % high and ``phi2`` 8 % low, so the ratio of the crossovers (1.03 predicted, 1.16 simulated) misses its 10 % bound. That case is kept as an expected failure (``case:cmfb_crossover_prediction``).
   * - 12
     - switches at the slow-cold crossing
     - A small transmission gate reaches 35 kOhm at ss, -40 C and 1.08 V, which costs about 300 ns of settling on 1 pF.
     - minor
     - The switches of the CMFB are sized at the slow-cold crossing at their own node voltage, from an ngspice run of transmission gates over a set of widths, so that the two switches in series with Cs stay within 10 ns. The tables alone had put the 0.3 um gates at half their simulated resistance. The column's switches are sized the same way at the worst level each passes, measured in ngspice as drawn in fingers of at most 4 um, and the hold droop of the off switches is checked at ff, 85 C and 1.08 V.
     - ``tests/test_cmfb_tables.py`` simulates each CMFB switch of the bundled design at ss, -40 C and 1.08 V and holds it within 5 % of the design point and within its share of the RC, and ``tests/test_column_tables.py`` does the same for the column's switches. In ``make size`` of 2026-12-22 every column switch came to 8.5 to 10 ns, and the droop to 0.10 mV differential (bound 1 mV) and 1.17 mV common mode (bound 10 mV) over 2 us. The summing-node and output switches now take a quarter of the 10 ns, because the ``cds`` testbench on the schematics at ss_cold read ``gain_x1`` as 0.920 with the full 10 ns: while the outputs are held, the open-loop OTA drives them through the output switches, that gain multiplies the summing node's load through Cf, and what is left of the recovery from the bottom plate's kick at the start of sampling stays on Cf. With both at a quarter the schematics read 0.9945 to 0.9975 over the five corners (``signoff sim`` of ``cds`` with ``--schematic`` on a design sized that way, 2026-12-23). The capacitor crossings are in ``doc/crossings.rst``.

Cases from the second review
----------------------------

A second reading of the plan and the specification gave four more cases. Each one was judged against the plan as it stands, and the ones whose parts are not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 24 36 36

   * - #
     - case
     - finding
     - state
   * - 1
     - no limit on the column's gain or common mode
     - It holds for the plan. A wrongly wired x2 switch passes LVS and ``settle``, and charge injected onto ``cmc`` builds up over repeated readouts while no testbench prints the output common mode.
     - Fixed. The ``cds`` testbench runs 14 readouts of a 3T pixel from power-up with ``cmc`` open and prints ``gain_x1``, ``gain_x2`` and ``vocm_drift_mv``, each judged by a row of the project's own on the extracted column at every corner. A gain is the slope between two readouts of different photocurrent, since a single readout also counts the stage's offset (1.9 mV at the output at x1 on the extracted column at tt, which read 1.0084 as a single-point gain where the slope gave 0.9931). In ``signoff run`` of ``bash .ci/run`` on a clean clone (2026-12-23) the gains read 0.9908 to 0.9924 and 1.9672 to 1.9750 and the drift 1.2 to 10.9 mV over the five corners.
   * - 2
     - no early clock for the summing-node switches
     - It holds for the plan. Both switches of a side open on the same edge, so the charge left on 1 pF depends on the column voltage.
     - Fixed. ``cds_column`` has the ports ``phi_se`` and ``phi_re`` with complements, and the ``settle`` and ``cds`` testbenches drive them 4 ns ahead of ``phi_s`` and ``phi_r`` on both edges, which ``tests/test_settle.py`` and ``tests/test_cds.py`` check against the 2 ns rule (a lead of 1.9 ns on any one edge fails).
   * - 3
     - unity-gain frequency read in the phase that does not amplify
     - It holds for the plan once the CMFB exists. In ``phi1`` only Cc loads each output, while the column amplifies in ``phi2`` with Cc and Cs.
     - Fixed. ``ac`` holds ``ota`` and ``cmfb`` with the clocks static in ``phi2``, so Cc and Cs load each output as in the amplify phase, and the sizing counts both in the load of every target.
   * - 4
     - crossings that see few binding rows
     - It holds for the plan, whose crossings run only the shortest testbench of each cell.
     - Fixed in the configuration. ``signoff/cds_column.toml`` adds the corners ``ss_cold`` (ss, -40 C, 1.08 V) and ``ff_hot`` (ff, 85 C, 1.08 V), so every row is held at both crossings as well as at tt, ss and ff. In the run of ``signoff run signoff/cds_column.toml`` made by ``bash .ci/run`` on a clean clone on 2026-12-22, the extracted ``ota`` gave 57.3 dB and 90.0 MHz at ``ss_cold`` and 54.0 dB and 68.5 MHz at ``ff_hot``. The crossings of the capacitors against the transistors wait for the column (``release:crossings``).

Findings from the sign-off runs
-------------------------------

Runs of ``bash .ci/run`` on a clean clone and a random draw of planted faults gave three more findings.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 13
     - layout builds that fail at random
     - The fault ``missing_dummy`` was not caught in one CI run, because its build stopped in the kit's PCell bootstrap with a ``FileNotFoundError``. The bootstrap writes each preprocessed PCell module to ``TMPDIR/NAME_pre.py`` and removes it after the import, so KLayout runs that start together and share ``/tmp`` remove each other's files. Eight parallel draws beside 3000 short processes failed one or two of 24 draws.
     - serious
     - Every KLayout run of the generator gets a TMPDIR of its own, removed after the run. Nothing under ``PDK_ROOT`` is changed, and a failed draw prints KLayout's whole output.
     - ``tests/test_layout.py::test_parallel_draws_under_process_churn`` (three rounds of eight draws beside 3000 short processes, every draw must pass) and ``test_draw_ignores_a_spoilt_shared_tmpdir``, which fails without the private TMPDIR. 64 draws of the reproduction passed with the fix, where 24 had given one or two failures before it.
   * - 14
     - capacitance extracted without wire resistance
     - The configuration extracted only capacitance, while sign-off is to extract R and C.
     - minor
     - ``parasitics = "rc"`` is set on ``ota``, and every cell added later takes it too.
     - ``signoff run signoff/cds_column.toml``: the extracted ``ota`` netlist holds 182.5 fF and 562 resistors of wiring. The ``ac`` figures with R and C are quoted in ``signoff/pending``.
   * - 15
     - input pair not common-centroid
     - Both pair rows ordered P P N N in the design point passed DRC, LVS, the ``ac`` testbench and the layout check, because the check compared the drawing with ``design.json`` and the wrong order reaches the schematic and the layout alike. The centroids of the two halves then sit 10.2 um apart, so any linear gradient becomes offset that the offset row, a sigma about the mean, cannot see.
     - serious
     - The layout check finds the halves of the input pair from the drawn devices whose gates reach the labels ``inp`` and ``inn``, and the halves of every other group of one size and one gate net that splits into two equal classes of two or more devices, and fails when two centroids lie more than 0.1 um apart.
     - ``tests/test_layout.py`` (centroids just inside and just past the tolerance with each half on the left, a drawing with no pair devices, pair rows side by side, a sink group side by side), and the planted fault ``pair_not_common_centroid`` in ``signoff/cds_column.toml``, caught by the layout check.

Findings on the sizer's predictions
-----------------------------------

Operating points of the first OTA, specifications other than the bundled one and a reading of the sizing search gave the findings below, together with findings 14 and 16 of the plan's second review round. The figures of the present design come from the run of ``bash .ci/run`` on a clean clone on 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 16
     - predictions too high
     - The first design point predicted 55.7 dB and 85.6 MHz at ss against 53.5 dB and 63.4 MHz extracted. The pair's signal current divides at the folding node (a share of 0.83 at ss), the pair ran short of its sized current, and the prediction used the designed currents and VDS budgets.
     - serious
     - The gain and the unity-gain frequency take the folding-node share, and every device sits at its operating point solved from ``ibias`` at each corner, with the folding pole and the output capacitance from the tables.
     - ``tests/test_sizing_search.py::test_fold_share_against_hand_calculation``. The present design is predicted 4 to 6 % high in unity-gain frequency and 9 to 12 % low in linear gain at every corner (``prediction:`` rows in ``signoff/pending``).
   * - 17
     - predictions made before quantisation
     - With the PMOS cascode length halved in ``design_point()``, ``size`` still printed the old gain while the layout lost 4 dB.
     - serious
     - The search writes each finalist's devices and predicts from the devices as written, found by their names.
     - ``tests/test_sizing_tables.py::test_predictions_come_from_the_written_devices`` and ``test_a_shorter_cascode_changes_the_prediction``.
   * - 18
     - testbench ignores the specification
     - The ``ac`` testbench put 1 pF on each output and 10 uA into ``ibias`` whatever the specification said, so a 0.5 pF design read 75.6 MHz against its own 140 MHz.
     - serious
     - The ``ac`` body takes ``cload``, ``iref``, ``vicm`` and ``vocm`` as ``.param`` lines written from the specification, and ``design_point.rst`` names the load it used.
     - ``tests/test_benches.py`` (a 2 pF specification gives ``.param cload=2p``, and a body using a parameter without its ``.param`` fails).
   * - 19
     - supply current never held
     - ``ibias_ua: 1000`` gave a design at 1117 uA, and a current limit below the least design gave exit 0.
     - serious
     - The search holds the supply-current target, which is no looser than the limit, at the worst corner, and a refusal names the target that blocks and the best figure reached.
     - ``tests/test_sizing_tables.py::test_current_limit_below_the_least_current_is_refused``, ``tests/test_sizing_search.py`` (targets just inside and past, worst corners in both orders).
   * - 20
     - refusal names the wrong target
     - A 1 mV offset specification was refused for gain, offset and phase margin while the feedback-factor floor blocked it, and the floor was checked at ss alone.
     - minor
     - The floor is held at every corner, and the refusal names the first missed target of the candidate that came furthest.
     - ``tests/test_sizing_search.py::test_refusal_names_the_blocking_target_and_best_figure`` and ``test_refusal_prefers_the_furthest_stage``.
   * - 21
     - search untested
     - Swapping ``min`` and ``max`` where the search picks its worst corner left every test passing.
     - serious
     - The worst corner is picked by one function, ``sizing.worst``.
     - ``tests/test_sizing_search.py::test_worst_picks_least_and_greatest_in_both_orders`` and the target tests in both orders.
   * - 22
     - ranges not checked
     - ``vicm_v: 3.0`` passed and failed deep in the sizing, and ``ugf_mhz: {min: -50}`` was accepted.
     - minor
     - Every limit is range-checked, ``vicm_v`` and ``vocm`` are held below the lowest supply less the sources' 0.25 V, and ``size`` refuses a ``vicm_v`` that leaves the pair no headroom, naming it.
     - ``tests/test_specification.py`` (values just past each range), ``tests/test_sizing_tables.py::test_low_input_common_mode_names_vicm``.
   * - 23
     - output common-mode drift (second round, finding 14)
     - The CMFB settles the outputs at ``vocm + (cmc - vbn)``, and the sinks carry the difference of two mirrored currents, so a few percent of mirror error became 23 to 42 mV.
     - serious
     - The vbp diode and the feed of the vbn diode sit under PMOS cascodes on ``vbpc`` at the sources' VDS, MNB1 sits under four replicas of the pair so its error tracks the tail's, every mirror shares its reference's finger width, and the feed of the vbn diode has its own finger count so that the diode's current per finger equals the sinks'. The sizing predicts ``cmc - vbn`` at every corner and holds it to 15 mV.
     - ``python3 -m mika_sizer.operating build/cds_column`` in CI: 2.3 to 9.1 mV simulated over the five corners against 5.3 to 12.6 mV predicted.
   * - 24
     - the tail runs short (second round, finding 16)
     - The tail ran 8 % short at ss, because its fingers were narrower than its reference's and it sat at another VDS.
     - serious
     - The tail and its reference share one finger width, and the tail's finger count is the least one not below the pair's current at the typical corner's solved gain.
     - ``python3 -m mika_sizer.operating build/cds_column`` in CI: within 2.1 % of the sized 40.45 uA at tt, ss and ff. At ss_cold (-6.9 %) and ff_hot (+3.4 %) the tail's drain moves with the input common mode while the reference diode does not, and both corners stay listed (``operating:pair_current:``).

Findings on outputs and the design folder
-----------------------------------------

The commands were tried as a new user would, in a fresh clone with an empty HOME, and finding 15 of the plan's second review round was read against them.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 25
     - outputs that destroy a user's files
     - ``mika-sizer size specs/cds_column.yaml -o specs`` deleted the specification itself, ``-o README.md`` deleted the README, a rerun removed a file placed in the design folder by the user, and design folders were created with mode 0700.
     - serious
     - A folder made by ``size`` or ``lut`` holds a marker ``.mika-sizer`` naming the command. Every command refuses an output path that exists and is not its own folder, and ``size`` refuses its own folder while it holds a file that mika-sizer did not write. Design folders get mode 0755 under the usual umask.
     - ``tests/test_cli.py`` (``-o`` onto the input, onto a foreign folder, onto a design folder holding a user's file, a clean rerun, the folder mode).
   * - 26
     - the design folder the user names (second round, finding 15)
     - ``mika-sizer signoff DIR`` signed off ``build/cds_column`` whatever DIR was, and reported "1 passed" for LVS with a garbled ``design.json`` in DIR.
     - serious
     - ``signoff/cds_column.toml`` takes the design folder from ``[vars] design``, used in every cell, bench, fault build and check command, and ``mika-sizer signoff DIR`` runs ``signoff run signoff/cds_column.toml -D design=DIR``. DIR must be a relative design folder under ``build/``.
     - ``tests/test_cli.py`` (an absolute DIR, a DIR outside ``build/``, a folder that is no design folder and a garbled ``design.json`` refused, and the ``-D design=DIR`` call). ``mika-sizer signoff build/second`` on a 1.5 pF design reported that design's 78.06 MHz and 181.3 uA at ss, and left ``build/cds_column`` unchanged.
   * - 27
     - tables that lose work
     - A ``lut`` run on one device overwrote a full ``mismatch.json``, tables were written one file at a time, a truncated table gave a 35-line traceback, Ctrl-C gave a 31-line traceback, and the worker count ignored the CPU affinity.
     - serious
     - ``lut`` writes its whole folder and renames it into place when complete, carrying over the tables and fits that a subset run does not rebuild. One table reader serves ``lut`` and ``size``, every error is one line on stderr, Ctrl-C ends with one line and exit 130, and the worker count follows the CPUs that the process may use.
     - ``tests/test_lut.py``, ``tests/test_sizing.py``, ``tests/test_ngspice.py``. The atomic-write test fails against the in-place writer of ``tests/cases/lut/in_place_writer.patch`` applied to a copy.

Findings on the common-mode feedback
------------------------------------

Sizing the switched-capacitor CMFB and running ``mika-sizer verify`` on the schematics gave three more findings.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 28
     - switches sized from one table width
     - The tables are swept at W = 10 um. Scaled down to 0.3 um they put a transmission gate at 0.4 V and ss_cold at 20 kOhm, where ngspice gives 38 kOhm, and a 4.9 um gate at 0.55 V at 25 kOhm, where ngspice gives 16 kOhm (``tests/test_cmfb_tables.py`` on the design sized from the tables, 2026-12-22).
     - serious
     - ``size`` simulates transmission gates over a set of widths at ss, -40 C and 1.08 V at the switches' own node voltages and sizes every CMFB switch from that run.
     - ``tests/test_cmfb_tables.py`` simulates each CMFB switch of the bundled design and holds it within 5 % of the design point.
   * - 29
     - refresh error of the CMFB out of reach with equal shares
     - On the design with source and sink budgets of 0.25 V, with the RC of each phase split evenly between the two switches in series with Cs, the NMOS of the switch on vbn (a low node where its PMOS is off) left so much charge on Cs at ff that the least capacitor within 1 mV was 0.47 pF, and the core sized with that load missed its unity-gain target (66.3 MHz against 72 MHz at ff_hot).
     - serious
     - The share of the RC that the switch on the top plate takes is searched with the PMOS to NMOS ratio for the least capacitance. The bundled design (``make size`` of 2026-12-22) has Cc = Cs = 0.22 pF with an even share and a PMOS 1.5 times its NMOS, and a worst refresh error of 0.99 mV at ff_hot.
     - ``tests/test_cmfb.py`` (least capacitance, one step less missing the bound at every ratio and share, the shares holding the RC of each phase).
   * - 30
     - unity-gain frequency predicted low in phi2
     - ``mika-sizer verify`` found the predicted unity-gain frequency 12.7 % low at ss and 17.3 % low at ss_cold against ``ac``, which holds the clocks in phi2. The prediction loaded each output with all of Cs, while Cs sits behind the two switches in series with it, 34 kOhm in all at ss_cold.
     - minor
     - The design point predicts ``ac`` with Cs behind the switches' resistance, simulated at every corner. The sizing still holds its target with all of Cs on the outputs, which is the safer figure.
     - The errors against the ``ac`` figures of the schematics came to -1.4 % to +0.6 % at the five corners (``make verify`` in ``bash .ci/run`` on a clean clone, 2026-12-22), and ``mika-sizer verify --pending signoff/pending`` fails on any prediction outside 10 % that is not listed. The common-mode loop's crossover in phi2 is still predicted 8 % low at tt, where the switches are only a few kOhm (``case:cmfb_crossover_prediction``).

Findings on the column stage
----------------------------

Findings 13 and 17 of the plan's second review round bear on the column's testbenches, the column's first extracted runs gave two more, and its datasheet one.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - 31
     - gain rows and the bench pixel at ss_cold (second round, finding 13)
     - With an NMOS reset switch the pixel's column level falls to about 0 V at ss_cold, the follower turns off and ``gain_x1`` reads 0/0.
     - serious
     - The pixel's reset switch is a PMOS device, and the gains are taken against the column where each early clock falls, which is where the summing-node switch freezes the sample.
     - The ``cds`` testbench read the column after reset at 0.563 V at ss_cold, 0.638 V at ss and 0.882 V at ff on the schematics, and its gains inside the rows at every corner of the configuration on the extracted column in ``signoff run`` of ``bash .ci/run`` on a clean clone (2026-12-23).
   * - 32
     - early-clock edges (second round, finding 17)
     - At 1.08 V only the PMOS half of a summing-node switch conducts, so an early clock that leads only on its falling edge opens the summing node and the bottom plate on the same edge.
     - minor
     - Both edges of ``phi_se`` and ``phi_re`` lead by at least 2 ns.
     - ``tests/test_cds.py`` and ``tests/test_settle.py`` check both leads of the testbenches' clocks. The signal-dependent charge shows in the slope gain of the ``cds`` testbench, and its intercept is printed as ``offset_x1_mv``.
   * - 33
     - held outputs carry the gain away at ss_cold
     - With every switch at R times C of 10 ns, the ``cds`` testbench read ``gain_x1`` as 0.920 on the schematics and 0.902 on the extracted column at ss_cold (runs on the design before the fix, whose commands were not recorded). During sampling the open-loop OTA drives the held outputs through the output switches, the recovery from the bottom plate's kick then takes several times the switches' RC, and the differential output that is left when the summing node opens stays on Cf.
     - serious
     - The summing-node and output switches are sized for a quarter of the RC (89.5 um output switches and 7.3/21.9 um summing-node switches in the bundled design).
     - ``tests/test_column.py`` holds every switch to its own share of the RC. On the schematics the gains then read 0.9945 to 0.9975 and 1.9845 to 1.9904 over the five corners (``signoff sim signoff/cds_column.toml cds --schematic --corner tt,ss,ff,ss_cold,ff_hot -D design=build/cds_column -j 2 --out build/signoff/cds_schematic`` on the bundled design in a clean clone of 2563aed, 2026-12-23).
   * - 34
     - array buses couple the summing nodes
     - With all ten Metal5 buses of the array 1 um apart, each bus coupled about 20 fF to its neighbours, and the summing nodes' buses lay next to output and switched-half buses. The extracted ``settle`` testbench at tt read 0.4848 V for a 0.5 V readout (runs on the layout before the fix, whose commands were not recorded).
     - serious
     - The top-plate buses are grouped together 3 um away from the bottom-plate buses, and the channel's summing-node tracks lie between the rails.
     - ``settle`` on the extracted column at tt then read 0.5003 V (2026-12-23). An estimate of the gains from the extracted capacitances of ``cds_capacitors`` alone gave 0.9646 and 0.9818 on the two sides before and 1.0031 and 0.9994 after.
   * - 35
     - offset factor
     - The datasheet gave Vos (1 + Cs/Cf), leaving out Cin, the summing node's other capacitance.
     - minor
     - Vos (Cs + Cf + Cin)/Cf in the datasheet and design point.
     - No testbench compares the output offset with the OTA's.

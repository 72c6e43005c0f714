Capacitor crossings of the column stage
=======================================

Every sign-off run holds the rows at tt, ss, ff and at the crossings ss_cold (ss, -40 C, 1.08 V) and ff_hot (ff, 85 C, 1.08 V). The crossings of the passives against the transistors run outside CI, because each one adds the two transient testbenches of the column on its extracted netlist. The MIM capacitors take the kit's worst-case speed section (``cap_wcs``, the most capacitance) with fast transistors and its best-case section (``cap_bcs``) with slow transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - capacitors
   * - ``ff_cap_wcs``
     - ff
     - 1.32 V
     - -40 C
     - ``cap_wcs``
   * - ``ss_cap_bcs``
     - ss
     - 1.08 V
     - 85 C
     - ``cap_bcs``

The two corners are declared in ``signoff/crossings.toml``, which includes ``signoff/cds_column.toml`` and adds nothing else. You run the short forms of ``settle`` and ``cds`` at both corners on the extracted cells of a design folder with::

    signoff sim signoff/crossings.toml settle cds --corner ff_cap_wcs,ss_cap_bcs -D design=build/trial2 -j 2 --out build/signoff/crossings

``build/trial2`` was sized and laid out from ``specs/cds_column.yaml`` with ``make size layout DESIGN=build/trial2`` on 2026-12-23, from the same sources as the bundled design.

Results
-------

Every row of the column held at both corners in the run of 2026-12-23. The figures are those of the extracted ``cds_column``.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - ``ff_cap_wcs``
     - ``ss_cap_bcs``
   * - ``settle.x1_ns``
     - at most 200 (stretch)
     - 44.91
     - 51.63
   * - ``settle.x2_ns``
     - at most 200 (stretch)
     - 61.66
     - 89.56
   * - ``cds.gain_x1``
     - 0.98 to 1.01
     - 0.9929
     - 0.9903
   * - ``cds.gain_x2``
     - 1.96 to 2.02
     - 1.9762
     - 1.9652
   * - ``cds.vocm_drift_mv``
     - at most 30
     - 6.37
     - 6.03
   * - ``cds.offset_x1_mv``
     - none
     - 3.27
     - 0.84
   * - ``cds.idd_ua``
     - none
     - 191.3
     - 184.3
   * - column after reset (V)
     - none
     - 0.882
     - 0.638

The gain at x2 is the closest to its row, 0.005 above 1.96 at ``ss_cap_bcs``. The parasitic capacitance of the wiring adds to the 0.5 pF of Cf at x2 and counts for more where the MIM capacitance is least.

The testbenches of ``ota`` and ``cmfb`` ran at the same two corners without mismatch samples (``signoff sim signoff/crossings.toml ac loop cmfb swing noise --corner ff_cap_wcs,ss_cap_bcs -D design=build/trial2 -j 2 --samples 0``, 2026-12-23). Every binding row held, and the two stretch rows that miss at the other corners missed here too.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst of the two
     - at
   * - ``dc_gain``
     - at least 52 dB
     - 55.99 dB
     - ``ss_cap_bcs``
   * - ``unity_gain_frequency``
     - at least 50 MHz
     - 79.52 MHz
     - ``ss_cap_bcs``
   * - ``phase_margin``
     - at least 60 deg
     - 84.97 deg
     - ``ff_cap_wcs``
   * - ``cmfb_phase_margin``
     - at least 45 deg
     - 86.05 deg
     - ``ss_cap_bcs``
   * - ``supply_current``
     - at most 300 uA
     - 190.4 uA
     - ``ff_cap_wcs``
   * - ``cds_output_noise`` (stretch)
     - at most 200 uV
     - 449.0 uV
     - ``ss_cap_bcs``
   * - ``output_swing`` (stretch)
     - at least 1.0 Vpp
     - 0.859 Vpp
     - ``ss_cap_bcs``

Wall times
----------

The two corners ran side by side on two cores while a clean-clone CI run used the rest of the machine. The longest ``cds`` run took 590 s and the longest ``settle`` run 161 s, both at ``ff_cap_wcs`` (``python3 -m mika_sizer.walltimes build/signoff/crossings/spec``).

kT/C transient noise study
==========================

The study places one reset switch (sg13_lv_nmos, W = 1 um, L = 0.13 um, one finger) in front of a 1 pF capacitor and
asks whether a transient run with a ``trnoise`` source gives the capacitor the reset noise that theory predicts. It
repeats the check of Appendix A of Active Pixel Sensors for X-ray Astronomy, which tested a transient noise simulator
on a reset switch and 1 pF against kT/C for hard reset and kT/2C for soft reset.

Bench
-----

ngspice adds no device noise to a transient, so the switch's noise comes from a ``trnoise`` voltage source placed in
series between the switch's source and the capacitor. A ``.noise`` run of the closed switch (gate at VDD, drain at
VDD - 0.8 V) gives the one-sided density at 1 MHz, far below the RC corner. The switch's resistance follows from the
density as R = S/4kT, and the source is sized from it with ``noise.amplitude``: a step of RC/25 rounded down to whole
picoseconds and an rms amplitude of sqrt(S/(2 step)). The study refuses an RC that leaves fewer than 10 steps.

Every cycle runs the same sequence:

#. A noiseless switch pulls the capacitor to ground for 2 RC.
#. After 1 RC the reset gate rises to VDD and stays high for 40 RC.
#. The gate falls, and the capacitor is sampled 5 RC later.

Every pulse edge sits half a trnoise step off the noise grid, because an edge on a sample instant stops the PSP model
with "Timestep too small". The deck is checked for this before it runs. Hard reset holds the drain at VDD - 0.8 V and
soft reset holds it at VDD. The rms is the spread of the samples about their mean, so the charge injected when the
switch opens does not count, and its uncertainty is one standard error, rms/sqrt(2(n - 1)).

Running the study
-----------------

You run the short form at tt, 27 C with ``make ktc``, which calls::

   mika-sizer ktc --corners tt --cycles 200 --seed 11 -o build/ktc

``--corners`` takes corners of ``specs/cds_column.yaml`` (tt, ss, ff), each with its model section, supply and
temperature. The command writes ``ktc.txt`` and ``ktc.json`` with the command and date, and a folder for each corner
with the ``.noise`` run and both transients (deck, log and ``samples.txt``). It refuses a file or a folder that it did
not make, and it exits non-zero with one line when a run fails or its output cannot be read.

Seeding
-------

ngspice-45 cannot seed ``trnoise``. Each of these was run twice on a deck with one ``trnoise`` source, and each gave
different values on the two runs:

* no seed,
* ``set rndseed=7`` appended to the ``.spiceinit`` in the run folder,
* ``set rndseed=7`` in the ``.control`` block before ``tran``,
* ``setseed 7`` in the ``.control`` block before ``tran``, also followed by ``reset``,
* ``.options rndseed=7`` and ``.option seed=7``,
* ``ngspice -D rndseed=7``,
* ``set rndseed=12`` in a copy of ``spinit`` read through ``SPICE_SCRIPTS``.

The last one did seed ``sgauss`` (the same value on both runs), so ngspice-45 draws ``trnoise`` from a generator that
none of its seed settings reach. ``--seed`` is still written into the decks as ``set rndseed``, but the figures of a
run cannot be repeated. The comparison of hard reset with kT/C is therefore printed and written into ``ktc.txt`` as a
score, and ``make ktc`` fails only when a run fails. The strict check (hard reset within one standard error plus 5 %
of kT/C, over 300 cycles at tt) is ``test_hard_reset_gives_ktc`` in ``tests/test_ktc.py``, marked ``transient`` and run
outside CI with ``make pytest-transient``. With 300 samples the bound is about 2.2 standard errors, so it can fail by
chance in a few runs out of a hundred.

Results
-------

kT/C and kT/2C are recomputed for 1 pF at the run's temperature. The thesis's figures are for its own process and
300 K. Uncertainties are one standard error.

============  ======  =====  =======  ==================  ===========  ========  ====================  =========
run           corner  reset  samples  rms (uV)            theory (uV)  ratio     thesis, sim / theory  agreement
============  ======  =====  =======  ==================  ===========  ========  ====================  =========
A             tt 27   hard   200      67.44 +- 3.38       64.37 kT/C   1.048     64.3 / 64.3           within
A             tt 27   soft   200      15.78 +- 0.79       45.52 kT/2C  0.347     51.3 / 45.5           miss
B             tt 27   hard   1000     63.33 +- 1.42       64.37 kT/C   0.984     64.3 / 64.3           within
B             tt 27   soft   1000     15.47 +- 0.35       45.52 kT/2C  0.340     51.3 / 45.5           miss
B             ss 85   hard   1000     71.15 +- 1.59       70.32 kT/C   1.012     64.3 / 64.3           within
B             ss 85   soft   1000     16.31 +- 0.36       49.72 kT/2C  0.328     51.3 / 45.5           miss
B             ff -40  hard   1000     57.86 +- 1.29       56.74 kT/C   1.020     64.3 / 64.3           within
B             ff -40  soft   1000     13.21 +- 0.30       40.12 kT/2C  0.329     51.3 / 45.5           miss
============  ======  =====  =======  ==================  ===========  ========  ====================  =========

The runs were made on 2026-12-23 (the machine's date) with ngspice-45:

===  =========================================================================================
run  command
===  =========================================================================================
A    ``make ktc``, that is ``mika-sizer ktc --corners tt --cycles 200 --seed 11 -o build/ktc``
B    ``mika-sizer ktc --corners tt,ss,ff --cycles 1000 -o /tmp/ktc_helper/corners``
===  =========================================================================================

The sized sources were:

======  =================  ========  ========  ==========  ==============
corner  density (nV/rtHz)  R (ohm)   RC (ns)   step (ps)   amplitude (uV)
======  =================  ========  ========  ==========  ==============
tt 27   6.085              2233      2.233     89          456.1
ss 85   7.183              2609      2.609     104         498.1
ff -40  5.022              1958      1.958     78          402.1
======  =================  ========  ========  ==========  ==============

Hard reset agrees with kT/C at every corner, within one standard error plus 5 %. One run of ``test_hard_reset_gives_ktc`` on the same day gave 66.15 +- 2.70 uV over 300 samples against 64.37 uV, inside its bound of 5.92 uV. The ``.noise`` integral of the
closed switch up to 100 GHz gives 65.03 uV at tt, which is kT/C for the same switch in the small-signal analysis.

Soft reset is a listed miss at every corner, with about a third of kT/2C. The ``trnoise`` source has the fixed density
of the closed switch, while the noise of a soft reset comes from the shot noise of a current that falls as the
capacitor charges. As the switch's transconductance falls with time t, the sampled variance of a fixed series source
keeps falling as about 2RC/t instead of settling at kT/2C, so the figure depends on the 40 RC reset time and not on
the physics of soft reset. A source that follows the switch's current would be needed to reproduce the thesis's
51.3 uV.

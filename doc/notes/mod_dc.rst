mod_dc bench
============

mod_dc is a command bench (``python3 -m measure.mod_dc``) that runs once for each corner and DC
input. It simulates the whole modulator, then OTA1 and OTA2 in their own integrators, and then
runs the behavioural model on the gains it found, so that the model and the transistors are
compared on the same mean code. Every simulation goes through ``measure/ngspice.py`` with the
corner's header and the cells of the bench, and any ngspice error, missing figure, missing or
garbled record or failed model run stops the bench with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``idd_ma``
     - mean supply current over the 128 averaged cycles (DWA core not counted)
   * - ``mean_code``, ``mean_err_pct``
     - mean of the 128 codes after 10 settling cycles, and its error against vin in % FS
   * - ``ota1_gain_mid_db``, ``ota1_gain_least_db``
     - A(y1) at y1 = 0 and its least value over -0.3 to 0.3 V
   * - ``ota2_gain_mid_db``, ``ota2_gain_least_db``
     - A(y2) at y2 = 0 and its least value over -0.4 to 0.4 V
   * - ``model_mean_v``, ``model_mean_v_high``
     - the model's mean level with each of its two threshold sets
   * - ``transistor_mean_v``
     - the mean level of the transistor codes, (mean_code - 3.5) x 0.1 V
   * - ``model_gap_pct``
     - \|model mean level - transistor mean level\| / 0.8 V x 100, the larger over both sets

Steps of a run
--------------

1. ``benches/mod_dc.sp`` with ``benches/dc_record.sp``, the same deck that was the plain bench.
   The runner includes ``spice/dwa_cosim.sp`` as a copy in the run folder with ``$ROOT`` filled
   in, because ngspice expands no ``$ROOT`` and d_cosim hands its library path to dlopen. The
   library is the ``build/dwa_cosim.so`` that ``make build`` writes.
2. ``benches/gain_y1.sp`` and ``benches/gain_y2.sp``, below.
3. ``blocks_dc.txt`` in the run folder holds the two gain curves and the thresholds at their taps
   (0, +-100, +-200 and +-300 mV for both sets, because the ladder is an equal string). Then
   ``python3 -m model mean_code blocks_dc.txt --vin V --settle 10`` runs the loop from rest for
   the same 10 and 128 cycles. ``mean_code`` reads only the gain curves and thresholds, and the
   stages settle completely.

In the ideal loop the first flash's threshold errors move a DC mean code by less than 0.01% FS,
and the bench prints this as a note. ``test_threshold_errors_leave_the_dc_mean`` shows it for
outer thresholds 29 mV off in either direction and for 15 mV random offsets at -0.2, 0 and +0.2 V,
where the mean level did not move at all.

Gain decks
----------

Each deck holds its OTA in the integrator as in the modulator, with the DAC at k = 4 against an
input of +50 mV so that the output stays near zero. A transient from reset settles the loop with
the clock running. Then the clock and reset sources hold phase 2 out of reset, and the summing
nodes and the CMFB line, which touch only capacitors and gates in that phase, are held through
servos that put the output at a set differential value and its common mode at the settled one.
The deck fails when the output common mode is more than 10 mV from vcm, when the summing nodes
are more than 10 mV from vcmi, or when the held point lies more than 10 mV from the settled one.
A DC sweep of the set value then records the output y and the summing-node difference vid, and
``measure/gain.py`` takes A = -dy/dvid at the midpoints of the sweep, in dB.

.. list-table::
   :header-rows: 1

   * - deck
     - fixture
     - cycles
     - sweep
   * - ``gain_y1.sp``
     - ``benches/int1_fixture.inc`` (integrator 2 in reset as load)
     - 9, reset for 2
     - y1 from -0.35 to 0.35 V in 50 mV steps
   * - ``gain_y2.sp``
     - its own, y1 from ideal sources through 250 ohm, 140 fF of flash load
     - 14, reset for 1
     - y2 from -0.45 to 0.45 V in 50 mV steps

The sweep runs at reltol 1e-5 and vntol 1 nV, because neighbouring points differ by only about
40 uV in vid. The gain reader fails when the output does not rise along the sweep, when the gain
is not positive anywhere (positive feedback), or when the midpoints do not reach the span the
model needs (0.3 V on y1, 0.4 V on y2). The transients run at the configuration's reltol of 1e-3.
int1_loop keeps 1e-4, which takes twice the iterations, and found the settled common mode 5 mV
apart between the two. In scratch runs at tt, A(y1) agreed within 0.1 dB at every point between
the two settings.

The model bench can call both decks through the runner as well. Each prints ``cm_err_mv``,
``sum_err_mv``, ``hold_shift_mv`` and ``points`` and writes ``gain_y1.dat`` or ``gain_y2.dat`` in
the run folder.

Settling before the averaged codes
----------------------------------

mod_dc used to wait 32 cycles before its 128 averaged ones. Start-up takes at most 7 cycles
(startup bench, ss_cold), so mod_dc now waits 10. ``benches/mod_dc.sp`` and
``benches/mod_overload.sp`` each set ``settle``, ``benches/dc_record.sp`` writes it and the
averaged count into ``codes.dat``, and the measurement takes both from there. mod_overload keeps
its 32 cycles after the overload.

Results
-------

Each run is ``taskset -c CORE signoff sim signoff/gazrel.toml mod_dc --corner CORNER --at vin=V
--out build/s/NAME``, timed with ``/usr/bin/time``, while the CI run of another checkout loaded
the other cores. The CPU time is user plus system of the whole command.

.. list-table::
   :header-rows: 1

   * - corner, vin
     - commit
     - mean code
     - mean_err_pct
     - model_gap_pct
     - idd_ma
     - A(y1) mid, least (dB)
     - A(y2) mid, least (dB)
     - CPU s
   * - tt, 0
     - 4b7f767
     - 3.4922
     - 0.0977
     - 0.0977
     - 0.9501
     - 64.83, 63.93
     - 67.30, 61.02
     - 539
   * - tt, -0.2
     - c8f3e0f
     - 1.5000
     - 0
     - 0
     - 0.9499
     - 64.83, 63.93
     - 67.30, 61.02
     - 433

In the tt run at -0.2 V the transient took 381.6 CPU-seconds and the two gain sweeps 48.6. The
model's mean level at 0 V is exactly 0 and the transistors' -0.78 mV, one code in 128, which is
all of the gap.

CPU time
--------

The transient now covers 141.5 cycles in place of 163.5. At the 2.70 s a cycle of the tt run at
-0.2 V, the 22 cycles saved take 59 s, against 48.6 s for the gain sweeps and about 2 s for the
model and Python, so a mod_dc run costs about 9 s less than the plain deck did, or 2%. This is an
estimate from one loaded run, and the margin is small. The gain sweeps alone took 27 s to 29 s
(gain_y1) and 13 s to 15 s (gain_y2) at tt and ss_cold in scratch runs, most of it in the
transient that settles the common-mode loop.

Failures on the way
-------------------

The d_cosim library did not load in the first composed deck. ngspice printed "Cannot open shared
library $ROOT/build/dwa_cosim.so", went on, and exited with 0, so the runner saw no error. The
runner now fills in ``$ROOT`` as described above and fails on that message and on "failed to
load".

The first operating point of gain_y2 took about 4000 Newton iterations (6 s) in failed gmin
stepping before source stepping found it, and a first attempt that started in phase 2 out of
reset settled from a far worse point. Both decks now start in phase 1 and in reset, with
``gminsteps=0`` for the first point only (282 iterations), and the CMFB line of the OTA under test
tied to its replica gate through a path that decays within 1 ps, as in int1_loop. The same path
was at first left on in the held point and the sweep, where time is zero, and the sweep stopped
with "Timestep too small". A switch (vst) now turns it off.

The held operating point failed at reltol 1e-6 and abstol 1e-15. The tight tolerances now apply
to the sweep alone, at reltol 1e-5 and vntol 1 nV.

gain_y2 first fed its references through 10 ohm and 1 nH without the decoupling of the top level.
The lines rang after every DAC edge and the transient took 290 accepted points a cycle, 2436 of
them shorter than 10 ps. With 10 ohm alone it takes about 130.

With 9 cycles gain_y2 held the output common mode 14.1 mV from vcm at ss_cold, because the
common mode was still rising from 0.37 V after reset. A 24-cycle run settled at 8.5 mV from vcm
by cycle 14, so the deck runs 14 cycles. At ss_cold that leaves 9.0 mV against the 10 mV check,
like int2_loop (7.2 mV at ss_cold).

Not run
-------

mod_dc ran at tt at -0.2, 0 and +0.2 V and at ss_cold at 0 V only. ss_hot and ff_cold, and ss_cold
at -0.2 and +0.2 V, were not run. ``make typ`` and ``make corners`` were not run, and
``mk/typ.toml`` and ``mk/corners.toml`` carry the same command bench.

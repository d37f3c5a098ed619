Model bench
===========

The model bench simulates the blocks of the modulator at one corner, writes their figures to a
block-figures file and runs the behavioural model on it. It is the command bench ``model`` in
``signoff/gazrel.toml`` (``python3 -m measure.model_bench``), and it feeds the rows ``sndr``,
``sndr_stretch``, ``thermal_noise`` and ``threshold_error``. You run it at one corner with
``make model CORNER=ss_hot``, which prints ``sndr_db``, ``settling_dbfs`` and ``thermal_dbfs``, or
with ``signoff sim signoff/gazrel.toml model --corner tt --out build/s/model_tt``.

Each block run is a plain body deck in ``benches/``, composed with the corner's header and cells
by ``measure/ngspice.py`` and run in the corner's folder, where the bench also writes
``blocks.txt``. The bench exits with 1 when a run fails, when a figure is missing, or when a held
point or a common mode is off.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - block figures
   * - integrator 1
     - ``model_int1.sp``
     - ``ota1_slew_v_per_us``, ``ota1_ugf_mhz``, ``int1_ron_cs_ns``, ``int1_sample_tau_ns``
   * - kT/C estimate
     - ``model_noise.sp``
     - ``thermal_v2``
   * - integrator 2
     - ``model_int2.sp``
     - ``ota2_slew_v_per_us``, ``ota2_ugf_mhz``, ``int2_ron_cs_ns``, ``int2_sample_tau_ns``
   * - flash, one operating-point run and one run a comparator
     - ``model_flash.sp``
     - ``thresholds_low_mv``, ``thresholds_mid_mv``, ``thresholds_high_mv``
   * - A(y1), A(y2)
     - ``gain_y1.sp``, ``gain_y2.sp`` of the mod_dc bench, read by ``measure/gain.py``
     - ``ota1_gain_y1_v``, ``ota1_gain_db``, ``ota2_gain_y2_v``, ``ota2_gain_db``

The gain decks and their reader come from the mod_dc bench, which runs the same decks. Until they
were merged, the bench took the gain curves from a typed-in block file, and the runs of that time
are marked below.

Integrators
-----------

``model_int1.sp`` includes ``benches/int1_fixture.inc``, the fragment that int1_loop also holds
(supply, bias, references, input network, clock, DAC drivers, integrator 1 and integrator 2 in
reset as its load). After two cycles of reset the sequence rests at y1 = 0 (k = 4, u = +50 mV),
then drives u - v = +0.65 V in cycle 5 and -0.65 V in cycle 6, rests again in cycles 7 to 16,
and stops after phase 1 of cycle 17. The held analyses start from cycle 16 (phase 2) and cycle 17
(phase 1). ``gain_y1.sp`` settles for 16 cycles at int1_loop's reltol of 1e-4 before its sweep.
``model_int2.sp`` drives integrator 2 as int2_loop does, with y1 at +50 mV through 250 ohm a side,
and steps y2 by -0.2 V, +0.4 V, -0.4 V and +0.2 V in cycles 7 to 10, then rests until cycle 13.
Integrator 2's output common mode needs about 12 cycles from reset, so its sequence is the
longer.

The slew rate is the steepest slope of y1 (or y2) in each large step, taken from the turn of the
output on, and the lower of the rising and the falling step. At the start of phase 2 the bottom
plates move their charge through Ci before the OTA responds, and the output first kicks against
the step (by 0.28 V in integrator 1 at tt) before it slews. A 10% to 50% crossing time caught that
kick and gave 78 V/us for OTA1 at tt, which the first version of the deck reported.

The loop unity-gain frequency is taken by Tian's method in the held phase 2, as in int1_loop and
int2_loop, with the same probes. Both decks run a transient to steady state, hold the summing
nodes and the CMFB line through 1 GH bench inductors with the DC servos of the loop benches, and
fail when the held output common mode is more than 10 mV from vcm or a summing node more than
10 mV from its settled value or from vcmi.

The switch time constants come from the channel conductance (``gds``) of the switch devices 200 ps
before the last p1e and p2e fall, at rest. The integration phase counts the top-plate switch on
all seven units and one unit's reference switch on its own unit, with the worse of the vrefp and
vrefn switch and the worse side. The sampling phase counts the top-plate switch to vcmi and one
boosted input switch. The unit capacitance is measured at the corner from a 1 V/us ramp on one
unit. Note that ``gds`` is read by device name, which a drawn netlist renames.

Thermal noise estimate
----------------------

ngspice has no periodic noise analysis, so ``thermal_v2`` is an estimate. ``model_noise.sp``
holds integrator 1 in phase 1 and in phase 2 at the settled values that ``model_int1`` printed
(the boosted gates are held too in phase 1), and runs ``.noise`` on the voltage across the
sampling capacitors (the mean of the seven bottom plates less the top plate, P side less N side),
integrated from 1 kHz to 100 GHz. Each phase leaves that noise sampled on Cs1 once a cycle, white
over the Nyquist band after sampling, so 1/OSR of it falls in the band, and a voltage across Cs1
adds to u directly::

    thermal_v2 = (noise_phase1 + noise_phase2) / 16

The phase 1 figure includes the 250 ohm source, and the phase 2 figure OTA1's noise. Integrator 2
and the references are left out. At tt the phase 1 noise, 1.59e-8 V^2, is 2kT/Cs1 for
Cs1 = 525 fF. The deck runs on the sparse solver (``.option sparse``), because KLU breaks
``.noise``.

Flash thresholds
----------------

``model_flash.sp`` drives the flash with OTA2 in hold through Ci2 alone, as comp_offset does,
without mismatch. Bench servos behind 1 GH set y2 and its common mode. The trip point of each
comparator is bisected in 7 steps over +-40 mV around its nominal tap, at y2 common modes of
vcm - 10 mV, vcm and vcm + 10 mV (``low``, ``mid`` and ``high``). Each step is a transient that
stops 0.8 ns after the comparator clock edge with steps of at most 50 ps. A trip point outside the
window moves the window by 80 mV, up to twice, so that an error beyond 40 mV is measured and not
clipped. The servo of y2's common mode has a gain of 2, so before its bisection each level takes
one operating point at the comparator's nominal tap and moves the servo's level against the
common-mode error that it reads. The bench checks that each run held y2's common mode within
2 mV of its level.

The three sets of trip points go to the block file, and ``threshold_error`` is the largest
distance of any trip point from its actual tap difference over the three.

Each comparator runs in its own ngspice process from an operating point that a first run writes
at its nominal tap (``wrnodev``, turned into ``.nodeset`` lines). From a cold start every
operating point took dynamic gmin stepping, about 400 Newton iterations against 170 for the
transient after it, and the 147 runs took 98 CPU-seconds in one process. With the nodesets an
operating point takes 4 to 10 iterations.

Model figures
-------------

``python3 -m model figures`` now runs the three simulated threshold sets and the nominal one, and
gates ``sndr_db`` on the worst of the three (``sndr_thresholds_low_db``, ``_mid_db``, ``_high_db``
are printed beside it). Beside the figures that ``figures`` already printed, the model runs
mod_sine's own record (1024 samples, tone bin 7, 16 cycles after reset, with the tone's phase at
the first strobe) on the gated set, without thermal noise, for 20 fixed seeds of 1e-12 V^2 dither,
and prints the 10th and 90th percentiles of the SNDR (``band_sndr_p10_db``, ``band_sndr_p90_db``),
of the third harmonic (``band_hd3_p10_dbc``, ``band_hd3_p90_dbc``) and of the share of codes 0 and
7 (``band_outer_share_p10``, ``band_outer_share_p90``). The bench also prints
``threshold_error``, the block figures and both noise powers.

Integrator 1 fixture
--------------------

``benches/int1_fixture.inc`` was cut from int1_loop, which now includes it, and ``gain_y1.sp``
includes it as well. On commit 12b0fda and after the move (commit 5eb1705),
``signoff sim signoff/gazrel.toml int1_loop --corner tt`` gave pm_deg 87.573 and 87.572,
hold_pm_deg 72.892 and 72.901, ugf_mhz 351.86 in both and cm_err_mv 6.698 and 6.629, in 123 and
136 CPU-seconds. The order of elements and nodes changed and nothing else, so the differences
are the scatter of reltol 1e-4. The int1_loop note gives every figure.

Results
-------

The table gives the bench at the four corners with the precharged latch drains. The figures at
tt, ss_cold and ss_hot come from the CI run of ``.ci/run`` on a clean clone of b5bbac2, and those
at ff_cold, where that run stopped in a flash run (see the failures below), from
``signoff sim signoff/gazrel.toml model --corner ff_cold --out build/s/r_ff_cold`` with the
shorter flash steps, which gave the same figures as the CI run at the other three corners. The CPU
time is the sum of the block runs that the bench prints. The later runs took 35% to 80% more on
the same deck, so the machine's speed varies.

=========  ========  ===============  =============  ===========  ========
corner     sndr_db   threshold_error  offset15 p10   thermal      CPU s
=========  ========  ===============  =============  ===========  ========
tt         63.01     1.78 mV          58.90 dB       -74.0 dBFS   197
ss_cold    62.76     1.73 mV          58.64 dB       -75.5 dBFS   224
ss_hot     60.27     2.26 mV          56.51 dB       -73.6 dBFS   213
ff_cold    63.04     1.30 mV          58.65 dB       -74.2 dBFS   305
=========  ========  ===============  =============  ===========  ========

The model's band for mod_sine at tt is 62.44 dB to 65.82 dB of SNDR, -78.9 dBc to -70.3 dBc of
third harmonic and 0.125 to 0.144 of codes 0 and 7 (0.140 to 0.151 in the ideal loop). mod_sine in
the same CI run gave 62.82 dB, -77.7 dBc and 0.141, each inside the band. Every corner takes more
than the 3 CPU-minutes of the plan, because ``model_int1`` and ``gain_y1`` run at int1_loop's
tolerances for as many cycles as integrator 1's common mode needs (see the failures below).

Planted fault
-------------

``tests/faults/ladder_unit_length.patch`` types the lowest two-unit body of the ladder as
158.7 um in place of 15.87 um, a slip of the decimal point that a designer can make, in a cell
that stays schematic once integrator 1 is drawn inside the modulator. The string then has 32
units in place of 14, the outer thresholds widen and the inner ones shrink, and the taps sit
about 0.1 V above vcm. The faults check of ``signoff/gazrel.toml`` applies it to a copy and
expects ``sndr`` to fail. At tt the patched copy gave the trip points -328.4, -96.6, -48.4, -0.3,
48.4, 96.6 and 328.4 mV at vcm, ``sndr_db`` 53.78 dB and ``threshold_error`` 10.75 mV
(``signoff sim signoff/gazrel.toml model --corner tt`` on a copy of commit 6660120 with the
patch, run ``build/s/fault_tt``), against 62.93 dB and 1.15 mV without it (run ``build/s/m4_tt``), both before the latch drains were precharged.

Failures
--------

Slew rate from crossing times
  The first deck took the slew rate from the 10% and 50% crossings of the step and gave
  78 V/us for OTA1 at tt. The 10% crossing fell on the feedforward kick at the start of phase 2,
  not on the ramp. A dump of y1 showed the kick to -0.28 V, a ramp near 330 V/us and a 36%
  overshoot. The decks now take the steepest slope after the turn.

Common-mode levels not applied
  ``if $level eq low`` in the flash deck compared the word with a vector named ``low`` where
  one existed and was false otherwise, so the low and mid runs both ran at vcm. The bench's check
  of y2's common mode caught it. The deck now loops over numbers and names the level from them.

Body-deck defaults over the bench's parameters
  ``measure/ngspice.py`` writes the bench's ``.param`` lines ahead of the body deck, and a
  ``.param`` of the same name in the body wins. The noise deck first held its defaults in place
  of the settled values. It now has no defaults, so a missing value is an ngspice error.

.noise
  ``onoise_total`` is an rms voltage and is squared, and ``noise`` aborts unless its input
  source has an AC value.

Outer threshold beyond the window
  At vcm - 10 mV comparator 1 (and 7) trips 46.8 mV beyond its tap at tt, outside the +-40 mV
  window, and the first flash deck failed the corner. The window now moves, as described above.

Held common mode at ss_cold and ff_cold
  Integrator 1's output common mode comes within a millivolt of the 10 mV check at both cold
  corners, and the bench stopped there. At ss_cold the steps of ``model_int1`` leave it about
  35 mV low, and after 6 cycles of rest the noise run held phase 1 at 10.37 mV (7.04 mV in
  phase 2). The same deck at reltol 1e-4 gave 13.9 mV in phase 1. At ff_cold ``gain_y1`` held
  11.81 mV after its 9 cycles at reltol 1e-3, and 11.26 mV at 1e-4. On scratch copies of that
  deck at ff_cold, 12, 16 and 24 cycles gave 10.69 mV, 10.30 mV and 10.47 mV at reltol 1e-3, and
  16 and 24 cycles gave 9.65 mV and 9.61 mV at 1e-4, against 9.72 mV in int1_loop, which settles
  24 cycles at 1e-4. With 10 cycles of rest at reltol 1e-3, ``model_int1`` held 3.0 mV and 6.1 mV
  at ss_cold but 10.02 mV at ff_cold. Both decks now run at int1_loop's tolerances, ``model_int1``
  with 10 cycles of rest and ``gain_y1`` with 16 cycles of settling. The noise run then holds
  5.15 mV and 9.82 mV (phases 2 and 1) at ss_cold and 9.54 mV and 9.22 mV at ff_cold
  (``build/s/m4_ss_cold``, ``build/s/m4_ff_cold`` on commit 6660120). This costs about 40 and 35
  CPU-seconds more a corner. Integrator 1's common mode is within 0.5 mV of the check at both
  cold corners, which the CMFB work on the drawn block is to widen.

First operating point of gain_y1 at reltol 1e-4
  ``gain_y1`` started its transient with source stepping alone (``gminsteps=0``), because at
  reltol 1e-3 gmin stepping had failed first and cost thousands of iterations. At 1e-4 source
  stepping ended in NaN at ss_cold ("trouble with node ibias"). With gmin stepping left on, scratch
  copies of the deck found the point at every corner and took 56 to 64 CPU-seconds, with held
  common modes of 6.66, 3.44, 4.77 and 9.65 mV at tt, ss_cold, ss_hot and ff_cold.

Timestep too small in a flash run at ff_cold
  In the CI run on b5bbac2, after the latch drains were precharged, the run of comparator 4 at
  ff_cold stopped with "timestep too small" 0.38 ns into the third bisection step at vcm, and
  again at the same instant when the step ran again to 3 ns, so the bench gave no figure at that
  corner. On a copy of that deck, the same steps with a largest step of 20 ps in the first run,
  or of 10 ps in the second, decided every step, at 8.3 CPU-seconds against 7.4 for the deck that
  stopped (``build/try/f4``). Both runs now take steps of at most 20 ps. With 10 ps in the second
  run, the CI run on 7b18c89 spent 24 CPU-seconds on a comparator at ss_hot, where many steps run
  again, and signoff stopped the bench at its 8-minute limit after its last block run; the limit
  is now 15 minutes.

y2 common mode off its level after the OTA2 replica change
  After OTA2's replica sink was widened by 1.5% (commit f36a4a5), the cmfb line that holds y2 at
  a level sits 4.5 mV above vbcm at tt, and the servo's gain of 2 left 2.28 mV of common-mode
  error, beyond the bench's 2 mV check, so the CI run on f36a4a5 got no figure at tt and at one
  other corner that the printed part of its log does not name. On a copy of the comparator-1
  deck at tt a gain of 50 took 6.6 CPU-seconds for an operating point against 1.0, and
  unclamped, found a second solution with the cmfb line volts below ground. Each level now
  moves the servo's level by the error of one operating point at the nominal tap. The held common
  modes are then within 0.021 mV of their levels at every corner, and the four corners gave
  threshold_error 1.78, 1.73, 2.26 and 1.30 mV, as in the table above, and sndr_db 62.84,
  62.99, 61.49 and 62.89 dB at tt, ss_cold, ss_hot and ff_cold
  (``signoff sim signoff/gazrel.toml model --corner CORNER``, run ``build/s/model_CORNER`` and,
  for tt, ``build/signoff/gazrel.sim.model``), 3.9 CPU-minutes at tt.

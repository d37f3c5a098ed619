CPU time of the whole modulator
===============================

A whole-modulator cycle at tt costs about 1.8 s of CPU with 481 MOSFETs, against a budget of
1.3 s and 400 MOSFETs. Both budgets are still missed, and the device budget note gives the rest
of the device cut. The figures below are user times of one ngspice process with one thread,
while other simulations shared the machine (load average 3 to 6), so times vary by about 20%.
The Newton iteration count is the steadier guide, because nearly all the time goes into the PSP
evaluations (40 s of 45 s in one run of the first deck below), at 5 us to 7 us per device and
iteration.

Devices
-------

============  =======  ==========================================================
block         MOSFETs  note
============  =======  ==========================================================
int1          104      66 switches, 26 OTA1, 12 CMFB
int2          104      66 switches, 26 OTA2, 12 CMFB
comparator    7 x 21
dacdrv        70       precharged gates, 10 devices an element
clkgen        50
bias          6
total         481      counted in the netlists of ``signoff sim ... mod_dc``
============  =======  ==========================================================

Solver settings of the modulator decks
--------------------------------------

Every modulator deck (mod_dc, mod_overload, mod_sine, startup) runs with the configuration's
``reltol=1e-3 method=gear klu rshunt=1e12 itl4=30`` and sets the following itself.

- ``.tran 0.2n {tend} 0 {tmax}`` with ``tmax = 1n`` from ``benches/modulator_sources.sp``.
  Without the fourth field, ngspice caps the step at the 0.2 ns print step, which forced at
  least 45 points in the quiet parts of each cycle.
- ``set xtrtol=7`` before ``run``. ngspice lowers the truncation-error factor trtol from its
  default of 7 to 1 for the whole circuit as soon as the deck holds an XSPICE device, and says
  so with "Reducing trtol to 1 for xspice 'A' devices". The analog-only benches run at 7, and
  reltol stays at 1e-3. Note that this is looser step control than the decks had before, and
  that the agreement below is the evidence for it.
- The DWA bridges carry real delays. The input bridge takes 0.1 ns and the d_cosim core
  0.35 ns, which together make the 0.45 ns clock-to-output of the register, and the sel paths
  add 2.55 ns for the 3.0 ns of the logic. Before, 1 ps delays put extra time points a
  picosecond apart after every bridge event, and each restarted the step from 1 ps.

Timing of 8 cycles
------------------

Each 8-cycle deck is the ``run.sp`` and ``cells.spice`` that ``signoff sim signoff/gazrel.toml
mod_dc --corner tt --at vin=0`` wrote, with ``.tran`` cut to 8 cycles (3 in reset, 5 running)
and ``rusage all`` after the run, timed with plain ``ngspice -b``.

==================================================  =======  ======  ========  ========  ==========
deck                                                MOSFETs  time s  accepted  rejected  iterations
==================================================  =======  ======  ========  ========  ==========
present decks                                       495      28.6    2701      1032      12405
tmax 1 ns alone                                     495      36.0    2575      1080      12341
xtrtol 7 alone                                      495      22.8    1540      375       7072
tmax 1 ns and xtrtol 7                              495      21.6    1306      400       6561
and the bridge delays                               495      15.8    1248      398       6478
and precharged dacdrv, latch without NMOS keepers   467      14.0    1192      386       6039
and 20 pF on vcm                                    467      12.5    1131      347       5757
and the NMOS keepers back (final)                   481      13.7    1168      349       5938
==================================================  =======  ======  ========  ========  ==========

The first deck took 47.1 s and 36.8 s in two earlier runs with the same counts, which shows the
spread from the machine load. The rows from the second to the fourth ran on a hand-edited copy
of the first deck, the others on decks that signoff wrote or on copies with one change. A run
with ``itl4=10`` in place of 30 gave exactly the same counts, so no time point needs more than
10 iterations and the rejected points are all truncation-error rejections. A largest step of
2 ns saved nothing over 1 ns. The latch without its NMOS keepers was dropped again after a
mod_sine run stopped with "timestep too small" (see the note on that failure).

comp_offset (``signoff sim signoff/gazrel.toml comp_offset --corner tt --samples 30``) gave
8.14 mV and 10.58 mV for comparators 4 and 7 on the final netlist, as in the last CI run. Without
mismatch, the trip point of comparator 7 sat 28.9 mV beyond its taps with the NMOS keepers and
28.1 mV without them (kickback, 0.4 mV bisection step), and comparator 4 within 0.6 mV.

With 5 pF, vcm rang by about 1 mV after each phase edge through its 1 nH bond wire, which is
underdamped at 14 ohm against 10 ohm. Its decoupling is now 20 pF like the references.

Where the time points go
------------------------

Two of the 8-cycle runs (the present decks and the row with 467 MOSFETs) also wrote every
accepted time point with the clock, phase, comparator, sel and dout waveforms. The table splits
the accepted points of the 5 running cycles by their place in the cycle.

===========================================  ======  ===
window of the cycle                          before  now
===========================================  ======  ===
0 to 3.5 ns: clock falls, phase 2 ends,      174     81
flash fires, phase 1 begins
3.5 to 7.8 ns: DWA sel edges                 34      14
7.8 to 11.3 ns: clock rises, phase 1 ends,   132     62
phase 2 begins
11.3 to 15.6 ns: rest of phase 2             22      6
total a cycle                                361     164
===========================================  ======  ===

Each sel edge took about 15 accepted points within 0.3 ns before and about 4 now, and each dout
edge 14 before and 7 now. Before, 745 of the 2700 steps were shorter than 10 ps, now 52 of
1190. The two clock edges now hold 88% of the points. There the integrator switches, OTA
settling, clock generator and flash set the step (10 ps to 40 ps over about 3 ns after each
edge), so further savings must come from fewer devices or fewer edges in those blocks.

Accuracy
--------

The whole mod_dc bench ran at tt at each input with the present decks and with the final ones
(``signoff sim signoff/gazrel.toml mod_dc --corner tt --at vin=V``, commits 9a29f25 and c3eddfe).

========  =========  =========  ========  ========  ===========  ======
vin V     mean code  mean code  idd mA    idd mA    CPU s        CPU s
          before     now        before    now       before       now
========  =========  =========  ========  ========  ===========  ======
-0.2      1.5000     1.5000     0.9592    0.9591    716          291
0         3.5078     3.4922     0.9595    0.9595    729 (wall)   288
+0.2      5.5000     5.5078     0.9591    0.9587    584          279
========  =========  =========  ========  ========  ===========  ======

One code in 128 is 0.098% FS, so the mean code resolves no finer than the 0.1% FS allowed for the
change. At +0.2 V the two decks differ by one code (0.098% FS). At vin = 0 they differ by two
codes (0.195% FS), with errors of equal size and opposite sign against the ideal 3.5, which misses
the 0.1% FS asked of the change. Any change of the numerics gives a different code sequence,
and the mean of the 152 codes from cycle 8 on was 3.487 before and 3.507 now. The run with the
467-device netlist and 5 pF on vcm gave 1.5000, 3.5000 and 5.5078. The supply current agrees
within 0.1%.

A run covers 163.5 cycles, so the final decks cost 1.70 s to 1.78 s a cycle (1.75 s on average), against 3.6 s to 4.5 s
before.

Bench lengths and CI
--------------------

Each bench watches only what its row needs. mod_dc and mod_overload average 128 codes after 32
cycles of settling, mod_overload after 32 cycles at each end of the range as its row states, and
startup now watches 40 cycles, 8 past its 32-cycle limit.

=============  ============  ====  =============  =======  ====================================
bench          cycles a run  runs  CPU min at tt  minutes  run at tt
=============  ============  ====  =============  =======  ====================================
mod_dc         163.5         12    59             20       as above
mod_overload   227.5         4     27             25       384 s, 0.00% FS (467 MOSFETs)
startup        2 x 56        4     13             15       172 s, 6 cycles (467 MOSFETs)
mod_sine       1043.5        1     42             75       2510 s, 59.81 dB, xtrtol 3
=============  ============  ====  =============  =======  ====================================

The CPU minutes take 1.8 s a cycle at every corner, which only the tt runs confirm. With the
partial benches (about 45 CPU minutes), a whole sign-off run then needs about 186 CPU minutes,
against the 150 that a 120-minute CI run on 2 cores allows. Each limit in ``minutes`` is about
twice the time at tt, for a loaded machine and the slow corners. ``make typ`` runs mod_dc at
vin = 0 and mod_sine, about 47 minutes together. mod_sine runs with ``xtrtol=3``, because at 7 it
stopped with "timestep too small" (see the note on that failure).

After the corner repairs
------------------------

The bootstrapped input switches of both integrators, the reset switch of the CMFB line and the
static DAC drivers (the precharged ones were dropped, see the device budget note) bring the
modulator to 512 MOSFETs, counted in the subcircuits of ``spice/``. The cost of a cycle grows
with the device count, so about 1.9 s a cycle is expected at tt; the CI run recorded in
``doc/signoff_runs.rst`` gives the measured CPU-minutes and wall time.

The CI run on commit 8b7c17f (512 MOSFETs) took 72.3 minutes of wall time and 237 CPU-minutes
on 8 cores, with mod_sine the longest single run at about 50 CPU-minutes; it gave 58.36 dB.
This is over the 150 CPU-minutes that a 2-core CI machine allows, so ``cpu_budget`` stays pending.

CPU time of the whole modulator
===============================

A whole-modulator cycle costs 1.9 s to 2.3 s of CPU with 512 MOSFETs, and the same within the
spread with the 514 of the present netlist, against a budget of 1.3 s and 400 MOSFETs. Both
budgets are still missed. The device budget note gives the count of each block. The figures below
are user times of one ngspice process with one thread, while other simulations shared the
machine, so times vary by about 20%. The Newton iteration count is the steadier guide, because
nearly all the time goes into the PSP evaluations (40 s of 45 s in one run of the first deck
below), at 4 us to 7 us per device and iteration.

The sections up to "After the corner repairs" record the work on the 481-device netlist.

CPU of each bench in CI
-----------------------

The table gives the CPU time (user plus system) of every ngspice run of a whole ``.ci/run``,
summed for each bench. The run is a fresh clone of bd51352 (the sources before the model bench,
the new flash and mod_dc's block runs) with an empty HOME, pinned to 5 of the 8 cores while other
simulations used the other 3, timed with ``/usr/bin/time`` around ``.ci/run`` and around every
ngspice run. It took 248.4 CPU-minutes (14858 s user, 45 s system) and 69.1 minutes of wall time,
with SIGNOFF OPEN on ``signoff/gazrel.toml`` and SIGNOFF PASS on ``signoff/int1.toml``. The same
sources took 219 CPU-minutes and 51.9 minutes on 8 quiet cores, so the load here costs about 13%.
Each mod_dc run took 415 s to 510 s here, against 290 s to 380 s on quiet cores.

=======================================  ====  ======  =======  ======  =======  =======
bench                                    runs  tt      ss_cold  ss_hot  ff_cold  CPU min
=======================================  ====  ======  =======  ======  =======  =======
mod_dc, 3 inputs                         12    24.9    24.2     23.4    22.6     95.1
mod_sine                                 1     49.0                              49.0
mod_overload                             4     11.4    11.1     10.5    11.8     44.8
startup, 2 starts                        4     4.3     4.1      4.2     4.5      17.1
comp_offset, comp 4 and 7, 30 samples    60    11.4                              11.4
int1_loop                                4     1.8     1.7      1.8     2.0      7.2
int1_step                                4     1.2     1.2      1.0     1.1      4.5
int2_loop                                4     1.2     1.2      1.0     1.2      4.5
clkgen_timing, 3 duties                  12    0.3     0.2      0.3     0.2      1.0
fault clkgen_no_replica (clock_gap)      12                                      1.0
int1_step on the drawn block (int1)      4     2.2     2.1      2.1     2.0      8.5
all ngspice runs                                                                 244.1
the rest of ``.ci/run``                                                          4.3
=======================================  ====  ======  =======  ======  =======  =======

The rest is the package installation, the Python environment, the DWA library and its Icarus
benches, the routed DWA flow, the unit tests, and DRC, LVS and extraction of integrator 1. The
four whole-modulator benches take 206 of the 248 CPU-minutes, so only a cheaper cycle or fewer
whole-modulator cycles can pay for what the model bench, mod_dc's block runs and a larger flash
add.

CPU after the model bench and the preamplified flash
----------------------------------------------------

The fresh-clone ``.ci/run`` on b5bbac2, with the model bench, mod_dc's block runs, the model
fault, the preamplified flash and the sampled thermometer, took 303.4 CPU-minutes (18154 s user,
53 s system) and 73.5 minutes of wall time on 8 cores, timed with ``/usr/bin/time`` around
``.ci/run`` with an empty HOME, with nothing else running for most of it. It ended SIGNOFF FAIL
because the model bench stopped at ff_cold in a flash run (see the model bench note). Its own
logs give the CPU of two benches. The others were not timed one by one in this run.

====================================================  ====  =======
part of the run                                       runs  CPU min
====================================================  ====  =======
mod_dc transients, 3 inputs at 4 corners              12    100.6
mod_dc gain sweeps (gain_y1, gain_y2)                 12    18.8
model bench block runs, tt, ss_cold and ss_hot        3     10.6
model bench at ff_cold, up to the stopped flash run   1     1.9
the rest of ``.ci/run``                                     171.5
whole ``.ci/run``                                           303.4
====================================================  ====  =======

Against the 248.4 CPU-minutes of the run on bd51352 (219 on quiet cores), the model bench, the
gain sweeps, the model fault and the preamplified flash, whose cycle costs about 16% more,
outweigh what the shorter settling of mod_dc saved (10 cycles in place of 32). The whole run
misses the 219 CPU-minutes that this work was to keep, and the 200 CPU-minutes of the next step.
The fresh-clone ``.ci/run`` on 17b67a7, with shorter time steps in the flash runs of the model
bench and its 15-minute time-out, ended SIGNOFF OPEN on ``signoff/gazrel.toml`` and SIGNOFF PASS
on ``signoff/int1.toml``, exit 0, and took 345.3 CPU-minutes (20657 s user, 60 s system) and
75.0 minutes of wall time on 8 cores, timed the same way. That is 42 CPU-minutes more than the run
on b5bbac2, of which the shorter flash steps explain only a few minutes (about 25 CPU-seconds a
corner in the model bench and its fault run). The machine's speed varied by 35% to 80% between
runs of the same deck in this session, so the two totals are not a clean comparison. Both miss
the 200 CPU-minutes that a 2-core machine needs.

The fresh-clone runs of ``.ci/run`` that followed, on 8 cores with an empty HOME and timed with
``/usr/bin/time`` around ``.ci/run``, are listed below. 32762fb carries the faster clock edges,
the OTA1 cascodes, integrator 1's own bootstrap sizes (no device added) and the flash model
bench's common-mode correction. 1dec53f changed only documents, and f41f355 only documents and the
form of that correction, and all three gave the same figures. The last run had ``../shared``
beside the clone and ``CI=true``. The spread between the three is the machine's speed, not the
sources. Every run misses the 200 CPU-minutes that a 2-core machine needs.

=========  ========  ============  ============  ============  ==========================
commit     CPU min   user s        system s      wall min      verdict, exit code
=========  ========  ============  ============  ============  ==========================
32762fb    287.7     17188         76            65.9          OPEN gazrel, OPEN int1, 0
1dec53f    243.8     14567         63            59.3          OPEN gazrel, OPEN int1, 0
f41f355    323.8     19345         86            74.9          OPEN gazrel, OPEN int1, 0
=========  ========  ============  ============  ============  ==========================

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
- A pair of bridges on the comparator clock posts two breakpoints 100 ps apart after each of its
  edges, so that no step spans a latch regeneration. They cost about 1% more accepted points
  and save about 3% of the Newton iterations (see the note on the timestep-too-small stops).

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
vin = 0 and mod_sine, about 47 minutes together. mod_sine ran with ``xtrtol=3``, because at 7 it
stopped with "timestep too small", until the cause was found (see the note on that failure).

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

Whole modulator with 512 MOSFETs
--------------------------------

The 8-cycle decks below were made as described above from the decks of commit 54cec1f (the
last row from dd607c1) and run one to three at a time on 8 cores. The iterations are the transient iterations that ``rusage
all`` reports, without the operating point (667 iterations at tt).

==============================================  =======  ======  ========  ========  ==========
deck                                            MOSFETs  time s  accepted  rejected  iterations
==============================================  =======  ======  ========  ========  ==========
54cec1f at tt                                   512      18.7    1225      429       6523
54cec1f at ss_cold                              512      19.4    1207      407       6431
54cec1f at ss_hot                               512      17.4    1168      353       6077
54cec1f at ff_cold                              512      25.0    1329      420       6756
``.option maxord=3``                            512      20.4    1225      429       6523
bench clock from a B source with tanh edges     512      23.2    1178      452       8784
comparator clock from c1, with phase 1          512      17.8    1219      399       6392
decoupling without contact resistor (dd607c1)   512      17.5    1218      416       6531
==============================================  =======  ======  ========  ========  ==========

The accepted points of one running cycle split as in the table of the 481-device netlist: about
75 from the clock falling to 3.5 ns, 14 around the sel edges and 65 from the clock rising to
11.3 ns. The steps there are 15 ps to 25 ps for about 1.2 ns after each clock edge, set by
whichever of the clock generator, the DAC drivers, the bootstraps and the flash is switching.
None of the changes in the table pays. ``maxord=3`` left every count unchanged. A clock without
breakpoints saves 4% of the accepted points but costs 35% more iterations, and a comparator
clock that rises with phase 1, so that the flash and the phase 1 edge share their steps, saves 2%
of the iterations, too little for a change of the clock generator and the DWA timing. The
decoupling change was taken back (see the note on the mod_sine failure).

Each whole mod_dc run below is ``signoff sim signoff/gazrel.toml mod_dc --corner C --at vin=V``,
three at a time, with the CPU time of the command. A run covers 163.5 cycles.

=========  =====  =========  =====  =========  =====
corner     vin V  54cec1f    CPU s  dd607c1    CPU s
                  mean code         mean code
=========  =====  =========  =====  =========  =====
tt         -0.2   1.5000     358    1.5000     370
tt         0      3.5078     337    3.5000     310
tt         +0.2   5.5000     353    5.5000     379
ss_cold    0      3.5000     360    3.4922     329
ss_hot     0      3.5000     327    3.5000     372
ff_cold    0      3.5156     379    not run
=========  =====  =========  =====  =========  =====

The runs cost 1.9 s to 2.3 s a cycle, 2.15 s on average, with no corner clearly dearer than tt.
The supply current at tt and vin = 0 was 0.9648 mA in both. On dd607c1, startup gave 8 cycles at
tt (238 s) and 13 at ss_hot (200 s), and int1_step 0.13% at tt and 0.40% at ss_cold.

Settling before the averaged codes
----------------------------------

The mean of the 128 codes that follow N settling cycles, taken from the codes of the same runs
(54cec1f), shows whether mod_dc could settle for less than 32 cycles.

=========  =====  ======  ======  ======  ======  ======  ======
corner     vin V  N = 8   12      16      20      24      32
=========  =====  ======  ======  ======  ======  ======  ======
tt         -0.2   1.5000  1.5000  1.5000  1.5000  1.5000  1.5000
tt         0      3.5156  3.5000  3.4922  3.5000  3.5078  3.5078
tt         +0.2   5.4766  5.5000  5.5078  5.5000  5.5000  5.5000
ss_cold    0      3.5000  3.5000  3.4922  3.5000  3.5078  3.5000
ss_hot     0      3.4844  3.5000  3.5000  3.4922  3.5000  3.5000
ff_cold    0      3.5312  3.5312  3.5234  3.5234  3.5312  3.5156
=========  =====  ======  ======  ======  ======  ======  ======

The first eight to ten codes after reset swing between 0 and 7. Every shorter settling moves the window by whole cycles, so its mean differs from the 32-cycle one
by one or two codes (0.1% to 0.2% FS) at some corner and input, and none of them equals it
everywhere. That is a shift of the window, not a settling error, and it stays far inside the 2% FS
of the row. mod_dc now settles for 10 cycles, the 7 that start-up takes at worst (startup bench,
ss_cold) and 3 more, which pays for the gain sweeps that mod_dc runs beside its transient
(``doc/notes/mod_dc.rst``). Each deck sets ``settle`` itself and ``benches/dc_record.sp`` writes
it into the record, from which the measurement takes it, so mod_overload keeps its 32 cycles
after the overload.

Estimate of a whole sign-off run
--------------------------------

A CI run simulates 1962 cycles of mod_dc (12 runs), 910 of mod_overload (4 runs), 448 of startup
(4 runs of 2 x 56) and 1043.5 of mod_sine. At 2.15 s a cycle, the first three take 119 CPU
minutes. mod_sine at ``xtrtol=3`` took 3160 s (3.0 s a cycle, 58.36 dB) in ``signoff sim
signoff/gazrel.toml mod_sine --corner tt`` on 54cec1f, and the partial benches take about 45
minutes. The estimate is then about 217 CPU minutes, against 237 measured in the CI run on 8b7c17f
and 150 allowed. The earlier estimate for the 481-device netlist, at 1.8 s a cycle, gave
186.
Without a cut of about 30% in devices or in Newton iterations a cycle, the budget stays out of
reach, and the device budget note gives the cuts that remain open.

After the reset changes
-----------------------

The reset changes add one start-up device to each OTA (514 MOSFETs), turn the output reset
switches of integrator 1 into PMOS, and drop the estimated wire loads of integrator 1. The
8-cycle deck written from ``signoff sim signoff/gazrel.toml mod_dc --corner tt --at vin=0`` on
8d0382d and cut as above ran in 18.7 s with 1176 accepted and 415 rejected points and 6382
transient iterations, against 18.2 s, 1225, 429 and 6523 for the deck of 54cec1f run beside it
on the same machine. The start-up devices carry no current outside reset, so the cost of a
cycle is unchanged within the spread of the machine load.

Flash with preamplifiers
------------------------

The preamplifier flash (see the flash note) adds 30 MOSFETs and 8 rppd to the modulator, 544 and
23 against 514 and 15. The 8-cycle decks were made as in the section on the timing of 8 cycles,
with the corner header and cells of ``signoff sim signoff/gazrel.toml model --corner tt``: one
from commit 122dba9 with the 4-input StrongARM of the first cut in place of its comparator, one
from commit e7d6a42. The first gives exactly the 1210 accepted points, 402 rejected points and
6286 iterations of the schematic deck in the table on the extracted integrator, so it is the
same deck. Each was run four times in turn with plain ``ngspice -b`` under ``/usr/bin/time``,
two at a time on cores 5 and 6 of their own, while other simulations loaded the rest of the
machine (load 6 to 7 on 8 cores). The time is the mean user time of the four runs.

==========================  =======  ====  ======  ============  ========  ========  ==========
deck                        MOSFETs  rppd  time s  range s       accepted  rejected  iterations
==========================  =======  ====  ======  ============  ========  ========  ==========
122dba9, 4-input StrongARM  514      15    28.2    25.9 to 29.8  1210      402       6286
e7d6a42, preamplifiers      544      23    32.9    31.3 to 34.1  1227      396       6538
==========================  =======  ====  ======  ============  ========  ========  ==========

The time of an iteration rose by 12% (4.31 ms to 4.83 ms on average), against 7% more devices,
and the iterations by 4%, so a whole-modulator cycle costs about 16% more. An earlier pair of
rounds, at a higher load, gave 40.3 s against 43.3 s (8.5% more time an iteration) for commit
ee14806, which had 1 um tails and the 14-resistor ladder and took 6229 iterations. The same deck
with either the old ladder or 1 um tails alone took 6518 and 6552 iterations, so the count moves
by about 5% with any change of the flash that alters the code sequence, and the time an
iteration is the steadier guide. At the 206 CPU-minutes that the four whole-modulator benches
took in the CI run of the first table, 12% to 16% more is 25 to 33 CPU-minutes.

Sampled thermometer and precharged latch drains
-----------------------------------------------

Two later changes add edges and devices: the DWA bridges take the thermometer into seven XSPICE
flip-flops on a comparator clock delayed by 0.9 ns (doc/notes/dwa_cosim_sampling.rst), and each
comparator gets two PMOS that precharge the inner drains of its latch (14 MOSFETs, 558 in all).
The 8-cycle decks are those of the previous section's method, made from the run folder of
``signoff sim signoff/gazrel.toml mod_dc --corner tt --at vin=0.2`` on 636fee7 with vin set to 0
in the header: the bridges as on 636fee7, the sampling bridges, and the sampling bridges with
the precharged comparator. Each pair of runs shared the machine with five mod_dc runs and the
other pair, so the times carry the load.

==============================  =======  ======  ========  ========  ==========
deck                            MOSFETs  time s  accepted  rejected  iterations
==============================  =======  ======  ========  ========  ==========
636fee7                         544      25.8    1227      396       6538
sampled thermometer             544      24.6    1159      401       6397
sampled thermometer (again)     544      24.1    1159      401       6397
and precharged latch drains     558      24.1    1154      394       6199
==============================  =======  ======  ========  ========  ==========

The first two rows ran side by side, and so did the last two. The sampling removes the
thermometer events that fell between the clock edges and saves 2% of the iterations, and the
precharged drains save another 3%, so a cycle costs no more than before either change.

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

Partial benches
---------------

Each run below is ``signoff sim signoff/gazrel.toml BENCH --corner CORNER -j 1 --out
build/c/meas/NAME`` on 5161ae6, timed with ``/usr/bin/time`` (user seconds of the command and its
ngspice), two at a time. comp_offset ran as ``--corner tt --samples 30 --at comp=4`` and
``--at comp=7``, and the extracted int1_step as ``signoff sim signoff/int1.toml int1_step``
after ``make build/layout/int1.mag`` (3 s). The other helpers' simulations loaded the machine
throughout. The 8-cycle deck of 5161ae6 at tt, made as in the section on the timing of 8
cycles and run between these runs, took 38.6 s and 48.3 s with the 1176 accepted points and 6382
iterations that took 18.7 s before, so these figures are about 2.3 times what a quiet core gives.

==========================  ====  ===  =======  ======  =======  =====
bench                       runs  tt   ss_cold  ss_hot  ff_cold  CPU s
==========================  ====  ===  =======  ======  =======  =====
int1_loop                   4     145  145      210     178      678
int2_loop                   4     114  137      117     147      515
int1_step                   4     93   106      91      116      406
clkgen_timing, 3 duties     12    40   37       32      40       149
comp_offset, comp 4         30    735                            735
comp_offset, comp 7         30    818                            818
int1_step, int1.toml        4     166  192      166     161      685
==========================  ====  ===  =======  ======  =======  =====

The planted fault of ``clkgen_timing`` reruns its 12 runs, which were not timed and are counted
as 149 s. The DRC, LVS and extraction of integrator 1 with its planted layout fault took 78 CPU s
(``signoff run signoff/int1.toml --only drawn,faults``). With these, the partial benches of both
configurations come to 4213 CPU s, or about 70 CPU-minutes at this load. Scaled by 18.7 s over
38.6 s to 48.3 s, they would take 27 to 34 CPU-minutes on a quiet core, close to the 45 of the
earlier estimate. comp_offset alone is more than a third of them.

Split of a whole run
--------------------

On a quiet core, the whole-modulator benches cost 3320 cycles of mod_dc, mod_overload and startup
at 2.15 s and 1043.5 cycles of mod_sine at 3.0 s, 171 CPU-minutes together. With about 30 for
the partial benches, a whole run needs about 200 CPU-minutes, of which the whole modulator takes
85%. The CI run on 2f512fd measured 192, with four of its whole-modulator runs stopped early by
"timestep too small". Even with no partial bench at all, the whole-modulator runs exceed the 150
CPU-minutes that CI allows, so ``cpu_budget`` can only be met by a cheaper modulator cycle or
fewer whole-modulator cycles.

The CI run on commit 1e1e767, in which every whole-modulator run finished, took 66.9 minutes of
wall time and 280 CPU-minutes (user time of the whole ``.ci/run`` under ``/usr/bin/time``,
package installation, the DWA build and the unit tests included) on 8 cores. The gazrel spec
check took 3828 s of wall time, in which mod_sine (``xtrtol=7``) ran alone from 05:15 to 06:10,
55 minutes of one core, on the critical path. ``signoff/int1.toml`` took about 3 minutes.
A second run on commit 830d59a (the same sources, with notes added) gave the same figures in
51.4 minutes of wall time and 229 CPU-minutes, with nothing else running on the machine; its
mod_sine took 41 minutes.

Cuts in the partial benches
---------------------------

Each attempt below was checked against the figures of the runs above.

=============================================  ===========================  ================
change                                         cost                         kept
=============================================  ===========================  ================
clkgen_timing, first cycle after reset, three  2387 against 3977 points     yes
periods in place of five                       at tt, 95 s against 149 s
                                               for the 12 runs
clkgen_timing, largest step 200 ps             877 points                   no, slowest edge
                                                                            224 to 244 ps
comp_offset, target as a source, altered       539 s against 735 s          no, 4 of 30
without ``reset``                              (comp 4)                     trip points moved
int2_loop, settled for 12 cycles, not 24       78 s against 114 s           no, cm_err 13.4 mV
int2_loop, largest step 250 ps                 40541 against 50709          no, see below
                                               iterations
int2_loop, reference decoupling as at the      29404 iterations             no, see below
top level
int2_loop, both                                20868 iterations             no
=============================================  ===========================  ================

Sharper phase edges, the one change of the whole modulator tried here, raised the iterations of
the 8-cycle deck by 11% to 20% (clock generator timing note, section "Sharper phase edges"). It
was not kept, so mod_dc was not run again.

The shorter ``clkgen_timing`` is described in the clock generator timing note (section "Bench
length"). Its run on the files of this change is ``signoff sim signoff/gazrel.toml clkgen_timing
-j 1 --out build/c/clk_final``, and every figure of it agrees with ``build/c/clk_base`` within
0.07 ps.

comp_offset resets the circuit before each of the 10 steps of its search, which sets the circuit
up again from its netlist. With the target as a voltage source that each step alters, comp 4 took
27% less CPU, but the operating point of each step then starts from the state that the previous
decision left in the set-reset latch. 4 of the 30 trip points moved by 0.4 mV to 1.2 mV, and the
sigma from 8.29 mV to 8.23 mV (``build/c/proj2/build/comp4v`` against ``build/c/meas/comp4_tt``),
Each decision of the search then depends on the one before, so the change was dropped.

int2_loop gives its held points 24 cycles to settle. After 12 cycles the output common mode was
still 13.4 mV from vcm at tt, beyond the bench's 10 mV check, and at 24 cycles it is 8.1 mV at
ss_cold, so the bench keeps its length. Its steps are capped at the 50 ps print step, and its
references have no decoupling, so the 1 nH bond wires ring with the sampling capacitors after
every DAC edge. A 250 ps cap or the 20 pF decoupling of the top level each cut the iterations
(together to 41%), but both moved the figures that the bench checks. At tt, a run at
``reltol=1e-4`` gave 4.71 mV of output common-mode error and 1.968% settling error. The present
bench gives 4.78 mV and 1.969%, the 250 ps cap 5.04 mV and 2.10%, the decoupling 7.10 mV and
1.955%, and both together 5.04 mV and 2.10%. At ss_cold both together raised the common-mode
error from 8.12 mV to 9.05 mV, within 1 mV of the check. The margins moved by less than 0.1
degree in every case. Neither change was kept. The runs are ``build/c/proj2/build/i2n12_tt``,
``i2tmax_tt`` and ``i2v1_CORNER`` (both changes), and the iteration counts come from the deck of
``build/c/meas/int2_loop_tt`` run by hand with ``rusage`` in ``build/c/dbg`` (``i2``, ``i2dec``
and, at ``reltol=1e-4``, ``i2ref``).

Benches owned elsewhere
-----------------------

Three findings concern files of the other blocks and are listed here for their owners.

- int1_loop is the dearest single run (145 s to 210 s here). It sets ``reltol=1e-4`` for the
  whole run and settles for 24 cycles before its held analyses.
- int1_step rests for 18 cycles before its first case, and its vcm line has 5 pF of decoupling
  against the 20 pF of the top level.
- mod_sine runs at ``xtrtol=3`` (3.0 s a cycle against 2.15 s), which costs about 15 CPU-minutes
  of a whole run over ``xtrtol=7``.

Extracted netlist of integrator 1
---------------------------------

Magic's netlist of integrator 1 (``signoff extract signoff/int1.toml int1``) holds one instance
for every drawn gate finger and dummy, 263 MOSFETs against the 113 of the flattened schematic
(54 in int1, 27 in ota1, 14 in cmfb and 9 in each of the two bootstraps). Every finger is one
more PSP evaluation, and the 150 extra instances add 450 equations to the whole modulator (2511
against 2061 in the decks below). The 8-cycle deck then takes 32% to 38% more time than with the
schematic, at nearly the same time points and iterations.

``make build/layout/int1.merged.spice`` extracts the layout and passes Magic's netlist through
``layout/merge_fingers.py``, which writes one instance for every set of parallel fingers. Fingers
are parallel when they have the same model, gate, bulk, width, length and other parameters, and
connect the same two nets as drain and source in either order. The merged instance keeps the
finger width and takes ``m`` equal to the number of fingers, with ad, as, pd and ps averaged over
the fingers on the drain and source nets of the first one. A MOSFET with all four terminals on
one net is dropped, and every capacitor and every other line is copied unchanged. A finger
without source area (as = 0) is kept apart from the others, because the kit's subcircuit then
computes all four values from the width. The present layout gives 113 MOSFETs, with 6 shorted
dummies dropped, and the same 1213 wiring capacitors (2898 fF).

Note that the merge uses ``m``, which the kit's subcircuit declares and passes to PSP as its
multiplier, and not the summed width with ``ng``. The subcircuit passes given areas to PSP as they
are and ``ng`` as the finger count, and PSP then gives the drain current of the separate fingers
but less gate-drain capacitance. Without ``ng``, the summed device is one wide finger with more
subthreshold current. A hand deck at tt gave the following for two fingers of 2 um by 0.13 um
with 0.6 V on the drain, with Cgd taken from the drain current at 1 MHz with the gate driven. The
two fingers gave the same figures in either orientation.

=====================================  ============  ============  ============
netlist                                Id at 0.3 V   Cgd at 0.3 V  Cgd at 1.2 V
=====================================  ============  ============  ============
two fingers                            0.291 uA      1.88 fF       3.16 fF
w = 4 um, ng = 2, summed areas         0.291 uA      1.48 fF       2.70 fF
w = 4 um, summed areas, no ng          0.392 uA      1.88 fF       3.17 fF
w = 2 um, m = 2                        0.291 uA      1.88 fF       3.16 fF
=====================================  ============  ============  ============

``tests/test_merge_fingers.py`` simulates such a pair before and after the merge and asks for the
same current and capacitance within 1 ppm, so a lost ``m`` would show as half the current.

signoff accepts the merged netlist as ``extracted``. A copy of ``signoff/int1.toml`` with
``extracted = "build/layout/int1.merged.spice"``, run with ``--only drawn``, gave "161 devices and
52 ports match" in lvs and 2898 fF of wiring in pex, the same as Magic's netlist. With a copy of
``signoff/gazrel.toml`` that gives int1 ``layout = "build/layout/int1.mag"``, ``extracted =
"build/layout/int1.merged.spice"`` and ``mag_path = ["build/layout"]``, ``signoff sim`` matched
the merged netlist against the schematic before it simulated it ("Circuits match uniquely").
``signoff/gazrel.toml`` still simulates the schematic of integrator 1, because the extracted
integrator does not yet hold its output common mode in int1_loop.

int1_step gave these residuals on Magic's netlist (``signoff sim signoff/int1.toml int1_step
--corner C``) and on the merged one (the copy of ``signoff/gazrel.toml``), with the CPU seconds
of each run, up to three at a time on a shared machine.

=========  ===============  ===============  =====  ======
corner     Magic's netlist  merged netlist   CPU s  CPU s
                                             Magic  merged
=========  ===============  ===============  =====  ======
tt         0.1041%          0.0976%          112    72
ss_cold    0.2531%          0.2531%          108    87
=========  ===============  ===============  =====  ======

The up and down residuals agree within 0.0004 percentage points at both corners. At tt the bottom
residual, which sets the figure, differs by 0.0065 points and the top one by 0.011.

The 8-cycle decks below ran one after the other, six times in turn, while other simulations loaded
the machine (load 4.3 to 7.2 on 8 cores). The schematic and Magic decks were written by
``signoff sim ... mod_dc --corner tt --at vin=0`` and cut as in the section on the timing of 8
cycles. The int1 of
the Magic deck has the devices of the layout of commit c31f92c with slightly different wiring
capacitors. The merged deck is the Magic deck with its int1 subcircuit passed through
``layout/merge_fingers.py``.

===================  ==============  ========  ========  ==========  ===========  ===========
int1 in the deck     int1 MOSFETs    accepted  rejected  iterations  mean time s  least time s
===================  ==============  ========  ========  ==========  ===========  ===========
schematic            113             1210      402       6286        30.1         24.1
Magic's netlist      263             1244      415       6465        39.8         33.2
merged netlist       113             1257      415       6434        33.0         25.7
===================  ==============  ========  ========  ==========  ===========  ===========

The iterations are the transient iterations that ``rusage all`` reports. The merged netlist takes
10% more time than the schematic on average over the six turns and 7% in the quietest one, against
32% and 38% for Magic's netlist. It has 4% more accepted points and 2% more iterations than the
schematic, and its matrix has 14933 nonzeros against 12807, which raised the factor time from
0.81 s to 1.27 s in the first turn.
Each time is the user time of ``ngspice -b run.sp`` under ``/usr/bin/time``, with the script of
commit bda97da, whose output for int1 is the same as that of the final script.

The whole mod_dc run (``signoff sim CONFIG mod_dc --corner tt --at vin=0``, 163.5 cycles) ran with
the three netlists at the same time, on commit 39afd4b with the layout of c31f92c, at a load of 5
to 10. The Magic configuration is the copy of ``signoff/gazrel.toml`` without the ``extracted``
key.

=================  =========  =========  =====
int1 in the bench  mean code  idd mA     CPU s
=================  =========  =========  =====
schematic          3.5000     0.9501     519
Magic's netlist    3.5000     0.9762     700
merged netlist     3.5000     0.9766     563
=================  =========  =========  =====

The merged netlist costs 8% more than the schematic here and Magic's netlist 35% more. Both
extracted netlists draw 2.7% more supply current than the schematic and agree with each other
within 0.04%.

mod_sine at xtrtol 7
--------------------

With the breakpoints on the comparator clock, ``signoff sim signoff/gazrel.toml mod_sine
--corner tt`` at ``xtrtol=7`` on the sources of commit c31f92c finished with 59.81 dB in 3352
CPU-seconds (64 minutes of wall time beside up to ten other simulations on 8 cores). The same
deck at ``xtrtol=3``, started at the same time, had not finished after its 75-minute limit (3997
CPU-seconds), so the two settings were not compared on the same sources. mod_sine now runs at
``xtrtol=7``, like every other modulator deck, with a 120-minute limit.

Earlier phase 1 and more OTA1 gain
----------------------------------

The changes for the two-step residual (``int1_input_memory.rst``) resize devices and add none.
The 8-cycle deck, made as above from ``signoff sim signoff/gazrel.toml mod_dc --corner tt --at
vin=0`` on 5e89752 and on the sources that followed, was run twice in turn, beside one other
simulation:

===================  ==========  ========  ========  ============
deck                 iterations  accepted  rejected  time s
===================  ==========  ========  ========  ============
5e89752              6199        1154      394       25.4, 21.6
earlier phase 1,     5839        1129      356       33.2, 18.8
more OTA1 gain
===================  ==========  ========  ========  ============

The iteration counts do not depend on the load. The times do, and the second pair, run when the
other simulation had less to do, is the one to compare.

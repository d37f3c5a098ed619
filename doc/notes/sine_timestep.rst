Modulator decks stop with timestep too small
============================================

What failed
-----------

With the faster step control of the modulator decks (``xtrtol=7``, largest step 1 ns, DWA bridges
with real delays), mod_sine at tt stopped with "Timestep too small" in every run, the step falling
to 1.25e-21 s. Each run was ``signoff sim signoff/gazrel.toml mod_sine --corner tt``.

=======  ===================================================  =========  =====================
commit   netlist                                              stopped    place in the cycle
=======  ===================================================  =========  =====================
3664962  latch without NMOS keepers, 5 pF on vcm              cycle 762  1.25 ns
62d05e4  latch without NMOS keepers, 20 pF on vcm             cycle 169  1.12 ns
c3eddfe  latch with NMOS keepers, 20 pF on vcm                cycle 937  1.09 ns
54cec1f  512 MOSFETs, bootstrapped switches                   cycle 809  1.58 ns
dd607c1  as 54cec1f, decoupling without contact resistor      cycle 386  1.56 ns
=======  ===================================================  =========  =====================

Every stop falls after the rising edge of the comparator clock and before the comparator
outputs, while the flash regenerates. mod_dc at three inputs, mod_overload and startup ran
through at tt with the same decks. mod_sine was then given ``xtrtol=3``, where it ran through
twice (59.81 dB, and 58.36 dB in the CI run on 8b7c17f). The last two rows ran with ``xtrtol=7``.

First search
------------

A stop after hundreds of cycles cannot be searched directly, so a short deck was made that stops
within a few cycles. It is the 8-cycle copy of the mod_dc deck described in the CPU time note,
with the bench clock drawn by a B source with tanh edges in place of the pulse source. Every
variant of it below ran 8 cycles at tt from the deck of 54cec1f, and a stop is given by its time
in the cycle.

=========================================================  ===============================
variant                                                    result
=========================================================  ===============================
as made, ``xtrtol=7``                                      stopped in cycle 5 at 7.79 ns
``xtrtol=3``                                               ran through
``xtrtol=4``                                               stopped in cycle 5 at 6.88 ns
``xtrtol=5``                                               ran through
sparse solver in place of KLU                              stopped in cycle 7 at 7.03 ns
``itl4=100`` in place of 30                                stopped as the first row, with
                                                           the same iteration count
``convabsstep=10`` (no XSPICE input limiting)              stopped in cycle 5 at 7.67 ns
DWA replaced by fixed sel and dout sources                 stopped in cycle 4 at 14.64 ns,
                                                           trouble with node rp_l
and 1 mohm in place of the bond wires                      stopped in cycle 0 at 14.86 ns,
                                                           trouble with node rp_l
and plain resistors in the ladder                          stopped as the row above
DWA and bond wires replaced, plain 5 pF decoupling         ran through
``xtrtol=7``, plain decoupling capacitors                  ran through
``xtrtol=4``, plain decoupling capacitors                  ran through
sparse solver, plain decoupling capacitors                 stopped in cycle 4 at 7.44 ns
=========================================================  ===============================

The stop does not follow trtol (3 and 5 run through, 4 and 7 stop), so ``xtrtol=3`` only moved
the trajectory past the places where it stopped, and no setting of trtol is shown to be safe. The
iteration limit changes nothing, so Newton never ran out of iterations, and neither the solver,
the XSPICE input limiting nor the DWA is needed for a stop. Without the DWA, ngspice names the
vrefp line (rp_l, between the 10 ohm source resistor and the bond wire).

In the short deck, three of four stops went away when the twelve decoupling units of the reference
and common-mode lines lost the 55 mohm contact resistor that the kit's cap_cmim puts in series
with its MIM core (plain 5 pF capacitors in the table). Commit dd607c1 made them the kit's ``cmim_core`` model alone, of the same size
(5.56 pF a unit at cap_wcs for both forms in an AC check), and set mod_sine back to
``xtrtol=7``. mod_dc at tt (three inputs), ss_cold and ss_hot and startup at tt ran through, with
mean codes within one code of the earlier runs (see the CPU time note), but mod_sine still stopped in
cycle 386 (last row above). The contact resistor is therefore not the cause, and a deck that stops
within a few cycles is no proof of a fix, because the stop comes and goes with small changes of
the trajectory. The change was taken back.

Interim settings
----------------

Until the cause was found, mod_sine kept ``xtrtol=3``, where it had run through, and the netlist
kept cap_cmim for the decoupling. The stops came after a step of 55 ps to 70 ps into the
start of the flash regeneration (the last accepted points were 1.45 ns, 1.51 ns and 1.57 ns
into the cycle in the 54cec1f run, and 1.45 ns, 1.50 ns and 1.56 ns in the dd607c1 run), and in
the short deck after a step of 1 ns late in phase 1.

The CI run on commit 444c010 (after the reset changes of integrator 1 and the start-up devices of
both OTAs) met the same stop in 4 of its 16 runs at ``xtrtol=7``: mod_dc at ss_cold with
vin = -0.2 V (at 1.518 us) and at ss_hot with +0.2 V (2.409 us), and mod_overload at ss_cold
(1.018 us) and ff_cold (2.110 us). Before, every one of these runs finished. The other 12 runs
met their rows, and mod_sine at ``xtrtol=3`` finished. ``mean_code`` and ``overload_recovery``
went on the pending list for the runs that stopped.

With ``set xtrtol=3`` in ``benches/dc_record.sp`` (a copy of 2f512fd), ``signoff sim
signoff/gazrel.toml mod_dc --corner ss_cold --at vin=-0.2`` finished with a mean code of 1.5000
(0% FS), and ``mod_overload --corner ss_cold --at vin=0.2`` with 5.5000 (0% FS). As for mod_sine,
this moves the run past the places where it stopped and shows no setting to be safe, and it costs
about 40% more time a cycle, so the decks kept ``xtrtol=7``.

Cause
-----

Each stop is one Newton solve that diverges during a comparator decision and ends in NaN, and
ngspice cannot leave the NaN once it is there.

With ``set ngdebug`` before ``run``, ngspice prints "non-convergence, node rp_l is nan". ngspice
45 records no node for a NaN, so the four CI stops end with "cause unrecorded". rp_l is the
first node of the matrix that no source sets, so a NaN anywhere in the circuit is reported there
first. The vrefp line is not the cause.

To see the iterations, a one-terminal Verilog-A probe was compiled with OpenVAF and placed on
every node of a copy of the deck that signoff wrote for the failing run. The probe adds no
current and prints the time and its node voltage each time it is evaluated past a set time. Its
zero stamps fall on diagonal entries that already exist, so the mod_overload copy at ss_cold
stopped at the same time point after the same 8821 accepted points. The table gives the attempt
that started each stop (iterate 0 is the last accepted point).

====================================  =============  =======  ============  ==========  ==========
run                                   last accepted  step     diverging     past 1 kV   NaN
====================================  =============  =======  ============  ==========  ==========
mod_overload at ss_cold, vin = 0.2 V  1.017736 us    94.6 ps  comparator 3  iterate 15  iterate 19
mod_dc at ss_hot, vin = 0.2 V         2.408577 us    84.3 ps  comparator 3  iterate 2   iterate 7
mod_overload at ff_cold, vin = 0.2 V  2.110479 us    48.2 ps  comparator 7  iterate 2   iterate 4
====================================  =============  =======  ============  ==========  ==========

In each case the comparator clock had just risen (to 1.0 V of 1.08 V at ss, 1.15 V of 1.32 V at
ff_cold) and the latch outputs had begun to fall from their precharge, so the step spans the
regeneration of the latches. At ss_cold the iterates swing the latches between their two states
for 14 iterations before they run away, and at ss_hot and ff_cold the second iterate is already
at kilovolts. The PSP models, loaded through OSDI, do not limit the change of a terminal voltage
from one iteration to the next, as ngspice's built-in MOSFET models do, so nothing holds the
iterates near the supply. They grow to between 1e6 V and 1e9 V, and the model then returns NaN.

After a failed attempt, ngspice cuts the step by 8 and starts the next attempt from the last
iterate of the failed one, not from the last accepted point. At the first evaluation of the
second attempt, the probes read NaN at all 387 nodes that no source or bridge output sets, so every later attempt
fails until the step falls below its floor (1.25e-21 s). This is why trtol, the solver, itl4 and
the netlist changes of the first search only moved the stop. Any cycle in which one step spans a
regeneration can end the run, and which cycle that is depends on every detail of the trajectory.
The fourth stop (mod_dc at ss_cold, vin = -0.2 V, at 1.51776 us) was not probed. It falls
2.14 ns into its cycle, within 20 ps of the place of the mod_overload stop at the same corner.

Fix
---

Each modulator deck now places two breakpoints after every edge of the comparator clock
(``benches/modulator_sources.sp``). An adc_bridge watches ``xdut.clk_cmp`` at a quarter of the
supply and drives a dac_bridge with 100 ps edges into 1 Mohm. The dac_bridge posts a breakpoint
at the start and at the end of each edge, and after a breakpoint ngspice cuts the next step to at
most a tenth of the last one. In the 8-cycle deck below, the steps after the rising edge of the
comparator clock now start at 10 ps and 7 ps (59 ps and 58 ps before), so the truncation-error
control sees the regeneration begin, where the failing runs took one step of 48 ps to 95 ps
across it. The solver settings (``reltol=1e-3``, gear, ``xtrtol=7``) and the modulator are
unchanged.

The bridges and the resistor add almost nothing to the cost. The 8-cycle deck of the CPU time
note (mod_dc at tt, vin = 0, written by signoff on commit ca4de10, run once as written and once
without the bridge lines, timed with ``rusage all``) gave the following, while other
simulations shared the machine.

=======================  ===========  ========  ========  ==========
deck                     transient s  accepted  rejected  iterations
=======================  ===========  ========  ========  ==========
without the breakpoints  33.2         1176      415       6382
with the breakpoints     34.5         1184      397       6219
=======================  ===========  ========  ========  ==========

Every mod_dc and mod_overload run at the four corners now finishes and meets its row (at most
2% FS). Each was ``signoff sim signoff/gazrel.toml BENCH --corner CORNER --at vin=V`` on commit
ca4de10. The table gives the mean code, with its error where it is not zero, and marks the four
runs that stopped in the CI run on 2f512fd ("CI stop").

=======  ================  ===============  ================  ===================
corner   mod_dc -0.2 V     mod_dc 0 V       mod_dc +0.2 V     mod_overload +0.2 V
=======  ================  ===============  ================  ===================
tt       1.5000            3.4922 (0.098%)  5.5078 (0.098%)   5.5078 (0.098%)
ss_cold  1.5000 (CI stop)  3.5234 (0.293%)  5.5000            5.5000 (CI stop)
ss_hot   1.5000            3.5000           5.5000 (CI stop)  5.5000
ff_cold  1.5078 (0.098%)   3.5234 (0.293%)  5.5000            5.5000 (CI stop)
=======  ================  ===============  ================  ===================

At tt the mean codes were 1.5000, 3.5078 and 5.5000 before. At -0.2 V the code is the same and at
+0.2 V it moved by one code in 128. At 0 V it moved by two codes, from one code above the ideal
3.5 to one code below it, as it did before between the decks of the CPU time note (3.4922 and
3.5078). The supply current at tt and vin = 0 is 0.9506 mA (0.9507 mA in the CI run on 2f512fd).

The startup deck shares the breakpoints. ``signoff sim signoff/gazrel.toml startup --corner
ss_cold`` on ca4de10 gave 7 cycles, as in the CI run. ``signoff sim signoff/gazrel.toml
mod_sine --corner tt`` at ``xtrtol=7`` with the breakpoints ran through on the sources of commit
c31f92c (59.81 dB), so mod_sine now runs at ``xtrtol=7`` like the other decks (see the CPU time
note).

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

mod_sine stops with timestep too small
======================================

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

Cause
-----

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

Fix
---

None yet. mod_sine keeps ``xtrtol=3``, where it has run through, and the netlist keeps cap_cmim
for the decoupling. The cause is still open: the stops come after a step of 55 ps to 70 ps into the
start of the flash regeneration (the last accepted points were 1.45 ns, 1.51 ns and 1.57 ns
into the cycle in the 54cec1f run, and 1.45 ns, 1.50 ns and 1.56 ns in the dd607c1 run), and in
the short deck after a step of 1 ns late in phase 1.
A search needs ngspice built with its step debugging, which prints why each step was cut.

The CI run on commit 444c010 (after the reset changes of integrator 1 and the start-up devices of
both OTAs) met the same stop in 4 of its 16 runs at ``xtrtol=7``: mod_dc at ss_cold with
vin = -0.2 V (at 1.518 us) and at ss_hot with +0.2 V (2.409 us), and mod_overload at ss_cold
(1.018 us) and ff_cold (2.110 us). Before, every one of these runs finished. The other 12 runs
met their rows, and mod_sine at ``xtrtol=3`` finished. The cause is still open, so ``mean_code``
and ``overload_recovery`` stand on the pending list for the runs that stop.

With ``set xtrtol=3`` in ``benches/dc_record.sp`` (a copy of 2f512fd), ``signoff sim
signoff/gazrel.toml mod_dc --corner ss_cold --at vin=-0.2`` finished with a mean code of 1.5000
(0% FS), and ``mod_overload --corner ss_cold --at vin=0.2`` with 5.5000 (0% FS). As for mod_sine,
this moves the run past the places where it stopped and shows no setting to be safe, and it costs
about 40% more time a cycle, so the decks keep ``xtrtol=7`` until the cause is found.

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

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
c3eddfe  latch with NMOS keepers, 20 pF on vcm (final)        cycle 937  1.09 ns
=======  ===================================================  =========  =====================

Every stop falls after the rising edge of the comparator clock (1.05 ns) and before the
comparator outputs, while the flash regenerates. mod_dc at three inputs, mod_overload and startup
ran through at tt with the same decks, 1600 cycles in all.

Cause
-----

Newton failed at every step size down to the minimum, so the step size alone was not the cause,
and ngspice names no node. The sine input puts y2 near every threshold in turn, so some
decisions start from almost no overdrive, which the DC inputs rarely do. The deck of the second
stop, cut to 180 cycles, ran through cycle 169 both with the NMOS keepers back in the latch
(139681 iterations, 304 s) and with trtol 1 (271009 iterations, 570 s). Either change moves the
whole trajectory, so neither run names the cause, and the third stop came with the keepers back.

Fix
---

mod_sine sets ``xtrtol=3``, and the other modulator decks keep 7. The final netlist then ran
through (``signoff sim signoff/gazrel.toml mod_sine --corner tt`` with this setting): 59.81 dB
SNDR in 2510 s of CPU, 2.40 s a cycle. A run with trtol 1 had not finished after 46 minutes and
was stopped. The comparator keeps its NMOS keepers.

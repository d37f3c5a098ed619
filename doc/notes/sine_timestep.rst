mod_sine stopped by a floating latch node
=========================================

What failed
-----------

With a lighter set-reset latch in each comparator (two NMOS write devices and two PMOS keepers,
without the NMOS keepers), mod_sine at tt stopped with "Timestep too small" twice, the step
falling to 1.25e-21 s:

- at 11.9 us, cycle 762, 1.25 ns into the cycle (``signoff sim signoff/gazrel.toml mod_sine
  --corner tt`` on commit 3664962, with 5 pF on vcm);
- at 2.64 us, cycle 169, 1.12 ns into the cycle (the same on commit 62d05e4, with 20 pF on vcm).

Both instants fall between the rising edge of the comparator clock (1.05 ns) and the comparator
outputs, while the flash regenerates. mod_dc, mod_overload and startup ran through at tt with the
same latch.

Cause
-----

Newton failed at every step size down to the minimum, so the step size alone was not the cause.
Without the NMOS keepers, the low side of each latch floats while set and reset rest. The deck of
the second failure, cut to 180 cycles, was run twice more:

==========================================  ==============  ==========  =======
change to the failing deck                  cycle 169       iterations  time s
==========================================  ==============  ==========  =======
none                                        stops           not kept    not kept
NMOS keepers back in the latch              runs through    139681      304
trtol 1 (no ``xtrtol``), lighter latch      runs through    271009      570
==========================================  ==============  ==========  =======

Either change lets the run pass, so the stop needs both the floating latch node and the larger
steps of trtol 7 near the regeneration. ngspice names no node for it.

Fix
---

The comparator keeps its NMOS keepers (21 devices, as before), and the decks keep ``xtrtol=7``,
which halves the iterations. The whole mod_sine run with this pairing is in the CPU note.

File names in ngspice control blocks
====================================

Problem
-------

``int1_loop`` stopped with "Error: ph.dat: no such variable" once it wrote its loop gain for the
datasheet with ``wrdata loop_phase$ph.dat`` inside its ``foreach ph 2 1`` loop. Every margin of
the run was lost (``signoff sim signoff/gazrel.toml int1_loop --corner tt`` on the sources of
fdcf08e).

Cause
-----

ngspice reads a variable name up to the next space, so ``$ph.dat`` is taken as the variable
``ph.dat``, which does not exist.

Fix
---

The deck writes ``loop_phase2.dat`` and ``loop_phase1.dat`` from the two branches of an ``if`` on
``$ph``. The rerun gave the same margins as before (89.0 and 103.5 deg common mode at tt) and both
records.

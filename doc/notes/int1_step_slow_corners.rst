Integrator 1 step residual at the slow corners
==============================================

The figures in this note are of the first integrator 1. The repaired design and its figures at
every corner are in the note on integrator 1 at the four corners.

``benches/int1_step.sp`` runs integrator 1 with the clock generator, the DAC drivers and integrator
2 (held in reset, so that its sampling capacitors load y1 in phase 1). The DAC code and the input
are set cycle by cycle from the bench. After 16 cycles with u - v = 0 it measures four one-cycle
steps of y1 at the fall of p2e and compares each with the ideal charge transfer
(Cs/Ci) x (u - v) = (u - v)/2. You run it with ``signoff sim signoff/gazrel.toml int1_step``.

==========  =====  ========  ========================================
case        cycle  u - v     y1 before and after
==========  =====  ========  ========================================
up          18     +200 mV   0 to +0.1 V
down        21     -200 mV   0 to -0.1 V
bottom      24     -200 mV   -0.23 V to -0.33 V
top         31     +200 mV   +0.23 V to +0.33 V
==========  =====  ========  ========================================

The ideal change uses the bench's own input and reference values, so reference and input
settling count against integrator 1. The figure barely depends on reltol (1e-3, 1e-4 and 1e-5
agree within 0.013 percentage points at tt), so the bench uses the configuration's value.

Results
-------

The table lists the residual in percent of the ideal change on the schematic, with OTA1 as
gain-boosted and integrator 2 as of this run. The limit is 0.5% on the worst case.

=======  ======  ======  ======  ======
corner   up      down    bottom  top
=======  ======  ======  ======  ======
tt       -0.18   -0.20   -0.12   -0.10
ss_cold  -0.53   -8.58   -7.97   +0.13
ss_hot   -2.80   -2.75   -3.84   -3.40
ff_cold  -0.03   -0.02   -0.05   -0.07
=======  ======  ======  ======  ======

Failure at ss_cold: the input switches do not pass the input
-------------------------------------------------------------

At 1.08 V and -20 C the input gate of each unit (1 um NMOS and 2 um PMOS at 0.13 um) has 0.48 V
of gate-source voltage on the NMOS and 0.6 V on the PMOS at the 0.6 V input common mode, both
close to their thresholds at this corner. At the end of phase 1 the
bottom plates sit 45 mV (differential) away from the 50 mV input, because they keep part of the
previous DAC level. With u - v = 0 set at the input, y1 then drifts by about 3.5 mV a cycle, and
the loop bench fails at this corner for the same reason (y1 settles near 78 mV). Wider input
switches, or a boosted gate for them, are needed in ``spice/int1.sp``.

Failure at ss_hot: incomplete settling in phase 2
-------------------------------------------------

The p2e window is 6.74 ns at ss_hot (7.13 ns at tt). At its end the summing nodes are still
1.9 mV apart, which leaves y1 about 3.5 mV short of a 100 mV step. The error decays with a time
constant near 1.6 ns, while the small-signal loop crosses unity at 209 MHz with 101 degrees of
margin, which would settle with about 0.8 ns. A slow component of this kind usually comes from a
pole-zero doublet, and the gain boosters of OTA1 (10 uA each, driving 24 um cascode gates) are the
first place to look.

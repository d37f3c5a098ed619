Flash comparator
================

Each of the seven comparators is a static preamplifier ahead of a two-input StrongARM latch and
its set-reset latch. The preamplifier has two NMOS pairs, each on its own tail. Pair P compares
inp (y2p) with refp, and pair N compares inn (y2n) with refn. Their drains are cross-summed into
two rppd loads, so the load currents differ by gm (inp - refp) - gm (inn - refn), which is zero
when y2 equals the tap difference refp - refn. The loads drive the input pair of the StrongARM.
Every tail takes its current from ``bias_cmp``, a gate line of the bias cell that mirrors the one
10 uA bench current. The ladder taps are decoupled by 1 pF each.

Ports
-----

=========  ==========================================================================
port       function
=========  ==========================================================================
inp, inn   y2p and y2n
refp       tap of the own threshold, against which pair P compares inp
refn       the mirrored tap, against which pair N compares inn
bias       ``bias_cmp`` of the bias cell, the gate line of the preamplifier tails
clk        clk_cmp, high to evaluate, low to precharge
q, qb      set-reset latch outputs, held from one decision to the next
vdd, vss   supply
=========  ==========================================================================

The bias cell has the new port ``bias_cmp`` ahead of vdd. Every bench that instantiates the bias
cell or a comparator connects it (the top level, comp_offset, model_flash, the int1 fixture,
int1_step, int2_loop, model_int2 and gain_y2).

Design choices
--------------

One tail a pair
  At the trip point each pair is balanced (inp at refp and inn at refn) and runs in weak
  inversion, where gm is the tail current over n UT. A common-mode step c on y2 then gives a
  threshold error of 2 c (gm_N - gm_P) / (gm_N + gm_P), so two equal tails hold the threshold
  even though the outer comparators run one pair near 0.45 V and the other near 0.75 V.

No kick on y2 or the taps
  The preamplifier draws a constant current, so no channel forms at the clock edge on y2 or on
  a tap. The StrongARM kick reaches only the preamplifier outputs, whose resistive loads hold
  them, and a small part couples back through the gate-drain overlap of the pairs. This is what
  the 4-input StrongARM lacked (see the note on comparator kickback).

Tails without cascodes
  The first preamplifier had a cascode on each tail and a diode with an rppd from vdd in each
  comparator. The cascodes cost two devices a comparator and headroom for the low pair. Without
  them the tails are made 2 um long, because at ss_cold the source of the pair near 0.45 V sits
  only about 0.11 V above ground. That pair then loses gm when y2's common mode falls, which is
  why the error grows with the threshold in the table below.

Bias line from the bias cell
  ``xcmp_s`` copies the PMOS diode of the common-mode branch (10 uA) into the diode ``xcmp_d``,
  which sets ``bias_cmp`` for 8 uA in each 8 um by 2 um tail. The line has its own branch and
  1 pF of decoupling, so the comparator clock does not reach ibias, ib1, ib2 or vcmi. This
  replaces the rppd and diode of each comparator (14 devices) by two.

Loads
  Each rppd load (0.5 um by 88 um) gives a gain of 3.3 at tt (2.7 at ss_hot, 3.9 at ff_cold) and
  drops about 0.35 V at tt, which puts the gates of the StrongARM pair near 0.85 V. A PMOS load would cost
  the same device count and give less gain against the weak-inversion pairs.

Output buffers
  The PMOS of the two inverters between the latch and the set-reset latch is 0.3 um by 0.45 um.
  The preamplifier hands the latch a larger input than the 4-input StrongARM had, and with the
  old 0.5 um by 0.13 um buffers q fell 97 ps after the clock at ff_cold with 200 mV, short of the
  0.15 ns that the DWA hold needs.

Ladder
  Each tap has 1 pF to ground. With the preamplifier the taps no longer need to follow y2, and
  30 fF and 1 pF gave the same trip points at tt within one bisection step. The string has 8
  resistors in place of 14, one body for each two units between taps. That body is 15.87 um
  long, not 15.6 um, because it has one pair of contact heads where two units have two. A DC
  run of the string alone put every tap within 0.07 mV of its level at tt, ss_cold and ff_cold
  (0.43 mV with 15.6 um bodies).

Results
-------

All figures are on the schematic without mismatch unless stated. ``threshold_error`` is the
model bench's figure, the largest distance of a trip point from its actual tap difference at y2
common modes of vcm - 10 mV, vcm and vcm + 10 mV. ``sndr_db`` is the model's gated SNDR at that
corner.

=========  ===============  ========  =========  =========  ============  ====================
corner     threshold_error  sndr_db   delay      delay      current a     threshold run
                                      2 mV       200 mV     comparator
=========  ===============  ========  =========  =========  ============  ====================
tt         1.15 mV          62.98 dB  0.44 ns    0.24 ns    18.0 uA       ``model_tt3``
ss_cold    2.98 mV          no run    0.82 ns    0.35 ns    14.7 uA       ``try/e7_ss_cold``
ss_hot     2.26 mV          59.99 dB  0.78 ns    0.38 ns    16.6 uA       ``model_ss_hot3``
ff_cold    1.30 mV          no run    0.29 ns    0.17 ns    20.0 uA       ``model_ff_cold3``
=========  ===============  ========  =========  =========  ============  ====================

The threshold runs are ``signoff sim signoff/gazrel.toml model --corner C --out build/s/RUN`` on
commit e7d6a42. At ss_cold and ff_cold the model bench stops in a block run before the model,
as described under open points, so no SNDR is printed there. At ff_cold the flash runs had
finished and their logs give the figure. At ss_cold the bench stops before the flash, and the
figure comes from a script that calls the bench's own flash function
(``measure.model_bench.simulate_flash``) with the corner's header and the same cells
(``build/try/flash.py``, run ``build/try/e7_ss_cold``).

The worst trip points lie on the outer comparators at vcm - 10 mV, with comparator 1 low and
comparator 7 high by the same amount. At ss_cold these are -2.98 mV and +2.98 mV, at vcm they
are within 1.1 mV, and at vcm + 10 mV within 0.2 mV.

The delay is taken from clk_cmp crossing half the supply to q crossing half the supply, the
larger of a rising and a falling q for 2 mV and the smaller for 200 mV, both for comparators
4 and 7. The scratch deck ``build/try/delay/delay_body.sp`` holds the bias cell and comparators
4 and 7, with inputs from sources through 250 ohm and 20 fF a side, taps from sources through
5 kohm with 1 pF, the clock through 50 ohm with 100 ps edges and 30 fF, and 2 fF on q and qb.
The inputs sit at minus, plus, minus and plus the overdrive about the nominal threshold in four
cycles, so that q changes at every decision. The figures are from commit e7d6a42. The current
is the mean over the three cycles from a separate supply of the two comparators, per
comparator, with a 2 mV decision each cycle, for comparators 4 and 7. It does not count the 10 uA of the bias line.

=========  ======================  ======================
corner     rising q / falling q    rising q / falling q
           2 mV                    200 mV
=========  ======================  ======================
tt         443 ps / 359 ps         326 ps / 242 ps
ss_cold    823 ps / 689 ps         481 ps / 346 ps
ss_hot     776 ps / 639 ps         520 ps / 380 ps
ff_cold    287 ps / 233 ps         225 ps / 170 ps
=========  ======================  ======================

The gain of the preamplifier at the trip point is 3.3 at tt, 3.6 at ss_cold, 2.7 at ss_hot and
3.9 at ff_cold, from a DC sweep of y2 by +-2 mV about the thresholds of comparators 4 and 7 in a
second scratch deck with the same sources (``build/try/delay/gain_body.sp``).

Review
------

A reviewer given only the specification and the block's plan simulated the flash on its own
(doc/design_review.rst, rows 48 to 56). The latch then precharged only its outputs, and its inner
drains kept a charge set by the previous decision: after a 0.3 V step of y2 the next trip point
of comparator 4 moved by up to 10.7 mV at every corner. Two PMOS now precharge the inner drains
as well. On the reviewer's copy this cut the memory to 0.12 mV at tt and added 5 ps to 19 ps to
the delay at 2 mV. The figures above are from before this change, and the CI run gives
``threshold_error`` with it. The delay on a realistic q load, the overshoot at ff_cold and the
state of the set-reset latches before the first decision stay open (``signoff/pending``).

Before this change
------------------

On commit 122dba9 (the first preamplifier, with cascodes and a resistor bias in each comparator)
the model bench gave 0.52 mV and 62.96 dB to 63.15 dB at tt (``build/s/model_tt_head``), and the
flash script gave 0.50 mV at ss_cold and 1.12 mV at ss_hot. The 4-input StrongARM of the first
cut moved the outer thresholds by 29 mV at tt.

Failed attempts
---------------

Falling q too early at ff_cold
  With the first buffers (PMOS 0.5 um by 0.13 um) q fell 97 ps after the clock at ff_cold with
  200 mV. Cause: the preamplifier hands the latch a large input, so the latch no longer sets the
  delay. A weaker write device of the set-reset latch (0.5 um by 0.3 um) gave 112 ps. The buffer
  PMOS of 0.3 um by 0.3 um gave 143 ps, and with both 158 ps and 0.79 ns at ss_cold with 2 mV.
  The buffer PMOS of 0.3 um by 0.45 um alone gives 170 ps and 0.83 ns and was kept.

Set-reset latch without output buffers
  Four devices a comparator could go if the latch outputs drove PMOS write devices of the
  set-reset latch directly. The write then fights the NMOS keeper, and the delay window closes:
  writes of 1 um by 0.13 um gave 88 ps at ff_cold, 0.7 um by 0.22 um gave 162 ps at ff_cold but
  0.97 ns at ss_cold with 2 mV, and 0.6 um by 0.25 um gave 1.58 ns at ss_cold. It was dropped.
  Its hysteresis was not measured.

Tails 1 um long
  Without the cascodes and with 1 um tails (commit d7c63a2) the worst error was 1.78 mV at tt in
  the model bench, and 2.89 mV at ss_hot and 3.60 mV at ss_cold in the flash script with the
  decision read from q and qb (runs ``model_tt2``, ``try/fix_ss_hot`` and ``try/fix_ss_cold``).
  Tails of 2 um gave 2.98 mV at ss_cold and were kept. Input devices of 16 um in place of 8 um
  left ss_cold at 3.60 mV (``try/w16_ss_cold``).

Decision read from q alone
  ``benches/model_flash.sp`` read a decision from q alone and called a run undecided only when q
  sat within a quarter of the supply of mid-rail. In the set-reset latch q rises only after qb
  has fallen, and near the trip point at ss_cold a run stopped 0.8 ns after the clock with q at
  0.05 V and qb at 0.14 V, a rising q in progress, which was read as low. Comparator 7 then gave
  +4.23 mV at vcm - 10 mV. The deck now asks for q and qb to sit each within a quarter of the
  supply of opposite rails, and runs the step again to 3 ns otherwise. The same comparator gave
  +2.98 mV. Note that comp_offset still reads q alone 1.5 ns after the clock edge.

Open points
-----------

The model bench stopped at ss_cold and ff_cold in block runs that the flash does not take part
in, on integrator 1's output common mode. The model bench note gives the cause and the fix, and
the bench now runs at the four corners. The whole modulator with this flash first stopped at
code 7 at the cold corners through lost sel changes in the DWA cosimulation
(doc/notes/dwa_cosim_sampling.rst).

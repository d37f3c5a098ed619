Clock generator timing
======================

Problem
-------

The first clock generator, on the estimated loads of ``benches/clkgen_timing.sp`` at tt, left
52 ps between the DAC gates turning off and phase 1 turning on, let clk_cmp rise 138 ps before the
last DAC gate was off, and gave phase edges of up to 409 ps.

Cause
-----

Phase 1 started from the p2 line itself, while the DAC drivers follow p2 by about 0.4 ns, and the
early-phase gates drove their lines without a buffer stage of their own.

Fix
---

Two long-channel inverters after p2 form a replica of the DAC-gate delay. Phase 1 starts from
their output p2r, and clk_cmp from the first of them. The early-phase gates and the phase drivers
were widened, and the delay stage of each chain was shortened from 0.5 um to 0.25 um, which gave
445 ps of gap, 225 ps of lead and a 6.82 ns window at tt. The window was then 6.26 ns at ss_hot.

Window at the slow corners
--------------------------

Problem
~~~~~~~

At ss_hot the integration window was 6.26 ns against 6.7 ns, with a clock of exactly 50% duty,
while the non-overlap gaps there were 661 ps and 1300 ps. The datasheet allows a duty of
50 +- 1%, and at 49% phase 2 has only 7.66 ns.

Cause
~~~~~

Phase 2 turned on about 1.9 ns after the rising clock edge and turned off (early phase first)
0.55 ns after the falling one. The long-channel inverter that sets the early-phase lead
delayed both edges of each chain, although only the opening edge needs it, and the two NOR
gates pulled their heavily loaded outputs through 0.5 um devices.

Fix
~~~

- The lead inverters (b1, b2) fall through a 1 um NMOS and rise through a 0.6 um PMOS of
  0.18 um length, so only the opening edge is delayed.
- The NOR gates got 1 um pull-downs and 4 um series pull-ups, and the early-phase pull-ups 6 um.
- The clock input inverter rises through a weak long-channel PMOS, so phase 2 ends about
  0.3 ns (tt) to 0.5 ns (ss) after the falling clock edge. Phase 1 gives that time up, and its
  sampling window stays above 4.7 ns at 51% duty.

``clkgen_timing`` now runs at 49, 50 and 51% duty. The run of ``signoff sim signoff/gazrel.toml
clkgen_timing --corner CORNER --at duty=0.49,0.5,0.51`` for each corner gave:

=========  ==========  ==========  ========  ==========  =================
corner     window 49%  window 51%  gap min   lead        sampling 51%
=========  ==========  ==========  ========  ==========  =================
tt         7.35 ns     7.66 ns     310 ps    237 ps      5.79 ns
ss_cold    7.05 ns     7.36 ns     429 ps    348 ps      5.06 ns
ss_hot     7.16 ns     7.47 ns     487 ps    360 ps      4.77 ns
ff_cold    7.47 ns     7.78 ns     209 ps    165 ps      6.36 ns
=========  ==========  ==========  ========  ==========  =================

The phase edges still reach 224 ps at tt and 333 ps at ss_hot against the 100 ps budget, and
the gap from the DAC gates to phase 1 still follows the DAC drivers, which turn off up to
0.64 ns after p2 at ss_hot.

Moving the end of phase 2 broke ``int1_step``, which stopped its transient 1 ns after its last
cycle and then missed the last p2e fall (0.8 ns after the clock edge at ss_hot) with "the top
case was not measured". The bench now runs 3 ns past its last cycle.

Sharper phase edges
-------------------

About 88% of the accepted time points of a whole-modulator cycle fall within 3 ns of the two
clock edges, where the steps are 15 ps to 25 ps. Sharper phase edges were tried to see whether
they shorten those windows. Each try widened the devices of both chains by the factor given,
without adding a device. Every figure is from ``clkgen_timing`` at tt and duty 0.5, and from the
8-cycle whole-modulator deck of the CPU time note (section "Timing of 8 cycles"), made from the
deck that ``signoff sim signoff/gazrel.toml mod_dc --corner tt --at vin=0`` wrote on 5161ae6
with the clock generator replaced. The bench runs are ``build/c/proj2/build/v1_tt`` and
``v2_tt`` and ``build/c/proj4/build/v3_tt``, and the 8-cycle decks sit in ``build/c/cyc8`` under
``base``, ``v1``, ``v2`` and ``v3``.

#. The c, pb, p, eb and e stages and the clk_cmp driver twice as wide.
#. As 1, and the NOR pull-downs twice as wide.
#. The c, pb, p, eb and e stages, the NOR pull-downs and the clk_cmp driver three times as
   wide, and the NOR pull-ups twice as wide.

=======  ========  =======  ========  =========  ========  ========  ==========
netlist  edge max  gap min  lead      window     accepted  rejected  iterations
=======  ========  =======  ========  =========  ========  ========  ==========
5161ae6  224 ps    310 ps   237 ps    7.509 ns   1176      415       6382
1        187 ps    339 ps   373 ps    7.444 ns   1318      461       7137
2        172 ps    345 ps   363 ps    7.489 ns   1311      473       7049
3        188 ps    326 ps   495 ps    7.790 ns   1435      517       7652
=======  ========  =======  ========  =========  ========  ========  ==========

Sharper edges made the whole modulator dearer, by 11% to 20% in Newton iterations, because
every faster phase edge sets shorter steps in the switches and summing nodes that it drives.
None of the three was kept. The slowest line stays the inverted early phase (p2eb) or p1b, which
rise through a PMOS whose gate comes from a lightly driven NOR or c stage. Reaching 100 ps on
every line needs a tapered chain with more stages, which the device budget does not allow, and
the runs above show that it would raise the CPU time further. The ``clock_edges`` target stays
open with the edges of 5161ae6 (224 ps at tt, 333 ps at ss_hot, from ``signoff sim
signoff/gazrel.toml clkgen_timing -j 2 --out build/c/clk_base``).

Bench length
------------

``clkgen_timing`` simulated five periods and measured the fourth clock cycle. The generator holds
no state beyond one cycle, so the bench now measures the first cycle after reset is released and
stops after three periods. Every figure of the 12 runs (four corners, three duties) moved by less
than 0.07 ps against the five-cycle bench, the runs take 40% fewer time points, and the planted
fault without the DAC-gate replica still misses ``clock_gap`` in all 12 runs (-167.75 ps to
-47.98 ps, run ``build/c/proj3/build/fault``). A largest step of 200 ps in place of the 20 ps
print step halved the time again but moved the slowest edge from 224 ps to 244 ps at tt, because
the 10% and 90% points were then interpolated across coarse steps, so the 20 ps cap stays.

Sampling time of phase 1
------------------------

Problem
~~~~~~~

With ``int1_step`` judging every two-step cycle, the drawn integrator 1 read 2.18% at ss_cold
and 2.48% at ss_hot, and the schematic 0.71% and 1.42%. Each phase 1 starts with the bottom
plates at the previous cycle's DAC levels, which kicks the input pins by about 22 mV (drawn) or
15 mV (schematic) for a two-step input. The kick decays through the datasheet's 250 ohm and
5 pF with about 1.55 ns, and when p1e fell it was still 12% to 13% of its peak on the drawn
netlist and 5% to 6% on the schematic.

Cause
~~~~~

The input switches conducted (gate 0.5 V above the input) only 4.5 ns (drawn) and 5.3 ns
(schematic) before p1e fell at ss_cold. The rest of phase 1 went to four delays in series:

- The DAC drivers turned the reference switches off 0.64 ns after p2 at ss_hot on the estimated
  loads, through 0.6 um and 0.8 um devices.
- The two long-channel inverters of the DAC-gate replica left 0.57 ns of gap at ss_hot to keep
  209 ps at ff_cold.
- p1 rises one stage after p1b, which is the line that ``clock_gap`` measures.
- The bootstrap's control node fell through a 0.5 um device, and its charge first lifted the
  bottom plate before the 2 um top device turned on. On the drawn netlist the control node
  carries 20 fF of wiring, so the gate was 0.5 V above the input only 1.1 ns after p1.

Fix
~~~

No device was added. The devices that turn each DAC gate off are twice as wide, the p2d pull-up
and the p2r pull-down of the replica are short-channel devices, so the replica follows the faster
drivers with 184 ps of gap at ff_cold, and p1 rises through 14 um. The lead inverters pull up
through 1 um (127 ps of lead at ff_cold). The clock input inverter pulls up through 0.5 um, which
ends phase 2 about 0.25 ns earlier at ss and spends the spare of the window at 49% duty on
phase 1. In the bootstrap the control pull-down is 2 um, the top device 6 um (three 2 um fingers
in ``layout/int1.tcl``, so the rows keep their height) and the input device 4 um. The layout
passes DRC and LVS with the same extent.

These changes moved the output common mode that ``int1_loop`` holds at ff_cold from 9.7 mV to
10.8 mV from vcm, beyond the bench's 10 mV check, which voids the margins. The larger bootstrap
of integrator 1, the DAC drivers and the faster rise of p1 each added a few tenths of a
millivolt. p1 now also falls through 7 um instead of 5 um, which brings it to 8.8 mV. The largest
common-mode error of ``int1_loop`` is now 8.9 mV (ss_cold, against 9.7 mV at ff_cold before), and
that of ``int2_loop`` 8.9 mV (ss_hot, against 8.2 mV at ss_cold before).

Delaying the fall of p1e through a weak NOR pull-down (0.5 um by 0.5 um) gave about the same
sampling time, but it slowed the rise of p1eb to 378 ps at ss_hot, so the end of phase 2 was
moved instead.

The rows of ``clkgen_timing`` (worst of 49, 50 and 51% duty) are:

=========  ===============  ===============  =================  ====================
corner     clock_gap        clock_lead       clock_window       sampling window, 51%
=========  ===============  ===============  =================  ====================
tt         310 to 262 ps    237 to 179 ps    7.35 to 7.25 ns    5.79 to 6.34 ns
ss_cold    429 to 388 ps    348 to 255 ps    7.05 to 6.92 ns    5.06 to 5.73 ns
ss_hot     487 to 396 ps    360 to 266 ps    7.16 to 6.99 ns    4.77 to 5.63 ns
ff_cold    209 to 184 ps    165 to 127 ps    7.47 to 7.40 ns    6.36 to 6.75 ns
=========  ===============  ===============  =================  ====================

The crossings of ``mk/crossings.toml`` give at least 184 ps, 127 ps and 6.99 ns. The slowest
phase edge is 223 ps at tt and 338 ps at ss_hot (the rise of p1b, which now drives larger p1
drivers). clk_cmp still rises 55 ps (ff_cold) to 108 ps (ss_hot) after the last DAC gate, and
129 ps or more before phase 1. The planted fault without the replica now leaves 63 ps (ff_cold)
to 123 ps (ss_hot) of gap, so ``clock_gap`` still catches it at every corner.

In ``int1_step`` the input switches now conduct 695 ps (schematic) and 870 ps (drawn) after the
last reference switch is off at ss_cold, and 290 ps and 345 ps at ff_cold:

=========  ====================  ====================  =====================
corner     conducting to p1e     kick left at p1e      input switch after
           fall, sch / drawn     fall, sch / drawn     the reference, sch
=========  ====================  ====================  =====================
ss_cold    5.34 to 6.15 ns       5.3 to 2.9%           1055 to 695 ps
           4.46 to 5.88 ns       12.0 to 4.6%
ss_hot     5.07 to 6.06 ns       6.4 to 3.1%           1178 to 691 ps
           4.27 to 5.80 ns       13.4 to 5.0%
ff_cold    6.60 to 7.03 ns       1.1 to 0.8%           506 to 289 ps
           6.33 to 6.94 ns       2.0 to 1.3%
=========  ====================  ====================  =====================

``int1_step.residual_pct`` (limit 0.5%) went from the first figure to the second:

=========  =================  =================
corner     schematic          drawn
=========  =================  =================
tt         0.628 to 0.543%    0.823 to 0.563%
ss_cold    0.709 to 0.442%    2.180 to 1.098%
ss_hot     1.415 to 0.887%    2.480 to 1.135%
ff_cold    1.184 to 1.080%    0.538 to 0.428%
=========  =================  =================

At ss the input switches still wait about 0.4 ns for the gap that 150 ps at ff_cold leaves there,
0.2 ns for p1 to follow p1b, and 0.2 ns (schematic) to 0.4 ns (drawn) for the bootstrap. The DAC
gates also turn off about 0.35 ns earlier in ``int1_step`` than on the 30 fF loads of
``clkgen_timing``. At ff_cold the kick has decayed to 0.8% when p1e falls, yet the schematic still
reads 1.1% in the cycles after a code change, so that error does not come from the input timing.
``int1_step`` at tt took 37870 Newton iterations against 40305 before.

Bootstrap voltages
~~~~~~~~~~~~~~~~~~

The P-side bootstrap was saved at ff_cold from the third cycle on. The peak device voltage is still
between the gate and the top plate of the top device (the same pair as gate to drain of the
charge device) as p1 rises:

=========================  ==========  ==========
figure                     before      after
=========================  ==========  ==========
top device, schematic      1.595 V     1.588 V
top device, drawn          1.605 V     1.563 V
control node, schematic    1.415 V     1.408 V
control node, drawn        1.398 V     1.374 V
=========================  ==========  ==========

The faster top device pulls the bottom plate of the schematic to -0.18 V (-0.05 V before) for a
few tens of picoseconds, which puts 1.45 V between p1 and the bottom plate across the starter
and the control pull-down, and 1.46 V between vdd and the control node across its pull-up. The
drawn bottom plate, with its wiring, dips only to -0.02 V. A starter of 0.85 um cut that to
1.40 V but raised the top device to 1.60 V, so the starter stays at 0.7 um.

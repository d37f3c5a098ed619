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

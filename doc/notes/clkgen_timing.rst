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

Lost sel changes in the DWA cosimulation
========================================

With the preamplified flash, mod_dc stopped at code 7 for good at ss_cold with vin = +0.2 V
and at ff_cold with vin = +0.2 V, and at ss_cold with vin = 0 it spent 13 cycles at code 7 before
it settled (``signoff sim signoff/gazrel.toml mod_dc --corner ss_cold --at vin=-0.2,0,0.2`` and
``--corner ff_cold --at vin=-0.2,0.2`` on 636fee7: mean_err_pct 1.76, 3.91 and 18.75 at ss_cold,
0.29 and 18.75 at ff_cold). The same run on 8e855d2, with the 4-input StrongARM, gave
mean_code 5.5 at ss_cold with vin = +0.2 V.

Cause
-----

A 14-cycle copy of the ss_cold deck with y1, y2, every latch output and every sel saved showed
the thermometer at 1111111 for eight cycles while sel stayed at 0111110, a pattern that the RTL
cannot give for seven ones at any pointer. The loop then fed back five elements instead of seven,
and integrator 1 ran into its rails. The comparators of the first cycle after reset decided
10 ps to 30 ps apart (q1 and q4 at 49.349 ns, q5 at 49.359 ns, q6 at 49.380 ns), so their bits
reached d_cosim at different times within one analog step.

d_cosim queues the input changes of a time step and replays them into the RTL once the step is
accepted. Each replayed change that gives new outputs calls the output routine, which marks as
changed only the outputs that differ from what it handed over last, and clears the flag of the
others. When two replayed changes each give outputs in the same call, the second clears the flags
that the first had set, while its own record already holds the new values, so those sel changes
never reach XSPICE and are never sent again. This reading of the code model's source (the
ngspice d_cosim code model, output and run routines) matches the record. Why the 4-input
StrongARM did not meet it at these inputs was not looked into.

Fix
---

``spice/dwa_cosim.sp`` takes each thermometer bit into an XSPICE flip-flop on a copy of the
comparator clock delayed by 0.9 ns after the input bridge, 1.0 ns after clk_cmp in all, which is
the longest comparator delay of the timing budget. All seven bits then reach d_cosim at one
instant, which it replays as one change. The DWA register still counts the decision that the
latches hold at the clock edge. A thermometer change now reaches sel 3.9 ns after clk_cmp, the
sum of the budgeted comparator delay and the 2.9 ns of the logic path, where it took the
comparator's own delay plus 3.0 ns before.

The 14-cycle copies with the sampling settle to codes 5 and 6 after 11 cycles at ss_cold and
after 9 cycles at ff_cold with vin = +0.2 V (``build/try/sm_ss_cold``, ``build/try/sm_ff_cold``).
The slow start comes from integrator 2, whose output common mode sits near 0.92 V during reset
at ss_cold and takes about 7 cycles after reset to come within 20 mV of vcm. Until then both
preamplifier pairs of every comparator are steered by the common mode, and the first codes are
not decisions of y2.

Other attempts
--------------

- Moving the whole logic delay into d_cosim (2.9 ns, no sel buffers), so that no output is ever
  held back by a truncated step: the stale sel remained (``build/try/cs_ss_cold``).
- Wider output reset switches in integrator 2 (4 um): the output common mode in reset fell
  from 0.92 V to 0.77 V at ss_cold, and the loop still stopped at code 7.
- The CMFB line of OTA2 tied to vbcm in reset: the common mode sat near 0.59 V from the start
  at ff_cold and the codes were right from the first cycle, but at ss_cold vbcm is not the
  running gate level in reset and the common mode fell to 0.31 V. It was not kept.
- No start-up pull-down in OTA2: no change in the common mode during reset.

The routed DWA delays of ``doc/notes/dwa_cosim_delays.rst`` stopped the loop with the same
signature (codes at 7, the loop without feedback). Whether this is the same cause is not yet
shown.

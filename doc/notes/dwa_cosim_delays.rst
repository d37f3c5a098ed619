Routed DWA delays in the cosim bridges
======================================

Problem
-------

With the routed slow-corner delays of the DWA in ``spice/dwa_cosim.sp`` (input bridge 0.26 ns,
core 0.485 ns, sel buffer 2.606 ns, output edges 0.17 ns and 0.15 ns), the whole modulator stopped
working at some inputs and corners. In the CI run of ``.ci/run`` on a clean clone of 47fc330,
``mean_code`` reached 43.75% FS at ss_cold with vin = 0 and 18.75% FS at ff_cold with vin = +-0.2 V,
``overload_recovery`` 18.75% FS at tt, and ``tran_sndr`` fell to 12.59 dB at tt. The codes of the
failing mod_dc runs sit at 7 from about the tenth cycle on, so the loop has lost its feedback,
not its calibration.

With the previous hand delays (0.1 ns, 0.35 ns, 2.55 ns, 0.16 ns) and nothing else changed,
``signoff sim signoff/gazrel.toml mod_dc --corner ff_cold --at vin=0.2`` gave 0% FS and the same
at tt gave 0.098% FS, as in the CI run on 830d59a. The delays alone cause the failure.

Cause
-----

Not found yet. Every routed path is well inside the half-period (thermo to sel 3.35 ns against
7.36 ns), and the clock and the thermometer pass the same input bridge, so a plain timing margin
does not explain it. The next step is a record of clk_cmp, thermo, the core's pointer and sel
through the first cycles of the ff_cold run at vin = 0.2 V, with each delay changed alone.

Fix
---

``spice/dwa_cosim.sp`` is back at the hand delays, and the routed figures stay in
``doc/notes/dwa.rst``. The row ``dwa_cosim_delays`` in ``signoff/pending`` keeps the item open
(attempt 1).

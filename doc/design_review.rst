Design review
=============

The plan of Gazrel was reviewed against the specification before any circuit was designed, and
twice more by reading the plan alone. Rows 23 to 30 come from a review of the first whole
modulator, which ran int1_step at three corners with its inner nodes saved, and from the work that
followed. Rows 31 to 34 come from a review of the bootstrapped switch by a reviewer given only the
specification and the block's plan, who simulated the block on its own. Rows 35 to 39 come from
the start-up work and the drawing of integrator 1. Rows 40 to 47 come from the review of the
landed design after the model and the drawn integrator, and from the review of the revised plan
that followed. Rows 48 to 56 come from a review of the preamplified flash by a reviewer given only
the specification and the block's plan, who simulated the flash on its own, and row 57 from the
first whole-modulator runs with it. Row 58 comes from the bench that judges every two-step input
of integrator 1, and row 59 from start-up runs read against the datasheet. Each row gives a case that failed on paper, how serious it
is, what was changed, and the test or run that now covers it. "Pending" means the part that
carries the fix is not built yet and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Loop benches held the switches in the integration phase and ran AC, so the summing nodes,
       the CMFB node and the CMFB capacitors, which touch only capacitors, took their operating
       point from gmin. The OTA ran open loop and the phase margin came from a wrong point.
     - serious
     - The loop benches run a transient to steady state, hold each capacitor-only node at its
       settled value through a 1 GH inductor, and fail when the output common mode or a summing
       node is more than 10 mV off.
     - ``int1_loop``, ``int2_loop`` (``cm_err_mv``, ``sum_err_mv``)
   * - 2
     - Reset shorted Ci, so the OTA input common mode became 0.6 V, which starves the input pair
       at ss_cold and 1.08 V, and int1_step never saw the right input common mode.
     - serious
     - Reset puts the summing nodes at vcmi and the outputs at vcm. int1_step settles for 16
       cycles with u - v = 0 before its steps.
     - ``int1_step``, ``startup``
   * - 3
     - The switched-capacitor CMFB had no reference for its control voltage, so the output common
       mode moved with that voltage over the corners by tens of millivolts.
     - serious
     - Each OTA brings out vbcm, a replica of the gate of its CMFB-controlled device, and the CMFB
       is referred to it.
     - ``startup``, the common-mode check of ``int1_loop`` and ``int2_loop``
   * - 4
     - OTA2 was sized for 55 degrees in the integration phase, but its feedback factor rises from
       about 0.3 to 0.7 in the hold phase while the comparators kick y2, leaving 22 to 37 degrees.
     - serious
     - Both OTAs are held to 55 degrees in their hold loops as well, by locked rows.
     - ``int1_loop`` (``hold_pm_deg``), ``int2_loop`` (``hold_pm_deg``)
   * - 5
     - Random comparator offsets of 15 mV sigma cost 2.3 dB of SQNR at the 10th percentile, so a
       part meeting the offset limit could miss 58 dB.
     - serious
     - The comparator is designed for 8 mV sigma. The model bench prints the 10th percentile of
       20 fixed seeds of random offsets at 15 mV and at comp_offset's measured sigma on the worse
       simulated threshold set: 58.50 dB and 58.86 dB at ss_cold (``model`` on cfaad2f, run
       ``m5_ss_cold``). See also row 19.
     - ``comp_offset``; ``model`` (``sndr_offset15_p10_db``, ``sndr_offset_measured_p10_db``)
   * - 6
     - The worst-corner SNDR came from a model with one small-signal OTA gain, while y1 swings to
       +-0.17 V a side where the gain compresses.
     - serious
     - The model bench and mod_dc take A(y1) and A(y2) from DC sweeps in each integrator's held
       integration phase at each corner (``gain_y1``, ``gain_y2``), and mod_dc prints the gap
       between the model's mean code and the transistors' (``model_gap_pct``, 0.68% FS at ff_cold
       with vin = 0 on d6f583d).
     - ``model`` (``sndr``), ``mod_dc`` (``model_agreement``)
   * - 7
     - About 600 MOSFETs at 300 time points a cycle made mod_sine alone up to two hours long.
     - serious
     - The modulator is to stay under 400 MOSFETs and 250 time points a cycle, with one DAC
       driver for both integrators and bisection for mismatch runs. 20 cycles were timed first.
       Not met yet: the modulator has about 520 MOSFETs and a cycle costs about 1.8 s at tt
       (row 23). Both stay on the pending list.
     - ``doc/notes/cpu_time.rst``, CI wall time
   * - 8
     - Seven StrongARM signal pairs put about 19 fC of kickback on y2 at each evaluation, and the
       resulting common-mode shift moves thresholds outward.
     - serious
     - The flash is always driven by OTA2 in hold, so its benches see the kickback, with a 5 mV
       budget for the threshold shift. The ladder taps are decoupled by only 30 fF, so that
       they take about the same common-mode kick as y2. The outer thresholds still move by up
       to 29 mV at tt, and the fix at the source stays open.
     - ``comp_offset``, ``mod_sine``; open on the pending list
   * - 9
     - The integration window came to 6.7 to 7.2 ns against a 7.0 ns budget.
     - minor
     - The window is 6.7 ns with 0.3 ns for the DAC drivers, at 50 +- 2% clock duty.
     - ``int1_step``, ``clkgen_timing`` (``clock_window``)
   * - 10
     - Nothing stopped sel from changing while the summing switch was still closed.
     - minor
     - The top plates open first, on the early phase, and clk_cmp rises after p2 has fallen.
       Phase 1 starts from a replica of the DAC-gate delay, so the reference switches are off
       before the sampling switches close.
     - ``int1_step``, ``clkgen_timing`` (``clock_gap``, ``clock_lead``), planted fault
       ``clkgen_no_replica``
   * - 11
     - The outer comparators move by up to twice a y2 common-mode error.
     - minor
     - The model bench bisects the trip points at y2 common modes of vcm - 10 mV, vcm and
       vcm + 10 mV, and the model gates ``sndr`` on the worst of the three sets. See row 46.
     - ``model`` (``sndr``, ``threshold_error``)
   * - 12
     - With 50 fF units the thermal noise at 95 C left no room for the stretch SNDR.
     - minor
     - 75 fF units, Cs1 = 525 fF a side. The model bench's ``.noise`` estimate gives -75.5 dBFS at
       ss_cold (run ``m5_ss_cold``) against the -70 dBFS of ``thermal_noise``.
     - ``model`` (``thermal_noise``)
   * - 13
     - The supply current left out the DWA core, which d_cosim does not simulate.
     - minor
     - Pending until mod_dc also runs the routed DWA netlist at transistor level on its own
       recorded codes. The DWA draws 0.060 mA at tt in its own bench (``make dwa_current``).
     - ``mod_dc`` (``idd_ma``), ``dwa_supply_current`` in ``signoff/pending``
   * - 14
     - OTA2 at 45 dB gave an int2 error just over its budget.
     - minor
     - OTA2 gain of at least 50 dB, int2 error of at most 1%.
     - ``int2_loop`` (``gain_db``)
   * - 15
     - The time-domain settling noise included the tone's own linear error.
     - minor
     - Tone bins are excluded from the time-domain figure.
     - ``settling_fit`` (``python3 -m model settling_fit``), which excludes them; its gap still
       misses 3 dB at two of nine points, pending
   * - 16
     - The reset test could pass having examined nothing.
     - minor
     - A locked row requires at least 100 examined output bits.
     - ``dwa_reset`` (330 bits checked on the RTL and on the synthesized netlist, none unknown, in
       ``signoff sim`` on ffbc8c5)
   * - 17
     - Hold timing of the pointer register needs the comparator's shortest delay.
     - minor
     - The comparator delay is at least 0.15 ns at ff_cold, the input minimum of the timing
       constraints.
     - ``dwa_flow`` takes 0.13 ns, the comparator's shortest delay at ff_cold, as its input minimum
       and holds with 0.21 ns of slack at the fast corner (``signoff sim`` on ffbc8c5); the
       comparator's own 0.15 ns target stays open as ``comparator_hold_delay``
   * - 18
     - DC inputs of 0 and +-200 mV put y2 exactly on thresholds in a noise-free run.
     - minor
     - Noted in the mod_dc bench; the mean code is unaffected.
     - ``mod_dc``
   * - 19
     - The gated SNDR row uses nominal thresholds, so with 15 mV sigma offsets the modulator can
       miss 58 dB while every row passes.
     - serious
     - The revised plan gates ``sndr`` on the simulated thresholds without mismatch (row 42) and
       records the random offsets beside it: the 10th percentile of 20 fixed seeds at 15 mV and at
       the sigma that comp_offset measures (row 5). At ss_cold these are 62.75 dB, 58.50 dB and
       58.86 dB (run ``m5_ss_cold``).
     - ``model`` (``sndr``, ``sndr_offset15_p10_db``, ``sndr_offset_measured_p10_db``)
   * - 20
     - An input within full scale but beyond the overload point can leave the modulator stuck
       until a reset that nothing requests.
     - serious
     - Recovery without reset is required. ``mod_overload`` drives 32 cycles at +0.4 V and 32 at
       -0.4 V, then holds 0.2 V, and the project's row ``overload_recovery`` holds its mean code
       to 2% of full scale at every corner. An on-chip reset after a run of end codes is kept in
       reserve, should a corner latch.
     - ``mod_overload`` (``overload_recovery``)
   * - 21
     - With the supply ramped under reset, the start-up figure could read zero cycles whether or
       not the CMFB starts.
     - serious
     - ``startup`` ramps the supply over 12 cycles with reset low, starts the CMFB line of each
       integrator at 0 V in one run and at the supply in the other, counts from the release of
       reset to the last cycle with either common mode outside 20 mV, and watches 40 cycles.
       The common mode is read at the end of each phase 2, where the CMFB refreshes.
     - ``startup`` (``settle_cycles_cmfb_low``, ``settle_cycles_cmfb_high``)
   * - 22
     - No bench measured the common-mode loops, which can ring unseen by every differential row.
     - serious
     - Both loop benches place a Tian probe in the CMFB line and measure the common-mode loop
       in both phases. The project's rows ``ota1_cm_pm``, ``ota1_cm_hold_pm``, ``ota2_cm_pm``
       and ``ota2_cm_hold_pm`` hold each to 55 degrees at every corner.
     - ``int1_loop``, ``int2_loop`` (``cm_pm_deg``, ``cm_hold_pm_deg``)
   * - 23
     - One CI run simulates about 4,560 whole-modulator cycles. At 7 s a cycle (495 MOSFETs, 377
       accepted time points a cycle) CI took 446 CPU-minutes and mod_sine timed out, and a 2-core
       machine would pass the 120-minute CI limit.
     - serious
     - The modulator decks set their largest step (1 ns) instead of inheriting the 0.2 ns print
       step, restore the truncation factor that ngspice lowers to 1 for XSPICE decks (7, and 3 for
       mod_sine, which stopped with "timestep too small" at 7), and the DWA bridges carry real gate
       delays. A cycle costs about 1.75 s at tt on 481 MOSFETs, still over the 1.3 s and 400
       MOSFET budgets, so the whole run still needs more than 150 CPU-minutes. Both stay pending.
     - ``doc/notes/cpu_time.rst``, ``doc/notes/device_budget.rst``, CI CPU-minutes
   * - 24
     - The loop bench instantiated ``int1_core``, which is not a sign-off cell, so its phase
       margins would run on a schematic once integrator 1 is drawn.
     - serious
     - ``int1`` brings out oap, oan, cmd and cmg, the top joins them, and ``int1_loop`` and
       ``int1_step`` instantiate ``int1`` itself.
     - ``int1_loop``, ``int1_step``
   * - 25
     - A layout fault that couples a phase line into a summing node nets no charge between the two
       p2e falls that ``int1_step`` compares, so it would not be caught.
     - minor
     - Not built as a coupling fault. A fault caught by ``int1_residual`` would rerun the
       extracted ``int1_step`` at four corners in every CI run, against a CPU budget that is
       already exceeded. The planted layout fault packs the capacitor units too close, and DRC
       catches it.
     - ``signoff/int1.toml`` fault ``int1_unit_gap``
   * - 26
     - At ss_cold the input transmission gates are near threshold at mid-rail, and the bottom
       plates end phase 1 about 40 mV from the input.
     - serious
     - Each input unit is one NMOS switch whose gate comes from a bootstrapped driver, one a side
       (``spice/bootstrap.sp``), with Ron x Cs at most 0.095 ns over 0.4 V to 0.8 V at ss_cold.
       A gate-to-top-plate transient of 1.53 V in the bootstrap at ff_cold stays open.
     - ``int1_step`` at every corner, ``doc/notes/int1_corners.rst``
   * - 27
     - At ss_hot the top plates and summing nodes recover from the p2e edge with a 1.5 ns time
       constant, twice what the loop crossing gives.
     - serious
     - A shorter, wider OTA1 input pair, a wider cascode bias diode, smaller CMFB capacitors and
       twice as wide DAC switches. The time constant is now 0.95 ns to 0.98 ns, which gives 7.0
       time constants in the window, with a slower 1.1 ns tail over the last 2 ns.
     - ``int1_step`` (``int1_residual``)
   * - 28
     - vcmi sagged at start-up and recovered over about 14 cycles.
     - serious
     - vcmi now comes from a source follower on its own mirror and replica diode. The sag that
       remains comes from integrator 1 leaving reset with its output common mode near 1.05 V,
       which the CMFB brings down over about 10 cycles. It stays pending.
     - ``int1_step``, ``startup``
   * - 29
     - The integration window was 6.26 ns at ss_hot with an exact 50% clock, against 6.7 ns, and
       at 49% duty phase 2 has only 7.66 ns.
     - serious
     - The lead stages of the clock generator delay only the opening edge, the NOR gates are
       stronger, and phase 2 ends 0.3 ns to 0.5 ns after the falling clock edge. The window is
       at least 7.05 ns at 49% duty at every corner, and ``clkgen_timing`` runs at 49, 50 and
       51% duty.
     - ``clkgen_timing`` (``clock_window``, ``clock_gap``, ``clock_lead``)
   * - 30
     - A DAC driver that precharges its output in phase 1 leaves the output of an unselected
       element floating through the whole of phase 2, where leakage at 95 C can discharge it.
     - serious
     - The DAC drivers stay static gates.
     - ``doc/notes/device_budget.rst``
   * - 31
     - At every rising edge of p1 the bootstrap's bottom plate rises before its gate, so the top
       plate reaches 1.57 V and its top device and charge device see 1.57 V for about 77 ps at
       ff_cold (1.43 V at tt), beyond the 1.32 V of the lv devices.
     - serious
     - Open. Holding the bottom plate at vss until the top device conducts (a stronger charge
       device driven from p1 through three inverters) brought it to 1.38 V in the review's
       simulation, at 6 more devices a bootstrap. Stays pending.
     - ``bootstrap_stress`` in ``signoff/pending``
   * - 32
     - At turn-off the gate discharged through 0.5 um, so at ss_cold it was still 1.27 V 0.2 ns
       after p1 fell, and the input switch was on while the reference drove the bottom plate.
     - serious
     - The discharge device is 2 um and its cascode 4 um; the review's simulation gave 0.19 V at
       0.2 ns, and Ron x Cs rose to 107 ps (124 ps with fast capacitors), within 0.15 ns.
     - ``int1_step``, ``int1_loop`` and ``int2_loop`` at every corner
   * - 33
     - The clock couples the bootstrap's control node to 1.37 V at ff_cold, about 4% over the
       supply.
     - minor
     - Open, with ``bootstrap_stress``: a few fF from the control node to vdd is the proposed
       fix, not simulated.
     - ``bootstrap_stress`` in ``signoff/pending``
   * - 34
     - From a discharged boost capacitor, the first phase 1 after power-up reaches only 0.11 V of
       gate, so its sample is lost.
     - minor
     - None needed: the modulator discards the cycles after reset (mod_dc and mod_sine settle
       for 32 and 16 cycles), and the switch recovers on the next cycle.
     - ``mod_dc``, ``mod_sine``
   * - 35
     - The output reset switches of integrator 1 were NMOS with their source at vcm, nearly off at
       the slow corners (1.9 Mohm at ss_cold), so integrator 1 left reset with its output common
       mode near 0.83 V to 1.05 V and vcmi dipped for about eight cycles.
     - serious
     - 4 um PMOS switches gated by rstb; the output common mode is 0.626 V at ss_cold and
       0.617 V at ss_hot at the end of the first cycle (doc/notes/int1_reset.rst).
     - ``startup`` and ``int1_step`` at every corner
   * - 36
     - OTA1's and OTA2's cascode bias diodes and vbcm replicas hold each other off from a supply
       ramp. At ss_cold vbcm of OTA2 fell to 0.09 V and start-up took 41 cycles.
     - serious
     - A 0.3 um by 1 um NMOS in each OTA pulls the cascode bias down in reset; ``startup`` gives
       7 cycles at ss_cold.
     - ``startup`` at every corner
   * - 37
     - In the first redraw of integrator 1 the bootstrapped gates ran through the trunks and
       carried 79 fF each, so the boost collapsed and the extracted residual reached 13.4% at
       ss_cold.
     - serious
     - The bootstrap nets stay beside their rows with the boost capacitors next to them (about
       20 fF), 400 fF boost capacitors, the CMFB switched capacitors beside their switches, and
       5 um top-plate switches. The extracted residual is at most 0.26% over the corners
       (doc/notes/int1_layout.rst).
     - ``int1_step`` in ``signoff/int1.toml`` at every corner
   * - 38
     - With the channel tracks in alphabetical order, cmg ran beside p1 (4.6 fF), and the drawn
       integrator 1 held its output common mode 67 mV to 109 mV from vcm over the corners in
       ``int1_loop``, which voided every OTA1 margin.
     - serious
     - Phase lines first and the CMFB line between the two sides of a pair in every CMFB
       channel, the cmg trunk beside cmd: 16 mV to 26 mV. Larger sense capacitors, a half-width
       line dummy and a wider replica sink hold it within 8.5 mV on a copy of the extracted deck,
       but put the schematic up to 17 mV high. ``signoff/gazrel.toml`` keeps the schematic of
       integrator 1 until then (doc/notes/int1_extracted_cm.rst).
     - ``int1_layout`` in ``signoff/pending``
   * - 39
     - On the extracted netlist of integrator 1, ``int1_loop`` finds no first operating point at
       tt and ff_cold with KLU, and the sparse solver fails at ss_cold. The matrix is near
       singular (floating bootstrap and CMFB nodes), so the result hangs on the pivot order.
     - serious
     - Open. The loop bench needs holds on those nodes, or another start, before the drawn cell
       can replace the schematic in ``signoff/gazrel.toml``.
     - ``int1_layout`` in ``signoff/pending``
   * - 40
     - The plan's ideal SQNR of 61.8 dB was one draw of a locked pattern. Without noise an exact
       coherent tone reads 61.8 dB to 67.8 dB for amplitudes within 0.7% of each other, so the
       test of the ideal loop compared two draws.
     - minor
     - The test compares the median of 20 fixed seeds with 1e-12 V^2 of dither with the plan's
       63.3 dB within 0.5 dB. The median is 63.13 dB and the 10th percentile 61.82 dB (pytest
       on cfaad2f).
     - ``test_ideal_sqnr_matches_architecture``
   * - 41
     - One 1024-sample record of the ideal loop on mod_sine's settings reads 61.5 dB to 66.1 dB
       with its start phase, so ``tran_sndr`` beside one model record cannot show a model error of
       1 dB.
     - serious
     - The model bench runs the model on mod_sine's settings (1024 samples, tone bin 7, 16 cycles
       after reset) with the corner's block figures for 20 fixed seeds of dither and prints the
       10th and 90th percentiles of SNDR, third harmonic and the share of codes 0 and 7, the last
       also for the ideal loop. mod_sine prints ``hd3_dbc`` and the share of each code.
     - ``model`` (``band_*``, ``ideal_outer_share_*``), ``mod_sine``
   * - 42
     - The 4-input StrongARM drew its channel charge from y2 when its tail closed, and the outer
       thresholds moved by -29, -12, -19 and +28 mV (comparators 1, 5, 6 and 7) at tt. The model
       bench gave a threshold error of 46.8 mV and 56.81 dB at tt on 8e855d2.
     - serious
     - A static preamplifier, two NMOS pairs on their own tails cross-summed into rppd loads, ahead
       of a two-input StrongARM, so that no channel forms on y2 or a tap at the clock edge. The
       threshold error is 1.15, 2.98, 2.26 and 1.30 mV and ``sndr`` 62.93, 62.75, 60.35 and
       63.04 dB at tt, ss_cold, ss_hot and ff_cold (doc/notes/model_bench.rst, doc/notes/flash.rst).
     - ``threshold_error`` and ``sndr`` in ``model`` at every corner
   * - 43
     - ``doc/make_plots.py`` imports matplotlib, which the requirements did not install, so the
       datasheet plots could not be made on a fresh machine.
     - minor
     - matplotlib is in ``requirements.txt``.
     - the Python environment of ``.ci/run`` on a clean clone
   * - 44
     - The model bench's 14 threshold bisections, mod_dc's own block runs at every corner and a
       fault on ``model_agreement`` would have raised the whole run to 320 to 360 CPU-minutes,
       beyond what a 2-core machine finishes in 120 minutes.
     - serious
     - A CPU table of every bench (doc/notes/cpu_time.rst), bisections of 7 steps inside the model
       bench, mod_dc's block runs cut to A(y1) and A(y2) and its settling to 10 cycles, and the
       model fault aimed at ``sndr``. The CI run on b5bbac2 still took 303.4 CPU-minutes against
       the 219 of the run before this work (doc/notes/cpu_time.rst); the cheaper cycle is the
       next step.
     - the CPU table, ``cpu_budget`` in ``signoff/pending``
   * - 45
     - A model fault cannot be shown while ``sndr`` fails without it, and once integrator 1 is
       drawn inside the modulator a slip in one of its cells no longer reaches the simulated
       netlist.
     - minor
     - The slip is in the ladder, which stays schematic: the lowest two-unit body typed ten times
       too long (``tests/faults/ladder_unit_length.patch``). It gives 53.78 dB at tt against
       62.93 dB without it, and it is a ``[[fault]]`` on ``sndr`` now that ``sndr`` passes at
       every corner.
     - the faults check of ``signoff/gazrel.toml``
   * - 46
     - A 4-input preamplifier with square-law pairs keeps the outer thresholds' sensitivity to
       y2's common mode, about 21 mV for the 10 mV that the CMFB allows.
     - minor
     - Each preamplifier pair has its own tail and runs in weak inversion at the trip point, and
       ``threshold_error`` is the worst over y2 common modes of vcm - 10 mV, vcm and vcm + 10 mV.
       The worst trip points lie on the outer comparators at vcm - 10 mV.
     - ``threshold_error`` in ``model``
   * - 47
     - Two independent 1024-sample records differ by more than 1.5 dB with a probability of about
       0.44, so comparing one model record with mod_sine at four corners would flag a block
       figure that is not missing.
     - minor
     - A block figure is sought only where mod_sine's SNDR falls outside the model's band (10th to
       90th percentile of 20 seeds), or where its third harmonic or share of codes 0 and 7 differs
       from the band.
     - ``make corners`` against the ``band_*`` figures of ``model``
   * - 48
     - The latch precharged only its outputs, so its inner drains kept a charge set by the previous
       decision. After a 0.3 V step of y2 the next trip point of comparator 4 moved by up to
       10.7 mV at every corner, twice the 5 mV that the plan gives kickback, and no bench makes two
       decisions in a row.
     - serious
     - Two PMOS precharge the inner drains as well. On the reviewer's copy the memory fell to
       0.12 mV at tt and the delay at 2 mV rose by 5 ps to 19 ps.
     - ``threshold_error`` and the delays in ``model``; a two-decision bench is pending
       (``comparator_memory`` in ``signoff/pending``)
   * - 49
     - q rises through the 0.3 um keeper alone, so the delay grows by about 16 ps a femtofarad of
       load. At ss_cold with 2 mV it is 801 ps on the 1 fF of the benches, 955 ps on 10 fF and
       1123 ps on 20 fF, against the 1.0 ns of the timing budget, while a DWA input pin is
       2.7 fF to 5.3 fF before wiring.
     - serious
     - Open. A complementary pull-up on each side gave 935 ps on 20 fF on the reviewer's copy.
       The benches are to load q with the DWA pin and an estimated wire first.
     - ``comparator_q_load`` in ``signoff/pending``
   * - 50
     - The shortest delay at ff_cold with a large input is 169.5 ps with the bench clock, 175 ps
       with clk_cmp from clkgen and 156 ps with an ideal 30 ps edge, against the 150 ps that the
       DWA hold needs.
     - minor
     - None yet. The figure is to be rechecked with the real q load of row 49.
     - the delay table of doc/notes/flash.rst
   * - 51
     - At ff_cold with +-0.5 V on y2, set and reset overshoot to 1.407 V and the latch outputs to
       1.371 V for tens of picoseconds at the clock edges, beyond the 1.32 V rating.
     - minor
     - Open. The figures are to be set against the kit's rule for transients.
     - ``comparator_overshoot`` in ``signoff/pending``
   * - 52
     - The regeneration time constant is about 130 ps at ss_cold, so a decision within about
       0.2 uV of a threshold (about 4e-6 of the decisions near one) would miss phase 2.
     - minor
     - None. A late decision costs one element for one cycle.
     - reasoned from the reviewer's delay runs
   * - 53
     - The set-reset latches have no defined state from power-up to the first decision: the
       operating point leaves q = qb = 0.58 V at tt, the seven comparators then draw 165 uA
       against 126 uA, and the first dout after reset is not defined.
     - minor
     - Open. The latches can be cleared by rstb, or the datasheet says that the first code after
       reset is not defined.
     - ``comparator_power_up`` in ``signoff/pending``
   * - 54
     - The two preamplifier tails of the outer comparators carry 5.8 uA and 6.9 uA at ss_cold, so
       their thresholds move by 0.10 mV to 0.14 mV for each millivolt of y2 common mode, while the
       comment claimed that a common-mode step leaves the threshold in place.
     - minor
     - The comment now says so. ``threshold_error`` covers y2 common modes of vcm +- 10 mV.
     - ``threshold_error`` in ``model``
   * - 55
     - The bias cell draws 41 uA from vdd with the new comparator line, against its 40 uA budget.
     - minor
     - Open.
     - ``bias_current`` in ``signoff/pending``
   * - 56
     - comp_offset said that kickback moves trip points by tens of millivolts, where the reviewer
       measured at most 0.45 mV, and it reads q alone 1.5 ns after the clock edge.
     - minor
     - The comment is corrected. The reviewer found that reading q alone does not bias the
       result for this comparator, whose slowest decision took 1.28 ns at 50 uV. It is to read q
       and qb as model_flash does if the comparator becomes slower.
     - ``comp_offset``
   * - 57
     - With the preamplified flash the whole modulator stopped at code 7 at ss_cold and ff_cold
       with vin = +0.2 V, because d_cosim lost sel changes when two thermometer bits reached it
       at different times within one analog step, and the loop ran on a stale sel.
     - serious
     - The bridges take the thermometer into flip-flops 1.0 ns after clk_cmp, so that all bits
       reach the logic at one instant (doc/notes/dwa_cosim_sampling.rst).
     - ``mod_dc`` at ss_cold and ff_cold
   * - 58
     - After a two-step input the bottom plates return part of the DAC charge to the input pins,
       so the next two-step sample misses by up to 2.5%.
     - serious
     - Open after three attempts (1.11% at ss_cold, drawn, CI run on 32762fb).
     - ``int1_step``
   * - 59
     - The datasheet said that rst_n holds the integrators at their common mode, but the DAC keeps
       acting during reset, so the first codes after release are not valid.
     - minor
     - Pin table corrected; the user discards the first 8 codes (startup, CI run on 32762fb).
     - ``startup``

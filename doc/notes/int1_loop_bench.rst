Integrator 1 loop bench
=======================

``benches/int1_loop.sp`` measures the loop gains of integrator 1 by Tian's method. It runs
integrator 1 with the clock generator, the DAC drivers at k = 4 and a +50 mV input for 24 cycles,
so that u - v = 0 and y1 stays near zero. Integrator 2 is held in reset, so that its sampling
capacitors load y1 in phase 1 as in the modulator while the fixed DAC code cannot rail OTA2. The
bench then sets the switches to the DC gate levels of one phase, holds the capacitor-only nodes at
the values they had 200 ps before the last fall of p2e (or p1e), and runs four AC analyses for
each phase. You run it with ``signoff sim signoff/gazrel.toml int1_loop --corner tt``.

The supply, bias, references, input network, clock, DAC drivers, integrator 1 and integrator 2
in reset come from ``benches/int1_fixture.inc``, which every bench that holds integrator 1 includes
(the model bench too). The deck adds its input and DAC sources, the Tian probes, OTA1's CMFB
start-up path and the holds.

=============================  ===================================================================
fixture node                   meaning
=============================  ===================================================================
inp_s, inn_s                   input source side of the 250 ohm and 5 pF network (deck drives)
sel0 to sel6                   DAC selection into the drivers (deck drives)
oa_p, oa_n                     OTA1 outputs, joined to y1p and y1n by the deck
cm_fb, cm_ota                  CMFB line, from the CMFB and into OTA1, joined by the deck
y1p, y1n, y2p, y2n             integrator outputs
vclk_src, vrst_src             clock and reset sources (DC values start in phase 1 and in reset)
=============================  ===================================================================

Moving the deck onto the fixture changed only the order of elements and nodes. On commit 12b0fda
and after the move, ``signoff sim signoff/gazrel.toml int1_loop --corner tt`` gave pm_deg 87.573
and 87.572, hold_pm_deg 72.892 and 72.901, cm_pm_deg 89.042 and 89.041, cm_hold_pm_deg 103.50
and 103.49, gain_db 64.841 in both, ugf_mhz 351.86 in both, cm_err_mv 6.698 and 6.629 and
sum_err_mv 6.943 and 6.973. The differences are the scatter of reltol 1e-4 under a new matrix
order. The runs took 123 and 136 CPU-seconds.

Operating point
---------------

The first operating point is taken in phase 1 and in reset, where every switched node has a path
to a source. The CMFB lines of OTA1 and OTA2 touch only capacitors and gates, so each is tied to
its OTA's replica gate (vbcm) through 1 Mohm. For OTA1 this is a behavioural conductance that
decays within 1 ps of the transient and is switched off for the held analyses. For OTA2 it is a
plain resistor, because integrator 2 is in reset and its line would float in every held
operating point.

The summing nodes and OTA1's CMFB line are held through 1 GH. During the transient the holds sit
behind 1 Tohm and 1 nH, and they become 1 ohm and 1 GH afterwards. Each hold source carries a DC
servo (VCVS) from y1. The summing-node holds move by half the differential error of y1, and the
CMFB hold by ten times the common-mode error, both against the settled values. Halving both servo
gains moves every margin by less than 0.1 degree. Ten times the gains lets the held operating
point converge to a railed state, so keep them as they are.

The run sets reltol = 1e-4, chgtol = 1e-14 and the Sparse solver in its own ``.option`` line,
whatever the configuration sets. At reltol 1e-3 the settled output common mode moves by 5 mV at
tt, while 1e-4 and 1e-5 agree within 0.1 mV. With KLU at reltol 1e-4 the first operating point
fails at ss_cold (singular matrix at a bottom plate of integrator 2) and falls back to a transient
operating point.

Figures
-------

==================  =====================================================================
figure              meaning
==================  =====================================================================
pm_deg              phase margin of the differential loop in phase 2
hold_pm_deg         phase margin of the differential loop in phase 1 (Ci1 alone, Cs2 load)
cm_pm_deg           phase margin of the common-mode loop, probed at the CMFB line, phase 2
cm_hold_pm_deg      the same in phase 1
gain_db             OTA1 differential gain at 10 kHz in phase 2
ugf_mhz             unity-gain frequency of the phase 2 differential loop
cm_err_mv           worst distance of the held output common mode from vcm
sum_err_mv          worst distance of a settled summing node from vcmi at the same instant
y1_err_mv           held differential y1 against its settled value
hold_shift_mv       worst distance of a held node from its settled value
vcmi_sag_mv         static vcmi less vcmi at the sampling instant (not checked)
==================  =====================================================================

Every margin is printed as -999 when cm_err_mv, sum_err_mv, y1_err_mv or hold_shift_mv is above
10 mV, or when a loop has no unity-gain crossing or is not negative feedback at 10 kHz.

Results
-------

The table lists the figures on the schematic, with OTA1 as gain-boosted and integrator 2 as of
this run. Margins are in degrees, ugf_mhz in MHz, gain_db in dB and the errors in mV.

=========  ======  =======  =====  ========  ===  ====  ======  =======  ========
corner     pm      hold_pm  cm_pm  cm_hold   ugf  gain  cm_err  sum_err  vcmi sag
=========  ======  =======  =====  ========  ===  ====  ======  =======  ========
tt         95.8    78.2     93.6   107.4     224  66.9  5.6     3.9      0.7
ss_cold    -999    -999     -999   -999      415  65.6  381     25.4     -28
ss_hot     101.3   70.2     96.2   115.2     209  59.6  8.9     6.4      24.1
ff_cold    -999    -999     -999   -999      259  69.6  10.2    6.2      1.3
=========  ======  =======  =====  ========  ===  ====  ======  =======  ========

At ff_cold the output common mode settles 10.2 mV above vcm, so the margins are voided. Before
the check they read 90.5, 82.7, 93.9 and 104.3 degrees. At ss_cold y1 does not rest at zero
(it settles near 80 mV, see ``int1_step_slow_corners.rst``), and the held phase 1 operating point
does not converge.

Tian probe
----------

The probe is a series voltage source from the driving node to the loaded node and a shunt current
source into the loaded node. ``tests/cases/tian_probe.sp`` applies the same arithmetic to a
two-pole loop whose answer is known (39.17 dB, 119.5 MHz, 56.45 degrees), once differential and
once single-ended, and exits with 1 when either is off. Run it with
``ngspice -b tests/cases/tian_probe.sp`` after you change the probe code. A loop with its feedback
sign reversed reads 236 degrees there, which is why the bench checks the phase at 10 kHz.

Failure: every node NaN at the first operating point
----------------------------------------------------

The phase sources carried their time-zero level as the DC value, and both phases are low at time
zero. In the operating point every sampling capacitor plate touched only capacitors and open
switches, so gmin and source stepping failed. ngspice then fell back to a transient operating
point, which failed with the 1 GH holds in the circuit and left every node NaN. The control
script went on with empty vectors, which caused the later errors about ``v(y1p,y1n)`` and
``length(v(vdd))``. With p1 and p1e high in the DC values, the old deck solves at the first try.

The bench now starts in phase 1 and in reset, as described above, and takes its phases from
``clkgen``, so that one DC value on the clock source sets a whole phase for the held analyses.

Failure: held output common mode at 0.33 V
-------------------------------------------

With the CMFB line held at a fixed value, the output common mode had no feedback at DC. The held
value differed from a true DC balance by 0.15 mV, and the common-mode gain from the line to the
outputs turned that into 0.27 V. The differential holds of the summing nodes have the same
hazard through OTA1's differential gain. The DC servos described above remove it.

Failure: timestep too small at ss_cold and ff_cold
--------------------------------------------------

With integrator 2 in the bench, the transient first stopped at its first time point at ss_cold
("trouble with node vtn#branch"), because OTA2's CMFB line floated in the operating point. Once
that line had a 1 GH start-up path, the same failure came back at ff_cold ("vtc#branch") after a
change of solver settings. Five 1 GH branches were then in the transient, and each puts a
coefficient L/h of up to 1e30 into the matrix when ngspice cuts the first time step down, which
is the likely cause. The start-up paths now use no inductor, the holds carry 1 nH until the
transient is over, and both corners run.

Failure: summing nodes 28 mV below vcmi at ss_hot
-------------------------------------------------

The bench first compared the held summing nodes with vcmi in the held operating point, where
vcmi has its static value (0.315 V at ss_hot). In operation vcmi falls to 0.25 V in the first ten
cycles, while the output common mode comes down from reset, and recovers with a time constant
of about 14 cycles (0.29 V after 24 cycles, 0.313 V after 58). The summing nodes follow it within
a few millivolts. The bench now compares each summing node with vcmi at the same instant of the
transient and prints the sag as vcmi_sag_mv. A time constant this long is consistent with the
common-mode charge of both integrators' summing nodes draining through the 30 kohm of the bias
block, so the sag is a finding on the bias block and not on the bench.

ngspice notes
-------------

- ``let x = a > b`` is read as an output redirect. Write comparisons inside ``if``.
- A ``.save`` list also applies to ``op`` and ``ac``. The bench saves a few nodes for the
  transient and then issues ``save all``.
- ``{$plot}.vector`` reaches a vector of an earlier plot. ``$plot.vector`` does not.
- signoff voids a run when a failed ``meas`` is used later, and when a line starts with
  ``error:``. The bench measures a crossing only when the curve has one, and prints voided
  margins as -999.

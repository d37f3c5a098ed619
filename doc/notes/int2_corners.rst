Integrator 2 at the four corners
================================

Integrator 2 now passes ``int2_loop`` at tt, ss_cold, ss_hot and ff_cold, with every held
operating point within the bench's 10 mV check. Two faults of integrator 1 had the same cause
(see ``int1_corners.rst``), and the same fixes were carried over.

Results
-------

The figures come from ``signoff sim signoff/gazrel.toml int2_loop --corner CORNER --out DIR`` on
the schematic with the files of this change (runs ``/tmp/d/f_tt``, ``/tmp/d/w2_int2_loop_ss_cold``,
``/tmp/d/f_ss_hot`` and ``/tmp/d/f_ff_cold``). Margins are in degrees, errors in mV.

=========  =====  =======  =====  ========  ======  =======  ==============
corner     pm     hold_pm  cm_pm  cm_hold   cm_err  sum_err  settle_err (%)
=========  =====  =======  =====  ========  ======  =======  ==============
tt         92.4   77.4     91.6   104.0     4.9     3.0      2.0
ss_cold    101.9  77.5     87.6   106.8     7.2     3.1      6.9
ss_hot     97.9   77.7     93.1   109.0     6.8     3.4      9.3
ff_cold    89.6   77.8     92.0   102.8     6.2     4.0      0.6
=========  =====  =======  =====  ========  ======  =======  ==============

Before this change the same bench (``/tmp/d/base_CORNER``) passed at tt, ss_hot and ff_cold and
stopped at ss_cold with an output common-mode error of 25.6 mV and a summing-node error of
13.2 mV. The settled y2 there was 55 mV differential, against about 1 mV at the other corners.

Sampling switches at ss_cold
----------------------------

Cause. The y1 sampling switches were transmission gates of 1 um NMOS and 1 um PMOS. At 1.08 V
and -20 C both halves are near threshold at the 0.6 V common mode, so the bottom plates did not
reach y1 by the end of phase 1. The error moved both the differential charge and the common-mode
charge into the summing nodes.

Fix. Each side now samples through seven 2 um NMOS switches on the gate of one bootstrap
circuit (``spice/bootstrap.sp``), as integrator 1 does. The fourteen PMOS halves are gone and the
two bootstraps add eighteen MOSFETs, so integrator 2 grows by four.

The width matters to integrator 1, because these switches put the sampling capacitors of
integrator 2 on y1 in its phase 1. ``int1_loop`` at tt (``signoff sim signoff/gazrel.toml
int1_loop --corner tt --out DIR``) gave these phase 1 margins.

=====================================  ===========  ====================
y1 switches of integrator 2            hold_pm_deg  run
=====================================  ===========  ====================
transmission gates (before)            71.6         ``/tmp/d/l1_base_tt``
bootstrapped NMOS, 1 um                66.3         ``/tmp/d/l1_tt``
bootstrapped NMOS, 0.5 um              61.8         ``/tmp/d/w5_int1_loop_tt``
bootstrapped NMOS, 2 um (kept)         71.4         ``/tmp/d/w2_int1_loop_tt``
=====================================  ===========  ====================

A series resistance of a few kilohms in front of the capacitors adds phase lag near the
crossing of OTA1 in phase 1, so the switch is made wide enough to keep it small.

vbcm replica
------------

Cause. OTA2's replica of a sink slice held its drain with a fixed weak diode. Its drain voltage,
and so the gate voltage that it predicts for the sinks, moved with the corner differently from
the fold nodes.

Fix. A copy of the booster (same size and current as the real ones) now holds the replica drain
at the fold node voltage, as in OTA1. The device count does not change.

Open items
----------

``int1_step`` includes integrator 2 as a load on y1. With the 2 um switches it gives an
``int1_residual`` of 0.389% at ss_cold (``/tmp/d/f1s_ss_cold``), against 0.400% before, and 0.127% at tt (``/tmp/d/f1s_tt``, 0.116% before). With
the 1 um switches it gave 0.268% at ss_hot (``/tmp/d/s1_ss_hot``), which was not rerun.

``int1_loop`` at ss_cold stops because its transient operating point fails ("timestep too
small"), both with these files (``/tmp/d/l1_ss_cold``) and with the files from before this
change (``/tmp/d/l1_base_ss_cold``), so the fault is not in integrator 2 and that corner gives no
figures.

The reset of integrator 1 was not changed. A copy of ``int1_step`` at ss_hot run by hand
(``/tmp/d/exp``) shows why the output common mode comes out high. The common mode of y1 is
already 1.056 V in cycle 0, inside reset, with the CMFB line at 0.17 V against a vbcm of
0.37 V. The line starts from an operating point in which it touches only capacitors and gates,
so the sinks are nearly off and the PMOS loads pull the outputs up against the 1 um reset
switches. The common mode then falls to 0.643 V by cycle 8 and 0.602 V by cycle 12, while
vcmi falls to 0.264 V in cycle 8 (36 mV below its final value).

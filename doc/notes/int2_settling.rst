Integrator 2 settling and OTA2 gain
===================================

Problem
-------

Integrator 2 misses three targets at tt. The int2_loop bench gives an OTA2 gain of 38.7 dB
(target 50 dB), a loop unity-gain frequency of 108 MHz in phase 2 (target 150 MHz) and a settling
error of 7.8% for a 200 mV step of y1 - v (target 1%). The phase margins are far above 55 degrees
in both phases, for both the differential and the common-mode loop.

Cause
-----

The gain is set by the NMOS side of the folded cascode, as for OTA1 (see ``ota1_gain.rst``). The
fold nodes sit near 0.18 V, where the sinks have a low output resistance. With beta near 0.32 in
phase 2 the static error alone is about 1/(beta A), or 3.6%. The phase-2 load is about 0.43 pF a
side (Ci2 in series with Cs2, seven comparator inputs, the CMFB capacitors and wiring), so the
input pair needs about 1.3 mS from 75 uA for 150 MHz, which is close to the weak-inversion limit.

Attempts
--------

Every row is int2_loop at tt with the 140 fF stand-in for the flash.

=================================================  =======  ========  ========  ======  =======
change                                             gain dB  ugf MHz   hold PM   PM      error %
=================================================  =======  ========  ========  ======  =======
first cut, sinks in triode                         n/a      28        94        110     47
bias fixed, tail 120 uA, pair 12 um / 0.2 um       35.3     63        87        101     17
tail 150 uA, pair 24 um / 0.13 um, CMFB 30/15 fF   38.7     108       84        104     7.8
=================================================  =======  ========  ========  ======  =======

The large margins leave room for more gm per unit of load. A gain-boosted or two-stage OTA2 would
be needed for 50 dB at this supply.

Fix
---

OTA2 now has the topology of OTA1, with boosted NMOS cascodes (see ``ota1_gain.rst``), scaled to
a 150 uA tail and 66 uA output branches. The integrator units were halved to 18.75 fF
(w = l = 3.48 um), so Cs2 = 262.5 fF and Ci2 = 131 fF a side, and the top-plate and sampling
switches were halved with them to keep the same time constants and the same charge injection
per unit of capacitance.

The first try with halved units and the old switches left the summing nodes 10 mV from vcmi and
the output common mode 14.8 mV from vcm, both beyond the 10 mV check of ``int2_loop``, because the
switch charge now landed on half the capacitance. Halving the switches brought both back.

=================================================  =======  ========  ========  ======  =======
change                                             gain dB  ugf MHz   hold PM   PM      error %
=================================================  =======  ========  ========  ======  =======
boosted OTA2, halved units and switches            67.2     111       77        92      2.35
=================================================  =======  ========  ========  ======  =======

The row comes from ``signoff sim signoff/gazrel.toml int2_loop --corner tt`` with the 140 fF
stand-in for the flash. The common-mode figures of that run were 9.4 mV for the output and
4.9 mV for the summing nodes. The settling error is still above its 1% target, because the
phase-2 loop reaches only 111 MHz. It enters the loop first-order shaped, and its effect on the
modulator is judged by ``mod_sine``.

On 5161ae6, ``signoff sim signoff/gazrel.toml int2_loop --corner CORNER -j 1 --out
build/c/meas/int2_loop_CORNER`` gave a settling error of 1.97% at tt, 6.89% at ss_cold, 9.36% at
ss_hot and 0.64% at ff_cold, with every margin above 77 degrees.

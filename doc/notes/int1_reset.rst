Integrator 1 reset
==================

In reset, integrator 1 ties its summing nodes to vcmi, its outputs to vcm and its CMFB line to
vbcm, so the sense capacitors of the CMFB hold vcm - vbcm when reset is released. Two faults
left the output common mode of integrator 1 far from vcm at the release of reset at the slow
corners. The figures of this note come from copies of the ``int1_step`` and ``startup`` decks
that signoff wrote at the corner, run by hand with more nodes saved, and from scratch decks.

Output switches
---------------

Problem. Integrator 1 left reset with its output common mode at 0.80 V at ss_hot and 0.83 V at
ss_cold (``int1_step``, end of cycle 0). The CMFB then brought it down over about ten cycles,
the summing nodes followed it through Ci, and vcmi drooped by up to 37 mV. Integrator 2 samples
y1 on 525 fF in phase 1 and returns the excess common-mode charge to vcmi in phase 2. With y1
0.2 V above vcm that is about 7 uA, which the follower's 4 kohm turns into about 27 mV. This is
an estimate from the capacitors and was not separated in simulation.

Cause. The output switches were 1 um NMOS with their source at vcm. With the gate at vdd and
0.6 V of source-bulk voltage they are nearly off at the slow corners. With 10 mV across a
switch at 0.6 V, a scratch deck gave:

=========  ===========  ===========  ==================
corner     NMOS 1 um    PMOS 1 um    PMOS 1 um, bulk at
                                     its source
=========  ===========  ===========  ==================
tt         12 kohm      18 kohm      8.7 kohm
ss_cold    1.9 Mohm     54 kohm      19 kohm
ss_hot     157 kohm     22 kohm      12 kohm
ff_cold    3.0 kohm     14 kohm      6.1 kohm
=========  ===========  ===========  ==================

With the CMFB line held at vbcm the common-mode loop is open, and the OTA pushes its own
imbalance into the outputs. With the outputs held at vcm by ideal sources in an operating
point at ss_cold (``int1_loop`` deck, phase 1, reset), that imbalance is 3.55 uA a side, and the
1 um NMOS let the outputs sit at 0.90 V while it carried 34 nA. The replica sets vbcm within a
few millivolts of the line that the sinks need, but the common-mode output resistance of the
OTA turns those millivolts into the whole range.

Fix. The output switches are 4 um PMOS with the gate on rstb. The CMFB line stays tied to
vbcm in reset, because without that path the common-mode loop starts from wherever the line
sits in the operating point (0.80 V to 0.94 V out in the first cycles at ss_cold).

==========================================  ==========  ==========  ============
int1_step copy, first 16 cycles             y1 CM in    vcmi low    summing CM
                                            cycle 0     by          error, worst
==========================================  ==========  ==========  ============
ss_cold, NMOS 1 um (before)                 0.830 V     37 mV       53 mV
ss_cold, PMOS 2 um                          0.642 V     10 mV       13 mV
ss_cold, PMOS 4 um (kept)                   0.626 V     6 mV        8 mV
ss_hot, NMOS 1 um (before)                  0.801 V     37 mV       46 mV
ss_hot, PMOS 4 um (kept)                    0.617 V     3 mV        4 mV
==========================================  ==========  ==========  ============

Each figure is read 0.3 ns before the end of each of the first 16 cycles. "vcmi low by" is the
largest distance of vcmi below its value in cycle 16, and the summing CM error is the largest
distance of the summing-node common mode from vcmi. Each PMOS adds its drain junction to an
output. ``int1_residual`` at ss_hot moves from 0.2901% to 0.2929% with 2 um (a copy of the
deck) and to 0.2978% with 4 um, and at ss_cold from 0.4018% to 0.4012% with 4 um
(``signoff sim signoff/gazrel.toml int1_step`` on commits 54cec1f and 12d2edf).

OTA1 bias start-up
------------------

Problem. In the ``startup`` bench at ss_cold, vbcm of OTA1 sat near 0.28 V through reset and
reached its 0.42 V only 13 cycles after the release, with the fold nodes of OTA1 at vdd and the
booster outputs at 0 V. The output common mode then swung from 0.38 V to 0.99 V.

Cause. The PMOS cascode bias diode (``xbp_d``) takes its current from an NMOS on vbcm
(``xbp_n``), and vbcm comes from the replica, whose cascode (``xrp_pc``) sits on vbpc. From a
supply ramp both start with no current: vbcm low keeps the diode off, so vbpc follows vdd and the
replica cascode stays off. Only leakage lifts them out of that state, which is slow at -20 C.
With the CMFB line started at 0 V and tied to vbcm in reset, the line also pulls vbcm down.

Fix. A 0.3 um by 1 um NMOS (``xbp_r``) pulls vbpc down while reset is asserted, and OTA1 gets
the reset line as a port. The device draws no current outside reset. In the startup copy at
ss_cold with the CMFB lines started at 0 V, it holds vbpc at 0.21 V in reset, brings vbcm to
0.42 V before the release and puts the output common mode within 20 mV of vcm from cycle 4,
counting the first cycle after the release as cycle 0. A weaker device (0.15 um by 2 um, commit cca637d) also started the loop, but
``startup`` at ff_cold then stopped on "timestep too small" three cycles after the release, and
the held phase 1 point of ``int1_loop`` at ss_cold did not converge.

OTA2 has the same bias loop. In the same run its vbcm sits at 0.20 V to 0.24 V and falls to
0.09 V by cycle 30, and the common mode of y2 climbs to 0.95 V. This is where the ``startup``
figure at ss_cold now comes from (see the start-up bench note).

OTA2 now has the same start-up device (``xbp_r`` in ``spice/ota2.sp``, 0.3 um by 1 um, gated
by the reset line of integrator 2). With it, ``signoff sim signoff/gazrel.toml startup --corner
ss_cold`` gives 7 cycles (4 with the CMFB lines started at 0 V, 7 started at vdd), against 41
before, and ``int2_loop`` gives 101.5, 77.5, 87.5 and 106.7 degrees at ss_cold, the same as before
the change to the first decimal. comp_offset holds OTA2's start-up device off, because its bench
has no reset.

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

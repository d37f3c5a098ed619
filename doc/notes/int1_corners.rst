Integrator 1 at the four corners
================================

Integrator 1 now meets ``int1_residual``, ``ota1_pm``, ``ota1_hold_pm``, ``ota1_cm_pm`` and
``ota1_cm_hold_pm`` at the four corners of the specification. This note gives the changes that
got it there, the figures, and what is still open. The failures that started this work are in
``int1_step_slow_corners.rst`` and ``int1_loop_bench.rst``.

Results
-------

The figures of the table come from ``signoff sim signoff/gazrel.toml BENCH --corner CORNER
--out DIR`` on the schematic, with the files of this change. Margins are in degrees, errors in
mV. The other figures of this note come from copies of the same decks run by hand with more
nodes saved, or from scratch decks, as each section says.

The table lists run ``/tmp/b/r4`` (``int1_step`` and ``int1_loop`` at each corner). The CMFB line
dummy moved from ``spice/cmfb.sp`` into ``spice/int1.sp`` after that run, which leaves the netlist
of integrator 1 the same, and a rerun of ``int1_loop`` at ff_cold gave the same figures.

=========  ========  =====  =======  =====  ========  ========  ======  =======
corner     residual  pm     hold_pm  cm_pm  cm_hold   hold ugf  cm_err  sum_err
           (%)                                        (MHz)
=========  ========  =====  =======  =====  ========  ========  ======  =======
tt         0.116     91.8   71.6     90.7   102.3     724       3.8     7.5
ss_cold    0.400     90.0   56.8     90.3   109.4     874       9.7     8.2
ss_hot     0.317     98.2   66.5     92.6   109.5     655       3.0     8.1
ff_cold    0.110     85.7   74.7     90.4   98.4      732       6.8     4.6
=========  ========  =====  =======  =====  ========  ========  ======  =======

The output common-mode error at ss_cold (9.7 mV) and the summing-node errors (up to 8.2 mV) are
close to the bench's 10 mV check, and the phase 1 margin at ss_cold (56.8 degrees) is close to
its 55-degree limit.

Input switches at ss_cold
-------------------------

Cause. At 1.08 V and -20 C the transmission gates of the input switches (1 um NMOS and 2 um
PMOS) are near threshold at the 0.6 V input common mode, so the bottom plates ended phase 1
about 40 mV from the input and ``int1_residual`` read 8.5%.

Fix. Each unit now samples through one 2 um NMOS whose gate comes from a bootstrap circuit
(``spice/bootstrap.sp``), one circuit a side for the seven units. The circuit charges a 250 fF
capacitor to vdd while p1 is low and puts it between the input and the gates while p1 is high,
so the gate-source voltage is about 0.85 vdd at any input level. Each bootstrap has nine
MOSFETs, and the two take the place of the fourteen PMOS halves of the gates. The
block takes the capacitor as a parameter (``cboot``) and can drive the y1 sampling switches of
integrator 2 or the CMFB switches in the same way.

A scratch deck (not a bench of the project) drove one bootstrap and seven 2 um switches into
75 fF each from an ideal 0.4 V, 0.6 V or 0.8 V input with 100 ps clock edges, and probed one
switch with a 0.5 uA current at the end of phase 1.

=========  ======  ===========  ==================  ==============
corner     input   gate-source  Ron of one switch   Ron x Cs (ns)
=========  ======  ===========  ==================  ==============
ss_cold    0.4 V   0.89 V       840 ohm             0.063
ss_cold    0.6 V   0.87 V       1025 ohm            0.077
ss_cold    0.8 V   0.85 V       1269 ohm            0.095
ff_cold    0.4 V   1.04 V       416 ohm             0.031
ff_cold    0.8 V   0.99 V       522 ohm             0.039
=========  ======  ===========  ==================  ==============

The target is 0.15 ns over 0.4 V to 0.8 V at ss_cold.

The device voltages were checked in ``int1_step`` at ff_cold (1.32 V) with every terminal of the
P-side bootstrap saved, over cycles 3 to 32. In steady state no device sees more than vdd. At
the edges of p1 the largest is 1.53 V, between the gate and the top plate of the top device
(``xtop``, the same pair as gate to drain of ``xch_p``), for a few tens of picoseconds when p1
rises and the bottom plate starts to follow the input before the gate has joined the top plate.
The other devices stay under 1.36 V. Resizing the starter device (``xin_start``), the top device
and the capacitor moved this peak only between 1.47 V and 1.60 V, because a weaker starter lets
the capacitor pair drop below ground instead. Whether a 1.53 V peak of this length is within
the rating of the lv devices has to be taken from the PDK documentation, which was not read
here (its process specification is a PDF that no tool on this machine converts).

Settling at ss_hot
------------------

Cause. With the nodes of ``int1_step`` saved at ss_hot, the summing-node error decayed with a
time constant of 1.6 ns, against the 0.76 ns that the loop's 209 MHz crossing suggests. Three
things added up. The DAC switches (2 um PMOS, 1 um NMOS) took about 2.5 ns to bring the bottom
plates to the references. The CMFB capacitors (75 fF sense, 40 fF switched) were 115 fF of
differential load on each output. The input pair (64 um at 0.35 um) gave 1.08 mS with about
0.2 pF on each summing node, which held the feedback factor near 0.57. Four times faster
boosters changed nothing (3.93% against 3.92%), and neither did an ideal vcmi.

Fix. The changes below were made one at a time and measured at ss_hot, each on a copy of the
``int1_step`` deck run by hand.

==============================================================  ==================
change                                                          int1_residual (%)
==============================================================  ==================
none (landed design)                                            3.93
DAC switches three times as wide                                2.68
and CMFB capacitors 30 fF sense, 15 fF switched                 1.81
and input pair 40 um at 0.2 um                                  1.37
and PMOS cascode bias diode 0.9 um (cascodes keep 0.11 V)       0.73
and input pair 80 um at 0.13 um (1.6 mS at ss_hot)              0.24
DAC switches twice as wide instead of three times               0.24
==============================================================  ==================

The wider PMOS cascode bias diode raises vbpc from 0.26 V to 0.38 V at ss_hot, so the current
sources keep about 0.2 V and the cascodes keep their margin up to 0.77 V out. With every change
of this note, the summing-node error of the up and down cases decays with 0.95 ns to 0.98 ns
between 1.5 ns and 5 ns into the 6.8 ns window at ss_hot, and with 1.1 ns over its last
2 ns. The window therefore holds 7.0 of the main time constants but only 6.1 of the last one,
against the seven asked for. The figures come from ``int1_step`` at ss_hot with the summing
nodes saved (a copy of the deck run by hand).

Phase 1 margin
--------------

Cause. The faster input pair moved the phase 1 crossing to 880 MHz at tt, where the loop of the
gain boosters and the fold node add their phase, and ``hold_pm_deg`` fell to 43 degrees.

Fix. The boosters now run at 3.75 uA (10 um at 0.5 um, loads 3 um at 1 um) and the sinks at
0.5 um (half the width), which lowers the fold node capacitance. The NMOS cascodes are 0.2 um
long. Faster boosters made it worse (18 degrees at 40 uA).

The margins below come from copies of the ``int1_loop`` deck at tt.

======================================================  ==============
change (tt)                                             hold_pm_deg
======================================================  ==============
input pair 80 um at 0.13 um, boosters 10 uA             42.8
and sinks 0.5 um                                        53.6
and boosters 5 uA                                       65.7
and NMOS cascodes 0.2 um                                68.7
======================================================  ==============

At ss_cold 5 uA gave 54.2 degrees and 3.75 uA gives 56.5 degrees.

vcmi
----

Cause. vcmi came from 10 uA into 30 kohm with 1 pF and no buffer, so the top-plate charge of
both integrators moved it by tens of millivolts after reset, and it recovered with a time
constant near 14 cycles.

Fix. The 10 uA copy flows through a replica diode and 28 kohm, and an NMOS source follower at
10 uA drives vcmi. A first version took the copy from OTA1's reference diode to save two
MOSFETs, but the bias block then failed in benches without integrator 1 (vcmi at 0 V in the
held operating point of ``int2_loop``). The follower's own 4 kohm and the 1 pF give a time
constant near 4 ns. The static vcmi from an operating point of the bias block with OTA1 is
0.299 V at tt, 0.283 V at ss_cold, 0.300 V at ss_hot and 0.296 V at ff_cold, which leaves
OTA1's tail 0.28 V of drain voltage at ss_cold. The bias block draws 60 uA with the bench current, against
its 40 uA budget.

The sampled vcmi still moves after reset. In ``int1_step`` at ss_hot (a copy of the deck run by
hand with vcmi saved) vcmi at the end of phase 1 is 19 mV above its static value (0.300 V) in
cycle 2, 41 mV below it in cycle 8, and recovers to within 10 mV only by cycle 20. The follower
is not the cause, and neither was the 30 kohm before it. Integrator 1 leaves reset with its output common mode near 1.05 V, and the
CMFB with its 15 fF switched capacitors brings it down with a time constant of about ten
cycles. The summing nodes follow it through Ci, so the top plates draw up to 12 uA on average
from vcmi, and the follower's output resistance in weak inversion (about 4 kohm) turns that
into the droop. Tying the CMFB line to vbcm in reset brought the output down only to 0.85 V and
the worst droop to 25 mV, so that change was not kept.

The output switches of the reset were the cause. They were NMOS with the source at vcm, which
are nearly off at the slow corners, so the outputs were never held at vcm in reset. They are now
4 um PMOS, and in the same copy of ``int1_step`` vcmi stays within 6 mV of its settled value at
ss_cold and within 4 mV at ss_hot from the first cycle. The note on the reset of integrator 1
gives the cause, the figures and the bias start-up fault found on the way.

Output common mode
------------------

The replica that makes vbcm had a fixed diode at the drain of its sink. With the 0.5 um sinks it
sat 15 mV from the gate that the sinks need at ss_cold and 12 mV at ss_hot. A copy of the
booster now holds the replica drain at the fold node voltage, and an OTA1 operating point with
an ideal common-mode servo puts the needed CMFB line within 1.5 mV to 3.6 mV of vbcm at every
corner.

The smaller CMFB capacitors make the channel charge of its switches count for more. Without
dummies the output common mode sat 5 mV to 17 mV above vcm, depending on the corner. A dummy on
the CMFB line (in ``spice/int1.sp``) takes up the charge of the line switches at the end of
phase 2, and minimum-width dummies in ``spice/cmfb.sp`` take up part of the charge of the vbcm
switches at the end of phase 1. Half-size dummies there moved every corner down by 16 mV to
22 mV, which left ss_cold 16.6 mV low. The attempts at ss_cold are listed below.

=================================================================  ============================
dummies on the vbcm switches (ss_cold, line dummy in place)        cm_err_mv
=================================================================  ============================
half size, with PMOS dummies on the vcm gates as well              14.8
half size, output transmission gates four times as wide            26.8
half size, switched capacitors 30 fF                               10.2 (int1_residual 0.59%)
none                                                               5.2 (tt 11.5, ff_cold 16.8)
minimum width (kept)                                               9.7 (tt 3.8, ff_cold 6.8)
=================================================================  ============================

The charge depends on the corner, so the dummies balance it only to within a few millivolts. A
gate that follows the signal for the CMFB switches, as for the input switches, would remove
the cause.

Integrator 2
------------

``spice/cmfb.sp`` and ``spice/bias.sp`` are shared with integrator 2.
``signoff sim signoff/gazrel.toml int2_loop --corner tt --out /tmp/b/int2_tt3`` gives 92.1,
77.4, 91.7 and 104.3 degrees, an output common-mode error of 4.0 mV and a summing-node error
of 3.3 mV. Before this change it gave 92.2, 77.4, 91.8 and 104.3 degrees with 9.0 mV and
5.0 mV (the same bench on the earlier files, run by hand). With the line dummy in the CMFB
itself, or with half-size vbcm dummies, integrator 2 failed its 10 mV check at tt, which is why
the line dummy sits in ``spice/int1.sp``.

Device count
------------

Integrator 1 has 53 MOSFETs and two bootstraps of 9, the CMFB 14 in each integrator and the
bias block 9. Against the landed design that is 12 MOSFETs more in the modulator: 5 in
integrator 1 with its bootstraps, 2 in each CMFB and 3 in the bias block.

int1_loop at ss_cold after the clock generator change
-----------------------------------------------------

After the clock generator was changed so that phase 2 ends later (see the clock generator note)
and the branches were merged, ``int1_loop`` at ss_cold stops before any figure: its first
operating point fails, gmin and source stepping fail, and the transient operating point ends in
"timestep too small" at node ibias. The same bench with the earlier clock generator gave the
margins above. It passes at tt, ss_hot and ff_cold. Each attempt ran ``signoff sim
signoff/gazrel.toml int1_loop --corner ss_cold`` on a copy of the merged tree.

#. ``itl1=1000 gminsteps=50 srcsteps=50``, then ``gmin=1e-11``, then both, in the deck's
   options: the operating point still failed.
#. The clock input inverter with its earlier 1.2 um PMOS: the operating point converged, but
   the output common mode ran 356 mV from vcm in the transient, so the bench stopped on its
   check.
#. A reset switch that ties the CMFB line of integrator 1 to vbcm, so the line has a DC path in
   reset (kept, because it also shortens the common-mode recovery after reset): the operating
   point still failed.

The output common mode after reset was fixed next (see the note on the reset of integrator 1),
which did not change the outcome at ss_cold. Further attempts, each on this tree with the
command above unless stated:

4. The sparse solver replaced by KLU in the deck's options, with the 4 um PMOS output switches
   and before the OTA1 start-up device (a copy of the deck run by hand). Every operating point
   converged. The margins were 90.1, 53.9, 90.2 and 96.8 degrees, the held output common mode
   was 10.7 mV below vcm and the summing nodes 7.5 mV from vcmi, so the bench voided the margins.
   The earlier netlist with NMOS output switches gave 53.8 degrees and 10.7 mV in the same way,
   so the output switches are not the cause of either.
5. Back on the sparse solver, ``.nodeset v(y1p)=0.6 v(y1n)=0.6``. The first operating point
   converged, but the held point of phase 1 did not, and ngspice fell back to a transient
   operating point at time 0, where reset is asserted, so phase 1 read the reset state.
6. KLU kept in ``benches/int1_loop.sp``, with a 0.15 um by 2 um OTA1 start-up device
   (``/tmp/c/l_ss_cold_f4``, commit cca637d). The held point of phase 1 failed again in the same
   way, and the bench read a 11.4 mV common-mode error and no phase 1 crossing.
7. KLU, with the 0.3 um by 1 um start-up device that was kept (``/tmp/c/l_ss_cold_f5``, commit
   12d2edf). Every point converged, and the figures are those of attempt 4: 90.1, 53.9, 90.3
   and 96.8 degrees, voided by a 10.7 mV common-mode error, with the summing nodes 7.3 mV from
   vcmi.

The rows stay pending at ss_cold. Two figures miss there even when every point converges: the
phase 1 margin (53.9 degrees against 55, 56.8 with the earlier clock generator) and the
common-mode error of the held point (10.7 mV against the bench's 10 mV). The held operating point
of phase 1 is fragile because the gates of the four bootstraps float in phase 1, and a failed
point is not reported by ngspice as a failure of the ``op`` command.

The faster gate discharge of the bootstrap (design review row 32) moved the summing nodes of
``int1_loop`` at ss_hot from 9.1 mV to 10.6 mV from vcmi, over the bench's 10 mV check, so no
margin is measured there either (``signoff sim signoff/gazrel.toml int1_loop --corner ss_hot``
on copies of commit 8b7c17f with and without the change). Without the reset switch of the CMFB
line it read 10.3 mV. The discharge stays fast, because the input switch must be off before the
references drive the bottom plates.

The summing nodes were still recovering from the reset there. With the reset of the note on the
reset of integrator 1, ``int1_loop`` at ss_hot measures its margins again. The figures below come
from ``signoff sim signoff/gazrel.toml BENCH --corner CORNER --out /tmp/c/NAME`` on commit
12d2edf (``int1_step`` in ``s_CORNER_f5``, ``int1_loop`` in ``l_CORNER_f5``). Margins are in
degrees, errors in mV. The residual before the change (commit 54cec1f, same command) is in
brackets.

=========  ================  =====  =======  =====  ========  ======  =======
corner     residual (%)      pm     hold_pm  cm_pm  cm_hold   cm_err  sum_err
=========  ================  =====  =======  =====  ========  ======  =======
tt         0.1345 (0.1324)   91.8   69.8     90.7   103.5     3.6     8.8
ss_cold    0.4012 (0.4018)   void   void     void   void      10.7    7.3
ss_hot     0.2978 (0.2901)   98.3   59.6     92.6   107.4     6.4     9.0
ff_cold    0.1095 (0.1076)   85.8   74.7     90.4   98.2      5.0     5.9
=========  ================  =====  =======  =====  ========  ======  =======

Before the change ``int1_loop`` gave 91.8, 69.7, 90.7 and 103.6 degrees at tt with 3.5 mV and
9.3 mV, and 85.8, 74.7, 90.4 and 98.3 degrees at ff_cold with 5.1 mV and 5.9 mV. At ss_hot it
read 10.6 mV on the summing nodes and voided its margins (59.6 degrees in phase 1 before the
voiding). The residual grows by up to 0.008 percentage points (at ss_hot), because each 4 um
PMOS output switch adds its drain junction to an output. The phase 1 margin at ss_hot is 4.6 degrees
above its limit, and ss_cold stays open for the two figures given above.

At the crossings (``make crossings``, whose table in ``doc/crossings.rst`` has no int1_loop
column because one of its runs stopped), the int1_loop run logs gave:

==========  =======  ========  ==========  ==========
corner      pm       hold pm   CM error    sum error
==========  =======  ========  ==========  ==========
ff_hot_low  none     none      7.6 mV      10.8 mV
ss_bcs      none     none      7.6 mV      12.1 mV
ff_wcs      90.8     75.0      4.8 mV      5.1 mV
==========  =======  ========  ==========  ==========

The first two miss the bench's 10 mV check on the summing nodes, as at ss_hot. Every other block
held its rows at the three crossings (clock window at least 7.16 ns at 49% duty, int1_residual at
most 0.21%, OTA2 margins at least 76.6 degrees).

With the reset fix, ``signoff sim mk/crossings.toml int1_loop --samples 0 -j 1 --out
/tmp/c/x_int1_loop_f5`` (commit 12d2edf) gave:

==========  =======  ========  ==========  ==========
corner      pm       hold pm   CM error    sum error
==========  =======  ========  ==========  ==========
ff_hot_low  85.6     75.1      7.5 mV      9.8 mV
ss_bcs      none     none      7.7 mV      10.9 mV
ff_wcs      90.8     75.0      4.6 mV      5.1 mV
==========  =======  ========  ==========  ==========

At ss_bcs the margins before the voiding were 93.4, 60.0, 91.5 and 109.2 degrees.

Without the estimated wire loads
--------------------------------

Once integrator 1 was drawn for its final netlist, ``spice/int1.sp`` dropped its estimated wire
loads, and OTA2 got the same start-up device as OTA1. ``signoff sim signoff/gazrel.toml int1_loop
--corner C`` on commit 8d0382d then gave:

=========  =====  =======  =====  ========  ======  =======
corner     pm     hold pm  cm     cm hold   CM err  sum err
=========  =====  =======  =====  ========  ======  =======
tt         92.0   68.7     90.9   104.8     2.8     8.4
ss_cold    88.7   52.6     90.9   97.2      9.97    7.1
ss_hot     98.2   58.5     93.0   108.1     5.8     8.7
ff_cold    85.5   74.1     90.6   98.9      5.4     5.5
=========  =====  =======  =====  ========  ======  =======

The held output common mode at ss_cold is now just inside the bench's 10 mV check, so the margins
count there, and only the hold-phase margin misses its 55 degrees. The hold loop crosses at
950 MHz at ss_cold (809 MHz at tt), where the gain boosters' own loops are close, as the comment
on the boosters in ``spice/ota1.sp`` records (at 5 uA a booster the hold margin was 54 degrees at
ss_cold). The best figure is 53.9 degrees (commit 12d2edf, with the wire loads), and
``ota1_hold_pm`` stayed pending after the attempts above, until the slower boosters of the next
section. Note that the CM error at ss_cold is
only 0.03 mV inside the check.

Hold-phase margin after the drawing
-----------------------------------

The layout work of ``int1_layout.rst`` widened the top-plate and vrefn switches and enlarged the
boost capacitors. On the schematic, ``signoff sim signoff/gazrel.toml int1_loop --corner ss_cold``
gave a hold-phase margin of 52.8 degrees on commit 4310fa5, and on commit c4d9186 it held the
output common mode 10.16 mV from vcm in phase 1, so the bench voided every margin at ss_cold
(52.7 degrees before the voiding). Three attempts followed, each on a copy of the ss_cold deck
of ``int1_loop`` with only the booster loads edited:

=====================================  =========  =======  ======  ==============
booster loads (commit of the deck)     hold_pm    pm       CM err  phase 2 ugf
=====================================  =========  =======  ======  ==============
3 um, 3.75 uA (4310fa5, the bench)     52.8       94.7     9.9     455 MHz
2.4 um, 3 uA (4310fa5)                 55.0       94.1     8.8     434 MHz
2 um, 2.5 uA (4310fa5)                 56.9       93.8     8.1     417 MHz
2 um, 2.5 uA (c4d9186)                 56.9       95.8     8.4
=====================================  =========  =======  ======  ==============

Slower boosters move their own loop further below the 950 MHz hold crossing. The 2 um loads
also raised the held common mode, and on the extracted netlist of c4d9186 they lowered
``int1_residual`` from 0.449% to 0.359% at ss_cold and from 0.429% to 0.206% at ss_hot (copies
of those decks). Commit 5d14b9f draws them. ``signoff sim signoff/gazrel.toml BENCH --corner
CORNER`` on its schematic gives:

=========  ======  =======  =====  ========  ======  =======  ==========
corner     pm      hold_pm  cm_pm  cm_hold   CM err  sum err  residual
           (deg)   (deg)    (deg)  (deg)     (mV)    (mV)     (%)
=========  ======  =======  =====  ========  ======  =======  ==========
tt         87.6    72.9     89.0   103.5     6.70    6.94     0.143
ss_cold    95.8    56.9     87.5   97.7      8.35    6.75     0.166
ss_hot     95.3    62.6     90.4   107.4     5.00    8.07     0.153
ff_cold    82.2    77.1     89.0   97.8      9.73    6.28     0.433
=========  ======  =======  =====  ========  ======  =======  ==========

The first six columns come from ``int1_loop`` and the residual from ``int1_step``, each run with
``signoff sim`` on a copy of ``signoff/gazrel.toml`` without the layout key of integrator 1, so
on the schematic. The hold-phase margin meets its 55 degrees at every corner, so ``ota1_hold_pm`` left the
pending list. The held common
mode at ff_cold is 0.27 mV inside the bench's 10 mV check.

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

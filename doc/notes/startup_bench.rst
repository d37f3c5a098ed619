Start-up bench
==============

Problem
-------

The first startup run at tt read 65 cycles from both CMFB extremes, so the bench judged that
neither integrator ever settled, although int1_loop and int2_loop put both output common modes
within 10 mV. Its first version also wrote no record, because ``wrdata`` read
``startup_cmfb$extreme.dat`` as a variable named ``extreme.dat``.

Cause
-----

The bench read the common mode at the end of phase 1. There y1 was 5 mV from vcm, but y2 was
27 mV low, because the flash pulls y2 down when it fires and OTA2's common-mode loop has not
recovered by the end of that phase. The reset release was also not on a clock edge, so the sample
instants fell mid-phase.

Fix
---

The supply ramp is 12 cycles, so reset is released on a clock edge, and the common mode is read
0.2 ns before the end of each phase 2, where the CMFB refreshes. The records are named
``startup_cmfb_low.dat`` and ``startup_cmfb_high.dat`` in an explicit branch. The CI run then
read 6 cycles at tt and 14 at ss_hot; ss_cold still does not settle.

Integrator 1 after the reset fix
--------------------------------

The reset of integrator 1 now holds its outputs near vcm and starts the bias of OTA1 (see the
note on the reset of integrator 1). ``signoff sim signoff/gazrel.toml startup --corner CORNER``
on commit 12d2edf gave the figures below. The figures before the change are those of the same
command on commit 54cec1f at ss_cold and ff_cold, and of the CI run on commit 8b7c17f at tt and
ss_hot. The common mode is read at the instants given above, counted from the first cycle
after the release of reset.

=========  ==========  ===========  =====================================================
corner     before      after        what sets the figure after the change
=========  ==========  ===========  =====================================================
tt         7           6            y2
ss_cold    41          41           y2, and then y1 once the modulator overloads
ss_hot     13          13           y2
ff_cold    6           7            y2
=========  ==========  ===========  =====================================================

At ss_cold the output common mode of integrator 1 is 55 mV below vcm in the first cycle with the
CMFB lines started at 0 V and 156 mV below with the lines started at vdd, and it is within 20 mV
from cycle 4 and cycle 8. With the lines started at 0 V, y2 then climbs to 0.95 V while the
vbcm of OTA2 falls, y1 leaves the window in cycle 16, and from cycle 18 it rails differentially
(1.08 V and 0.04 V, which reads as 40 mV below vcm) until cycle 33. OTA2 has the same bias loop as OTA1 (a PMOS cascode diode fed
from vbcm, and a replica whose cascode sits on that diode), and a copy of this bench with its
nodes saved shows the vbcm of OTA2 at 0.24 V at the release, falling to 0.09 V by cycle 30. The
start-up device of OTA1 is the candidate fix there as well.

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

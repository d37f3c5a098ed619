Integrator 1 layout
===================

``layout/int1.tcl`` draws integrator 1 (``spice/int1.sp`` with ``spice/ota1.sp`` and
``spice/cmfb.sp``) in Magic from the kit's own device generators. ``make layout`` writes it to
``build/layout`` and runs ``signoff run signoff/int1.toml``. Every device's finger width,
length, fingers a unit and unit count comes from the table at the top of the script, and each
unit is generated once for its size. The picture ``doc/int1_layout.png`` is made by
``layout/int1_png.py`` from ``build/layout/int1.gds``.

Floorplan
---------

The capacitor array is on the left: 6 rows of 7 units of 75 fF (7.02 um plates) inside a ring of
dummies tied to vss, with the four CMFB capacitors in a row above it. The 14 integrating units
of each side sit in the outer two rows at each end in a checkerboard, and the 7 sampling units
of each side alternate in the two middle rows. Each half of the array mirrors the other through
the centre, so the integrating units of both sides share the array's centroid and the sampling
units of the two sides lie 0.07 of a row either side of it.

Each plate drops to a third-metal line under its row. Top plates leave through a TopMetal1 tab
and a TopVia1 in the gap beside the plate. The lines run right to a column of fourth-metal
trunks, one a net. The summing nodes take the trunks nearest the array, with vss between them,
and the clock and reset trunks are last.

The transistors stand in 14 rows to the right of the trunks, the summing-node rows lowest:

==========================  =================================================================
row                         contents
==========================  =================================================================
0                           top-plate, reset and output-reset switches
1                           input pair, ABBA in units of two fingers, a dummy at each end
2 to 7                      tail, PMOS sources, PMOS cascodes, NMOS cascodes and boosters,
                            folding sinks, CMFB sinks (pairs in ABBA order)
8, 9                        CMFB switches
10 to 13                    input and reference gates of the bottom plates
==========================  =================================================================

Every unit brings its drain, gate and source up to fourth metal, and a channel of fifth-metal
tracks (one a net) above each row carries them left to the trunks. The tracks of the summing
nodes come last in their channel, behind a track of the row's body net. Each row has a tap strip
of its own under it, and the PMOS rows sit in one well each (the input pair's well is its tail
node).

The wires are drawn by the script's own straight-line procedures from the placement. There is
no router. The row channels leave room to the right of every row, so resized or added devices
(a bootstrapped input switch, for example) can be placed without moving the array.

State
-----

These figures come from ``signoff run signoff/int1.toml`` on this layout.

==================  ==================================================================
check               result
==================  ==================================================================
DRC (KLayout)       no violation
LVS                 matched by ``signoff extract signoff/int1.toml int1``. The run's lvs
                    check refuses the schematic while ``spice/int1.sp`` still holds its
                    estimated wire loads (``cw_*``).
area                76602 um2
int1_residual       extracted netlist: 3.46% at tt, 21.9% at ss_cold, 14.3% at ss_hot and
                    0.85% at ff_cold, against 0.5% (schematic at tt: 0.21%)
==================  ==================================================================

Every step falls short of the ideal change, and more so at the slow corners, which points at
settling against the wiring loads. Magic extracts about 170 fF on each summing node (100 fF of
it to vss and 33 fF between sump and sumn), against the 10 fF estimated in the schematic. Most
of it is on the summing-node lines under the array and on their trunk and channel tracks, which
together run about 600 um. The summing nodes couple under 1 fF to any clock line and not
measurably to the DAC select lines. Shorter summing-node wiring (the OTA input pair next to the
array, the integrating units' top plates joined in TopMetal1 inside the array) is the next step.

Failures met on the way
-----------------------

- The trunks overlapped the first device rows, which shorted several ports. The device rows now
  start after the last trunk.
- The generator's cells with ``nf = 1`` label their drain and source D and S, not D0 and S1, so
  the first single-finger devices were wired at the previous cell's positions.
- ``property FIXED_BBOX`` already answers in microns under ``units microns``. Scaling it again
  put every body tap inside its device.
- The capacitor generator left Magic's edit cell on the scratch cell, so the first array was
  drawn there and the layout had no capacitor at all.
- With gate contacts at the top only, the guard ring came within 0.3 um of the gates (pSD.i and
  pSD.j, one error a device). With contacts at both ends, the generator's gate vias sat within
  0.21 um of the source and drain second metal (M2.b, 578 errors) and the ring's first metal
  closed over the gate. The devices are now drawn without a ring, with the gate bar joined at
  the top and taken up in first metal, and each row has a tap strip.
- Vias placed at half-grid centres came out 5 nm narrower than their cut, so Magic wrote no cut
  for 12 second-level and 6 third-level vias and LVS on the written GDS found open drains, while
  Magic's own extraction of the .mag was connected. Vias are now centred on the 5 nm grid first.
- Units 1 um apart let the stubs of neighbouring single-finger devices short and break the
  metal-1 and via spacing rules. They are now 2.4 um apart, and the planted fault
  ``tests/faults/int1_unit_gap.patch`` puts the 1 um back.

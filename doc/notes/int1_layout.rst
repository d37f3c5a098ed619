Integrator 1 layout
===================

``layout/int1.tcl`` draws integrator 1 (``spice/int1.sp`` with ``spice/ota1.sp``,
``spice/cmfb.sp`` and ``spice/bootstrap.sp``) in Magic from the kit's own device generators.
``make layout`` writes it to ``build/layout`` and runs ``signoff run signoff/int1.toml``. Every
device's finger width, length, fingers a unit and unit count, and every capacitor's plate side,
comes from the table at the top of the script, so a size change is a table edit. Each unit is
generated once for its size. The picture ``doc/int1_layout.png`` is made by
``layout/int1_png.py`` from ``build/layout/int1.gds``.

Floorplan
---------

The capacitor array is on the left: 6 rows of 7 units of 75 fF (7.02 um plates) inside a ring of
dummies tied to vss, with the two CMFB sense capacitors in a row above it. The integrating units take
whole rows, sump the outer two and sumn the two inside them, so each side's 14 units share the
array's centroid. The 7 sampling units of each side alternate in the two middle rows and lie
0.07 of a row either side of the centre.

The top plates of an integrating row are joined along the row by TopMetal1 bars between the
plates. Each summing node then has one TopMetal2 strap in a column gap (sump after the last
column, sumn one gap further in), which takes every row of its node and runs straight down to
the summing-node devices under the array. No summing node has a metal3 line in the array or a
trunk, and neither strap crosses a clock or DAC select line.

All other plates drop to metal3 lines under their row, which run right to a column of
fourth-metal trunks, one a net. The transistors stand in rows, listed here from the bottom up,
each with a channel of fifth-metal tracks (one a net) above it:

==========================  =================================================================
rows                        contents
==========================  =================================================================
under the array             summing-node switches (reset, top-plate), then the input pair,
                            ABBA in units of two fingers with a dummy at each end
right of the trunks         tail, PMOS sources, PMOS cascodes, NMOS cascodes and boosters,
                            folding sinks, CMFB sinks (pairs in ABBA order)
right of the trunks         CMFB and reset switches, CMFB gates, the two bootstrap PMOS rows
                            (one well on each side's top plate), bootstrap NMOS
right of the trunks         input switches, reference gates N, reference gates P
==========================  =================================================================

The tracks of the rows under the array run right to the trunks. The summing-node tracks come
last in their channel, with a free slot on each side, and drop to the straps.

The bootstrap nets (the two gates and each side's top, bottom, control and discharge nodes)
and the four nets of the CMFB switched capacitors have no trunk, because every track across the
trunk column is about 85 um long. They are joined by fourth-metal lines beside their rows. The
two boost capacitors (16.28 um plates) stand right of those lines, and the two switched
capacitors (3.11 um plates) stand below them, level with their switches. The N side's gate is
joined left of the rows, because its switches are the left half of the input-switch row.

The wires are drawn by the script's own straight-line procedures from the placement. There is
no router.

State
-----

The layout of commit c31f92c meets ``int1_residual`` at the four corners. Its extracted
netlist gives these residuals in the CI run on commit 1e1e767 recorded in
``doc/signoff_runs.rst`` (``signoff run signoff/int1.toml``, which also found no DRC violation, an LVS match and 88576 um2, and caught
the planted unit-gap fault by DRC):

=========  =========  =======  =======  ======  ======
corner     residual   up       down     bottom  top
           (%)        (%)      (%)      (%)     (%)
=========  =========  =======  =======  ======  ======
tt         0.104      +0.073   +0.037   -0.104  -0.022
ss_cold    0.253      -0.252   -0.253   -0.169  -0.065
ss_hot     0.229      +0.006   -0.010   -0.146  -0.229
ff_cold    0.104      +0.104   +0.034   -0.025  +0.057
=========  =========  =======  =======  ======  ======

The schematic of the same commit gives 0.143% at tt, 0.166% at ss_cold, 0.153% at ss_hot and
0.433% at ff_cold (``signoff sim`` of ``int1_step`` on a copy of ``signoff/gazrel.toml``), and its
loop figures are in ``int1_corners.rst``. ``signoff/gazrel.toml`` still simulates the schematic
of integrator 1, because on the extracted netlist ``int1_loop`` holds the output common mode too
far from vcm (``int1_extracted_cm.rst``).

Commit 5d14b9f, before the channel order of the CMFB nets changed, gave 0.227% at tt, 0.361% at
ss_cold, 0.210% at ss_hot and 0.312% at ff_cold on the extracted netlist (``signoff run
signoff/int1.toml -j 3``).

Earlier figures
---------------

These figures come from commit 21de834. DRC, LVS and the extracted capacitance come from
``signoff run signoff/int1.toml --only drc,lvs,pex`` and the extracted netlist
``build/signoff/int1/netlists/int1.spice``. Each residual comes from ``signoff sim
signoff/int1.toml int1_step --corner CORNER --out DIR``.

==================  ==================================================================
check               result
==================  ==================================================================
DRC (KLayout)       no violation
LVS                 match
area                84704 um2
sump                53.5 fF extracted, 30.9 fF of it wiring
sumn                49.8 fF extracted, 27.2 fF of it wiring
int1_residual       see the table below, against 0.5%
==================  ==================================================================

Magic gives each 7.02 um unit 0.67 fF from top plate to bottom plate and 0.95 fF from top plate
to substrate of its own (from the extraction of a lone unit). The 14 units of a summing node
carry 22.6 fF of it, which the wiring figures leave out. The plate-to-plate part adds to the
sampling and integrating units alike, so it leaves their ratio unchanged.

=========  =========  =======  =======  ======  ======
corner     residual   up       down     bottom  top
           (%)        (%)      (%)      (%)     (%)
=========  =========  =======  =======  ======  ======
tt         0.276      -0.021   -0.223   -0.276  -0.029
ss_cold    1.203      -0.505   -1.183   -1.203  -0.237
ss_hot     1.127      -0.834   -1.127   -0.969  -0.616
ff_cold    0.246      +0.176   -0.184   -0.246  +0.147
=========  =========  =======  =======  ======  ======

The whole run, ``signoff run signoff/int1.toml -j 2`` on the same commit, gave the same four
residuals, caught the planted unit-gap fault by DRC, and ended in SIGNOFF FAIL only because the
pending list still holds a row for LVS, under which nothing fails any more.

On the schematic, with its estimated wire loads removed, the same bench gives 0.114% at tt and
0.279% at ss_cold (``signoff sim signoff/gazrel.toml int1_step``). The layout therefore misses
``int1_residual`` at ss_cold and ss_hot and meets it at tt and ff_cold.

Commit 7910c89 draws the reset changes that followed (the output reset switches became 4 um
PMOS in the row of PMOS gates, and OTA1 gained its 0.3 um by 1 um start-up device beside the
cascode bias). ``signoff run signoff/int1.toml --only drc,lvs,pex`` gives no DRC violation, an
LVS match and 85643 um2, and ``signoff sim signoff/int1.toml int1_step`` gives 1.260% at ss_cold
and 1.139% at ss_hot on the extracted netlist. The CI run recorded in the sign-off figures gives
all four corners.

Where the slow corners lose
---------------------------

The residuals of the four cases split into an offset per cycle and a gain error. From
``(up - down) / 2`` and ``(up + down) / 2`` in mV of the 100 mV step, the extraction of commit
3002190 at ss_cold gives, for the up and down cases, a gain error of -0.85% and an offset of +0.39 mV a cycle, against
-0.14% and 0.03 mV on the schematic. Copies of that ss_cold deck were run with one group of
extracted capacitors kept, and every other capacitor taken out apart from each unit's own
plate-to-plate part (0.12% with none kept):

==================================  =========  ============  ==============
group kept                          residual   gain error    offset (mV)
==================================  =========  ============  ==============
bootstrap nets                      0.485%     +0.01%        +0.36
CMFB nets                           0.626%     -0.51%        0.00
  of these the switched capacitors  0.464%     -0.36%        0.00
  of these cmd and cmg              0.146%     -0.01%        0.00
sampling top plates, summing nodes  0.345%     -0.19%        0.00
bottom plates                       0.486%     -0.34%        -0.14
OTA1 inner nets                     0.126%     +0.01%        0.00
outputs (y1p, y1n, oap, oan)        0.044%     +0.02%        0.00
==================================  =========  ============  ==============

The groups do not add up, because they all slow the same settling in phase 2. With the whole
extraction, the summing nodes still differ by 0.5 mV at the end of phase 2 after a 100 mV step,
against 0.03 mV on the schematic, and the output common mode sits near 0.48 V in phase 1 instead of 0.59 V.
The same deck with the two boost capacitors edited to 16.5 um plates lost its offset (0.95%,
gain error -0.86%), and a larger CMFB switched capacitor (4.42 um plates) made the gain error
worse (1.44%). The offset therefore comes from the boost level. The CMFB switched capacitors
cost through their wiring, about 55 fF on each top plate against the 15 fF capacitor.

An earlier study took groups out of the whole extraction instead.

Copies of the ss_cold deck of the fourth attempt below (1.23%) were run by hand with these
groups taken out:

=================================  =========  ============================================
capacitors taken out               residual   note
=================================  =========  ============================================
none                               1.23%
all                                0.32%      close to the schematic
bootstrap nets                     1.00%      the down and bottom cases gain 0.5%
OTA1 inner nets (fold, tail)       1.32%
summing nodes                      0.66%      includes the units' own plate-to-plate part
bottom plates                      1.92%      includes the units' own plate-to-plate part
sampling top plates                1.98%      includes the units' own plate-to-plate part
=================================  =========  ============================================

Taking out the units' own plate-to-plate capacitance on one side moves the ratio of sampling to
integrating capacitance by 0.8%, which accounts for most of the last three rows. The summing-node
wiring itself therefore costs little. The bootstrapped gates cost the most, and the rest is
spread over the bottom plates (about 95 fF each, mostly to the neighbouring bottom-plate lines
and trunks) and the other nets. The boost capacitor is sized for about 40 fF of gate load and
the schematic estimated 10 fF of gate wiring. The drawn gates carry 22 fF (sump side) and 18 fF
of wiring, and each top plate 15 fF, so the boosted gate at ss_cold rises more slowly than on
the schematic.

Attempts at the slow corners
----------------------------

Every attempt was run with ``signoff sim signoff/int1.toml int1_step --corner CORNER``.

1. First redraw (be1d18e), with the bootstrap nets on trunks like every other net: 0.196% at
   tt, 13.4% at ss_cold and 11.1% at ss_hot. The gates carried 79 fF each. A copy of the
   ss_cold deck with more nodes saved showed the boost collapsing: the bottom plate of the
   boost capacitor rose to 0.35 V against an input of 0.62 V, the gate to 1.0 V, and the
   sampling bottom plates ended phase 1 far from the input, so the integrator drifted.
2. Bootstrap nets joined beside their rows and the boost capacitors moved beside them
   (56eee5d): 48.4% at ss_cold and 14.4% at ss_hot, with the output drifting by up to 0.6 V in
   the rest cycles. The gates fell to 52 fF, but their coupling to each other, which rises with
   both, fell from 24 fF to 10 fF. This was not traced further.
3. Bootstrap tracks first in their channels (shortest vertical runs), the input switches grouped
   by side and the N gate joined left of the rows (working tree before ea79bf3): 1.23% at
   ss_cold and 1.15% at ss_hot, with the gates at 22 fF and 18 fF.
4. The bottom-plate switch rows moved down beside the sampling units (ea79bf3): the bottom
   plates fell from 116 fF to 96 fF, but the OTA's inner nets grew, and ss_cold gave 1.54%.
5. The clock trunks of opposite phases moved apart and the channel tracks put in trunk order
   (adf8f29): 4.41% at ss_cold and 4.45% at ss_hot, with a drift in the rest cycles.
6. Attempt 3 with a free track slot on each side of the summing-node tracks and 1.64 um
   TopMetal1 joins (21de834): the table under Earlier figures.

Attempts 7 to 10 below were run at ss_cold first, each on the extraction of the working tree
before commit 4310fa5 (attempts 7 to 9) or on it (attempt 10), with ``signoff sim signoff/int1.toml int1_step --corner CORNER``.

7. Boost capacitors from 250 fF to 400 fF (``cboot``, in ``spice/int1.sp`` only, so integrator 2
   keeps its own), and the lines of the CMFB row reordered with vss between the switched
   capacitors' nets: 0.905% at ss_cold, 0.779% at ss_hot and 0.223% at tt. The offset of about
   0.4 mV a cycle (below) is gone.
8. The two CMFB switched capacitors moved out of the array row to stand beside their switches,
   with their four nets joined locally like the bootstrap nets: 0.695% at ss_cold. Each
   switched capacitor's top plate fell from about 55 fF of wiring to 25 fF.
9. Attempt 8 with a free trunk slot after each bottom-plate trunk and the trunks next to the
   array put in the order topp, vss, topn, vcmi, y1p, vcm, y1n: 0.860% at ss_cold, worse than
   attempt 8 although the bottom plates lost their largest couplings. It was taken back.
10. Attempt 8 with the top-plate switches (``xts_p``, ``xts_n``) from 4 um to 8 um (two fingers)
    and the vrefn switches from 2 um to 4 um (commit 4310fa5): 0.193% at tt, 0.374% at ss_cold,
    0.335% at ss_hot and 0.290% at ff_cold on the extracted netlist. Copies of the ss_cold deck
    of attempt 8 with only the extracted widths edited had given 0.508% for the top-plate
    switches alone, 0.511% with 12 um, and 0.377% with both changes; 8 um PMOS vrefp switches
    and 8 um top-plate reset switches gave nothing more. On the schematic, though, the 8 um
    switches gave a gain of 0.7% at ff_cold (``int1_residual`` 0.765%), and ``int1_loop`` at
    ff_cold found the summing nodes 11.7 mV from vcmi and voided its margins.
11. Top-plate switches of 5 um in one finger (commit c4d9186): 0.254% at tt, 0.449% at ss_cold,
    0.429% at ss_hot and 0.295% at ff_cold on the extracted netlist, and 0.431% at ff_cold on the
    schematic. On the schematic, ``int1_loop`` at ss_cold held the output common mode 10.16 mV
    from vcm in phase 1 and voided its margins. Copies
    of the decks with the widths edited had given 0.406% (extracted, ss_cold) and 0.356%
    (extracted, ss_hot) for 6 um, against 0.502% on the schematic at ff_cold, and 0.462%,
    0.490% and 0.253% for 4 um.
12. OTA1's booster loads from 3 um to 2 um, so the boosters run at 2.5 uA instead of 3.75 uA
    (commit 5d14b9f, for the hold-phase margin in ``int1_corners.rst``): the figures under State.
13. The CMFB line between the two sides of a differential pair, and the phase lines first in
    every channel that holds a CMFB net (``int1_extracted_cm.rst``): 0.113% at tt, 0.255% at
    ss_cold, 0.228% at ss_hot and 0.110% at ff_cold (``signoff run signoff/int1.toml -j 4``).
14. Attempt 13 with the cmg trunk beside the cmd trunk (commit c31f92c): 0.104% at tt, 0.253% at
    ss_cold, 0.229% at ss_hot and 0.104% at ff_cold in the same run, and the table under State
    in CI.
15. OTA1 with its PMOS mirrors twice as wide and 288 um cascodes (``ota1_gain.rst``), and the booster
    loads moved to the start of the PMOS source row: 0.73% at tt, 2.19% at ss_cold, 2.33% at ss_hot
    and 0.51% at ff_cold through the datasheet's source, and 0.16%, 0.50%, 0.35% and 0.23% with the
    input driven stiffly, against 0.82%, 2.18%, 2.48% and 0.54%, and 0.25%, 0.45%, 0.37% and 0.26%
    for attempt 14 with the int1_step of commit 5e89752. The cell grew from 88576 um2 to 99103 um2.

Failures met on the way
-----------------------

- The TopMetal1 tab of a CMFB plate, drawn at its line's height, stood partly beyond the smaller
  plates (4.42 um and 3.11 um) and left a notch narrower than 1.64 um (TM1.a) and TopMetal1
  within 0.6 um of the MIM (MIM.e). The tab now stays within the plate's contact and meets its
  via with a square of its own, 0.3 um further out.
- With the transistor rows started level with the rows under the array, the tracks of both ran
  through the trunk column at the same heights and broke the metal5 spacing (M5.b). The rows
  right of the trunks start above the rows under the array again.
- The first redraw put the bootstrapped gates on trunks, which collapsed the boost at the slow
  corners (attempt 1 above).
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
  metal-1, metal-2, metal-3 and via spacing rules. They are now 2.4 um apart, and the planted
  fault ``tests/faults/int1_unit_gap.patch`` puts the 1 um back.

Working commits
---------------

The commits named here after 54cec1f and before 3002190 (among them dd607c1, 12d2edf, cca637d,
8d0382d, 444c010, 2f512fd and the layout attempts) were working commits that were lost when the
machine that held them shut down. Their changes landed together in commit 3002190, and they
cannot be checked out; the figures keep their names so that the order of the attempts stays
readable.

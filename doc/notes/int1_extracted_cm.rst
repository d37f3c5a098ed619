Output common mode of the drawn integrator 1
============================================

Failure
-------

With integrator 1's layout key in ``signoff/gazrel.toml``, ``int1_loop`` simulates the extracted
netlist. On the layout of commit 5d14b9f, the first that met ``int1_residual`` at every
corner, ``signoff sim signoff/gazrel.toml int1_loop --corner tt``
settled the output common mode at 0.588 V in phase 2 and 0.512 V in phase 1, 88 mV below vcm,
so the bench's 10 mV check voided all four OTA1 margins at every corner. The schematic of the
same commit held it within 10 mV (6.7 mV at tt, 9.7 mV at ff_cold).

Cause
-----

The CMFB line (cmd, joined to cmg at the top) is a high-impedance node. A charge ``q`` that lands
on it in one phase moves the output common mode by about ``-q / (2 Cs)`` until the switched
capacitors refresh it, and a charge ``q`` that reaches it through a switched capacitor's bottom
plate every cycle moves the settled level by about ``-q / Cc``. With the sense capacitors at
30 fF and the switched ones at 15 fF, a fraction of a femtofarad of phase line is enough:

- The channel tracks of each row were in alphabetical order, so cmg lay beside p1 (4.6 fF). Its
  5.6 fC at every p1 edge gave the 88 mV in phase 1.
- With only the CMFB line moved, a switched capacitor's bottom plate came beside p1 (1.9 fF)
  and held the common mode about 30 mV high.
- The cmg trunk lay beside the trunk of botp6, whose bottom plate swings by the reference step
  (1.6 fF).
- Every drawn device adds wiring next to its own gate. Copies of the tt deck with groups of
  extracted capacitors taken out gave:

==============================================================  =========  =========
capacitors taken out (layout with the phase lines first)        phase 2    phase 1
                                                                (mV)       (mV)
==============================================================  =========  =========
none                                                            -9.3       -19.3
switched-capacitor bottom plates to phase lines (12)            +7.5       -3.9
CMFB line to phase lines (11)                                   -8.5       -15.1
switched-capacitor top plates to phase lines (12)               -8.6       -17.4
==============================================================  =========  =========

The bottom plates take about 0.3 fF from p1 and 0.6 fF from p1b, whose edges at the end of
phase 1 do not cancel, and the p1b dummies beside them add their own gate wiring.

What was changed
----------------

The layout keeps every phase line away from the CMFB nets: in a channel that holds a CMFB net,
the phase lines and the bootstrap nets come first, then the static nets, then the switched
capacitors, and the CMFB line runs between the two sides of a differential pair (the folding
nodes or the outputs), right before the body net. The cmg trunk stands beside the cmd trunk.
These layout changes are in commit c31f92c, and they also lowered the extracted
``int1_residual`` (``int1_layout.rst``).

The rest of the error comes from the circuit. Larger CMFB sense capacitors halve every charge
error above, a half-width line dummy takes out part of the charge that the drawn wiring already
supplies, and a wider replica sink of OTA1 centres the output common mode over the corners in
place of taking out the p1b dummies (tries 5 and 8). The tries, each at the four corners with the held error in mV that ``int1_loop``
compares against 10 mV:

=====  ==============================================================  ====  =======  ======  =======
try    layout or netlist                                               tt    ss_cold  ss_hot  ff_cold
=====  ==============================================================  ====  =======  ======  =======
1      tracks in alphabetical order (commit 5d14b9f)                   87.8  79.1     67.1    109.1
2      CMFB line between the two sides of a pair                       39.4  27.5     32.3    36.6
3      and the phase lines first in every CMFB channel                 23.0  28.4     18.4    21.1
4      and the cmg trunk beside cmd (commit c31f92c)                   19.3  26.0     16.1    18.0
5      copy of 4 without the two p1b dummies                           12.9  18.6     11.8    13.2
6      copy of 5 with the line dummy at half width                     9.7   16.2     9.6     9.0
7      copy of 4 with 60 fF sense and 30 fF switched capacitors        9.3   17.8     7.9     10.4
8      copy of 7 without the p1b dummies, line dummy at half width     4.0   10.7     3.6     3.7
9      copy of 8 with the replica sink 5% wider                        13.3  8.0      16.7    11.5
10     drawn: 60 fF and 30 fF, line dummy at half width, replica       6.6   4.0      9.9     4.4
       sink 3.7% wider
11     copy of 10 with 15 fF switched capacitors                       2.5   8.5      6.3     4.2
=====  ==============================================================  ====  =======  ======  =======

The copies are the ``int1_loop`` decks of the drawn netlist named, edited by hand (devices taken
out or resized, capacitors kept). Try 10 gave an extracted ``int1_residual`` of 0.529% at
ss_cold and 0.488% at ss_hot (``signoff run signoff/int1.toml``), because the 30 fF switched
capacitors load the outputs in phase 2. Copies of its ss_cold and ss_hot ``int1_step`` decks gave
0.254% and 0.319% with 15 fF switched capacitors, and 0.429% and 0.471% with 30 fF sense
capacitors instead, so the sense capacitors alone were doubled. The p1b dummies stay, because
they belong to the CMFB that integrator 2 shares, and the replica takes up their share of the
offset.

State
-----

Try 11 holds the output common mode within 8.5 mV at every corner on the extracted netlist,
but it is not in the design, for two reasons. The schematic with the same changes sits 13 mV at
tt, 14.7 mV at ss_hot and 17 mV at ff_cold high (``signoff sim`` of ``int1_loop`` on a copy of
``signoff/gazrel.toml`` without the layout key), so the project would have to sign off on the
extracted netlist alone. And on the drawn netlist of try 11, ``int1_loop`` finds no first
operating point at tt and ff_cold: Newton, gmin stepping and source stepping fail, with a
singular matrix at the noise node of one reference switch, and the transient that ngspice tries
last stops at the first time point. A copy of the tt deck with every wiring capacitor taken out
finds the point directly, so the matrix is near singular rather than the circuit undefined.
These bench changes were tried on copies of the decks:

==================================================================  ===================================
change to the bench                                                 result
==================================================================  ===================================
iteration limit 1000, 100 gmin and 100 source steps                 no operating point at tt
reltol 1e-3 for the operating point                                 found by source stepping at tt
                                                                    (the bench needs 1e-4, and the
                                                                    run was stopped there)
rshunt 1e9                                                          found by the transient operating
                                                                    point at tt (run stopped there)
sparse solver in place of KLU                                       found directly at tt, ss_hot and
                                                                    ff_cold, every margin valid; at
                                                                    ss_cold only by the transient
                                                                    operating point, after which y1
                                                                    settled 66 mV off zero
clock held high for the operating point (phase 2, boost             no operating point at tt and
capacitors charged)                                                 ff_cold
a 2 us transient operating point with the clock held                found at tt, ss_cold and ss_hot,
                                                                    but the
                                                                    output common mode had not
                                                                    settled after 24 cycles (0.636 V
                                                                    and 0.642 V at tt)
no operating point (uic), 24 cycles from zero                       stopped after 94 ns at ff_cold
pivrel 0.1                                                          first point by the transient
                                                                    operating point at tt, settled
                                                                    state as with sparse, but each
                                                                    held point also needed it, and
                                                                    that cannot settle the 1 GH
                                                                    holds (held y1 at 0.646 V)
.nodeset of the bias, output, summing and gate nodes at the         first point by the transient
values of a direct operating point                                  operating point at tt (run
                                                                    stopped there)
gmin 1e-10                                                          no operating point at tt
==================================================================  ===================================

The fix stays open with the ``int1_layout`` item of ``signoff/pending``: a loop bench whose
first operating point does not depend on the solver's pivot order (for example holds on the
bootstrap and CMFB nodes like those on the summing nodes), then try 11 drawn, with its
schematic figures recorded against the extracted ones.

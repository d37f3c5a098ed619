OTA1 open-loop gain
===================

Problem
-------

The folded-cascode OTA1 reaches about 44 dB of DC gain at tt, against the 60 dB target of the
block table. The figure comes from an open-loop AC run of ``spice/ota1.sp`` with an ideal
common-mode servo and 0.6 pF a side, which gives a unity-gain frequency of 213 MHz and a phase of
-103 degrees there.

Cause
-----

The folding node sits near 0.2 V so that the output can reach 0.4 V. At that drain voltage the
lv NMOS sinks have an output conductance of 75 uS to 100 uS each, even at L = 1 um to 2 um, and the
NMOS cascode has an intrinsic gain of only about 25 at 0.3 V to 0.4 V of drain voltage. The NMOS
side then sets the output resistance near 200 kohm.

Attempts
--------

The table lists the sizes tried at tt with 0.6 pF a side.

======================================  =========  =========
change                                  gain (dB)  fu (MHz)
======================================  =========  =========
first cut, sinks L = 0.5 um             37         196
sinks L = 2 um, cascodes L = 1 um       45         216
sinks split, fingers matched            42         206
sinks L = 1 um                          44         213
sinks twice as wide at L = 2 um         45         215
======================================  =========  =========

Raising the folding node to 0.3 V halves the sink conductance but leaves the NMOS cascode in
triode at the bottom of the output range.

Fix
---

Each NMOS cascode now has a booster: one NMOS in weak inversion whose gate is the folding node
and whose drain, loaded by a 10 uA PMOS mirror, drives the cascode gate. The folding node then
sits at the booster's gate-source voltage (about 0.23 V at tt), the sinks stay in saturation,
and the NMOS side no longer limits the output resistance. The PMOS current sources and cascodes
were widened so that the top pair keeps its margin at 0.8 V out, and vbpc was raised to about
0.4 V for the same reason. The input pair was widened to 64 um at 0.35 um for 1.4 mS.

=============================================  =========  =========  ========
OTA1 alone, 0.6 pF a side, tt                  gain (dB)  fu (MHz)   PM (deg)
=============================================  =========  =========  ========
boosted cascodes, output at 0.6 V a side       66.9       359        72
same, 0.17 V differential swing a side         61.8       349        73
=============================================  =========  =========  ========

The figures come from an open-loop AC run with an ideal common-mode servo (a scratch deck, not a
bench of the project). The loop figures that count are those of ``int1_loop``.

A booster adds a second operating point, with the outputs at the supply. A plain ``.op`` of the
scratch deck found it without a node set, so every bench starts from reset or from a settled
transient.

Replica accuracy
----------------

The first replica for vbcm was a single diode-connected sink. Its gate came out 135 mV away from
the gate that the sinks needed, because the PMOS mirrors run at 0.3 V of drain voltage in the
core and at 0.7 V in the replica. The replica now copies a whole output branch with the fingers of
the main devices, and the gap is 2 mV to 4 mV at tt. After the boosters were added, a replica sink
with one wide finger sat 44 mV off, because the narrow-width effect moves the threshold of the
3.7 um fingers of the sinks. Two fingers of the same width bring the gap under 1 mV.

Gain at the ends of the output range
------------------------------------

With its input driven stiffly (``rinp`` and ``rinn`` of ``benches/int1_step.sp`` set to 1 milliohm
in a copy of the deck), integrator 1 still missed the ideal charge transfer by up to 0.77% at
ss_hot, mostly in the steps into and out of y1 = +-0.33 V. An open-loop DC sweep of OTA1 with an
ideal common-mode servo showed why. The incremental gain at 0.4 V of differential output was 55.4 dB
at ss_cold and 43.2 dB at ss_hot, against 63.3 dB and 59.9 dB at zero.

At 0.77 V on one output and a 1.08 V supply, that output's PMOS source and cascode share 0.31 V. At
ss_hot their saturation voltages were 0.21 V and 0.17 V, so both ran in triode there. With the
output common mode held by the CMFB, the differential gain is 2 gm (Rp || Rn) of the two outputs'
resistances, so the output near the supply sets it, and nothing on the NMOS side can help.

Every PMOS mirror on ib now runs at half its current density (twice the width, same ratios), the
cascodes are 288 um wide, and vbpc comes from half the current and sits higher, which shares the
headroom better between source and cascode at ss_cold. No device was added. The wider diode sits at
a lower gate-source voltage, where the bias cell's sink delivers about 2% more current, so the diode
is 2% wider still to keep the supply current from rising. The wider loads moved the output common
mode down by up to 8 mV, and a replica sink 0.7% wider than a sink finger lifts it by 1.5 mV again.

The table gives the gain between 0.23 V and 0.33 V of differential output (the secant, which is what
a step into the end of the range sees) and the incremental gain at 0.4 V, both from the open-loop DC
sweep.

=========  ==================  ==================  ==================  ==================
corner     secant before (dB)  secant after (dB)   at 0.4 V before     at 0.4 V after
=========  ==================  ==================  ==================  ==================
tt         64.3                66.3                62.9                65.7
ss_cold    60.9                64.6                55.4                62.1
ss_hot     52.7                60.5                43.2                54.0
ff_cold    67.9                69.2                67.4                68.9
=========  ==================  ==================  ==================  ==================

The benches give the following figures on the schematic ("after": the sources of commit e2ab1a0,
which wrote the table), and the last two rows come from the extracted netlist of
``signoff/int1.toml``. The stiff-input residual comes from the copy of
``int1_step`` described above, and the supply current is OTA1's mean over ten rest cycles of that
run.

==========================  ===========  ===========  ===========  ===========
figure, before / after      tt           ss_cold      ss_hot       ff_cold
==========================  ===========  ===========  ===========  ===========
int1_step, stiff input (%)  0.42/0.35    0.17/0.16    0.77/0.17    1.06/0.82
int1_step (%)               0.63/0.58    0.71/0.70    1.42/0.90    1.18/0.94
pm_deg                      87.6/86.9    95.8/95.2    95.3/93.4    82.2/82.5
hold_pm_deg                 72.9/75.1    56.9/60.4    62.6/65.6    77.1/77.3
cm_pm_deg                   89.0/92.0    87.5/89.5    90.4/92.3    89.0/92.4
cm_hold_pm_deg              103.5/104.4  97.7/101.7   107.4/109.1  97.8/101.2
cm_err_mv                   6.7/5.8      8.3/6.4      5.0/5.5      9.7/7.3
sum_err_mv                  7.0/8.4      6.7/7.0      8.1/8.7      6.2/5.8
ugf_mhz                     352/298      472/374      301/251      422/357
OTA1 supply current (mA)    0.444/0.437  0.398/0.393  0.415/0.411  0.479/0.469
extracted, stiff input (%)  0.25/0.16    0.45/0.50    0.37/0.35    0.26/0.23
extracted (%)               0.82/0.73    2.18/2.19    2.48/2.33    0.54/0.51
==========================  ===========  ===========  ===========  ===========

At tt and ff_cold the stiff-input residual on the schematic is no longer OTA1's. There y1 moves by
less than 50 uV over the last 3 ns of phase 2, then jumps by 0.1 mV to 0.6 mV within 50 ps of the
p2e fall, where the bench reads it. The jump follows the DAC code and y1, which points at switch
charge reaching the outputs at the p2e and p2 edges. On the extracted netlist at ss_cold, y1 still
moves by up to 0.45 mV in the last nanosecond of phase 2 (0.31 mV before), because the loads add
output capacitance.

The booster outputs (gncp, gncn) are the layout's most sensitive nets. With the booster loads left
at the end of the wider PMOS source row, their wiring grew from 45 fF to 55 fF, and the extracted
stiff-input residual at tt rose from 0.25% to 0.42%. Taking those 10 fF out of that netlist alone
gave 0.29%. The loads now stand at the start of the row, above the boosters, which leaves 31 fF and
35 fF. With 384 um cascodes the schematic read 0.14% at ss_cold and 0.19% at ss_hot with stiff
input, and the extracted netlist 0.39% at ss_hot against 0.35% with 288 um.

Common-gate boosters on the PMOS cascodes were tried first (a PMOS from the source node into an NMOS
mirror that drives the cascode gate, with a PMOS load, eight devices). They raised the open-loop
secant to 62 dB to 63 dB at ss_hot and 69 dB at ss_cold, but their loop settles over several
nanoseconds, and the stiff-input residual rose to 1.24% at ss_hot with a 2 um x 2 um mirror and to
1.02% with a 1 um x 0.3 um one. A one-transistor booster like the NMOS ones cannot work here,
because the source node sits only 0.14 V to 0.19 V below vdd. Running the replica's booster at the
boosters' own 2.5 uA brought vbcm about 3 mV closer to the gate that the sinks need, but moved the
output common mode down by as much, and int1_loop then held it 12.5 mV low at ss_cold, so the
replica keeps 5 uA.

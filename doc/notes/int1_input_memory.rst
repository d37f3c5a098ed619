Integrator 1 after a two-step input
===================================

Failure
-------

``int1_step`` judges every two-step cycle of its sequence: from rest, right after a two-step input
of either sign, and into and out of both ends of the output range (21 cycles). On the drawn
integrator 1 of commit 5e89752, ``signoff sim signoff/int1.toml int1_step --corner CORNER`` read
0.82% at tt, 2.18% at ss_cold, 2.48% at ss_hot and 0.54% at ff_cold, against 0.5%. The cycles
that follow a rest cycle stayed within 0.27%, which is why the earlier bench, which measured only
those, passed.

Cause
-----

The sampling units are also the DAC, so each phase 1 starts with the bottom plates at the
previous cycle's DAC levels. Connecting them to the input takes a charge in proportion to
u - v of the previous cycle from the pins, which kicks the pins by about 22 mV differential
after a two-step input (drawn, ss_cold). Through the datasheet's 250 ohm and 5 pF a side the
kick decays with about 1.55 ns. At ss_cold the boosted input switches conducted only 3.5 ns
into phase 1, 4.5 ns before p1e fell, and about 12% of the kick was left when the sample was
taken. With the input resistors at 1 mohm in a copy of the same deck, the worst cycle read
0.45% at ss_cold, 0.37% at ss_hot and 0.25% at tt, and reltol 1e-4 moved those by at most
0.04 percentage points. That part is OTA1's finite gain: the differential summing node at the
end of phase 2 followed y1 with a slope of only 500 to 800 at ss_cold.

For a sampled error of at most 0.25% of a two-step input, the kick must decay to about 2% of
itself, which takes about 3.9 time constants (6 ns) of conduction before p1e falls. Phase 1 has
7.8 ns at 50% duty and the integration window needs at least 6.7 ns.

Attempts
--------

The table's figures are ``int1_step.residual_pct`` on the drawn netlist (``signoff/int1.toml``)
and on the schematic (``signoff/gazrel.toml``), each run with ``signoff sim`` at one corner,
except the drawn figures of attempt 2, which come from ``signoff run signoff/int1.toml`` on
commit 2345fe4.

#. Earlier conduction (commit 8945179). The DAC gates turn off faster, the DAC-gate replica of
   the clock generator follows them with short-channel devices, phase 2 ends about 0.25 ns
   earlier at ss, p1 rises faster, and the bootstrap's control, top and input devices are
   stronger (``clkgen_timing.rst``). The input switches conduct 5.9 ns (drawn) before p1e falls
   at ss_cold, against 4.5 ns, and the kick left at the sample fell from 12% to 4.6%.
   Two side effects showed in the ``gain_y2`` deck of ``mod_dc`` at ss_cold. With the stronger
   bootstrap devices integrator 2 drifted to y2 = -0.42 V in 14 cycles with a balanced input, so
   the bootstrap now takes the three sizes as parameters and only integrator 1 passes the
   stronger ones. The faster DAC gates left OTA2's output common mode 10.5 mV (ss_cold) and
   11.7 mV (ss_hot) below vcm, beyond the deck's 10 mV check, so OTA2's replica sink is 1.5%
   wider. The deck then reads 2.5 mV to 7.1 mV over the four corners, and ``int2_loop`` 3.2 mV
   to 7.6 mV.
#. More OTA1 gain (commits 2a6597d to e2ab1a0). The PMOS mirrors run at half the current
   density and the PMOS cascodes are three times as wide, which raises OTA1's gain at +-0.2 V a
   side at ss_cold from 55.4 dB to 62.1 dB (``ota1_gain.rst``). With the input driven stiffly,
   the schematic's worst cycle fell from 0.77% to 0.17% at ss_hot. On the drawn netlist ss_cold
   went from 0.45% to 0.50%, because the loop now crosses about 20% lower and y1 still moves by
   up to 0.45 mV in the last nanosecond of phase 2.
#. A charge reservoir, in a scratch deck only. A 5 pF capacitor a side tracked the input pin in
   phase 2 and gave the bottom plates their charge at the start of phase 1, with the pin
   disconnected, before the pin was switched back for the rest of phase 1. With ideal switches
   on the drawn netlist of attempt 1 at ss_cold, the bottom plates ended 0.44 mV to 0.68 mV
   from the input in place of about 1.4 mV, and the worst cycle read 0.74% in place of 1.10%.
   The reservoir still hands the pin about a third of the kick, because the bottom plates have
   not settled to it when the pin is switched back, and a real version needs two more boosted
   switches a side and one more clock phase. It was not built.

=========  ===================  ===================  ===================
corner     5e89752              attempt 1            attempt 2
           drawn / schematic    drawn / schematic    drawn / schematic
=========  ===================  ===================  ===================
tt         0.82 / 0.63          0.56 / 0.54          0.45 / 0.47
ss_cold    2.18 / 0.71          1.10 / 0.44          1.11 / 0.43
ss_hot     2.48 / 1.42          1.14 / 0.89          0.98 / 0.49
ff_cold    0.54 / 1.18          0.43 / 1.08          0.40 / 0.89
=========  ===================  ===================  ===================

On the schematic at ff_cold the worst cycles are those after a change of code. There the
summing node has settled to within 0.05 mV well before p2e falls, and y1 moves by up to 0.4 mV
during the fall of p2e itself, which is where the bench reads it.

Where it stands
---------------

Attempts 1 and 2 are kept. The first lowers the residual at every corner, and the second at
every corner but the drawn ss_cold, where it moves by 0.01 percentage points. The CI run on
32762fb, with OTA2's wider replica sink and integrator 2's own bootstrap sizes, read 0.45%,
1.11%, 0.99% and 0.41% drawn and 0.54%, 0.42%, 0.49% and 0.90% on the schematic at tt, ss_cold,
ss_hot and ff_cold. On the drawn block the six two-step inputs that follow a rest cycle stayed
within 0.49% (cycle 27 at ss_cold, from -0.13 V to -0.23 V). The row stays in
``signoff/pending``. At ss_cold and ss_hot the drawn block still misses by a factor
of two, about two thirds of it from the pins and the rest from OTA1's settling. Meeting
the row needs about 2.5 ns more conduction in phase 1 than the clock leaves, with a source
of lower impedance than the datasheet allows, or with a second path that charges the bottom
plates before the pins do, such as the reservoir of attempt 3 with real switches.

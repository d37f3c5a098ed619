Gazrel datasheet
================

Gazrel is a second-order, 3-bit switched-capacitor delta-sigma modulator for IHP SG13G2. It runs
from 1.2 V at 64 MS/s with an oversampling ratio of 16, so it digitizes a 2 MHz band, and it is
designed for 58 dB SNDR at its worst corner with a 0.8 Vpp differential full scale. It was built
for the bias-control and pilot-tone monitor of an optical transmitter chip. Its output is the
3-bit code of a 7-comparator flash at the full rate, which a decimation filter of your own turns
into samples at 4 MS/s.

The loop is a cascade of two delaying integrators with distributed feedback. Both integrators take
their DAC through their own sampling capacitors, and data-weighted averaging (DWA) rotates the
seven DAC elements so that their mismatch is shaped out of the band. Because the flash has seven
levels, the first integrator sees an input step of about one quantizer step (100 mV), and its OTA
settles linearly in every cycle.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - ``vinp``, ``vinn``
     - input
     - common mode 0.6 V, 0.8 Vpp differential full scale
     - signal input, sampled on capacitors in phase 1
   * - ``vrefp``, ``vrefn``
     - input
     - 0.775 V and 0.425 V
     - DAC references, 20 pF of on-chip decoupling each
   * - ``vcm``
     - input
     - 0.6 V
     - output common mode of both integrators, 20 pF on chip
   * - ``ibias``
     - input
     - 10 uA into the pin
     - the one bias current, into an NMOS diode to ``vss``
   * - ``clk``
     - input
     - 0 to ``vdd``
     - 64 MHz sampling clock, phase 2 while high
   * - ``rst_n``
     - input
     - 0 to ``vdd``, low active
     - clears the DWA pointer; the DAC keeps acting while it is low, so the integrators are not
       held at their common mode
   * - ``dout[2:0]``
     - output
     - 0 to ``vdd``
     - binary count of the comparators that trip, 0 to 7
   * - ``vdd``, ``vss``
     - supply
     - 1.08 V to 1.32 V
     - one supply for the analog blocks and the DWA logic

The code k on ``dout`` stands for the level (k - 3.5) x 100 mV differential, so code 0 is
-350 mV and code 7 is +350 mV. The signal transfer function is a delay of two cycles.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply ``vdd``
     - 1.08 V to 1.32 V
   * - temperature
     - -20 C to 95 C
   * - clock frequency
     - 64 MHz
   * - clock duty cycle
     - 50 +- 1%
   * - clock edges
     - 100 ps or faster, through 50 ohm
   * - input source
     - 250 ohm a side or lower, with up to 5 pF to ground
   * - reference and ``vcm`` sources
     - 10 ohm and 1 nH or lower
   * - stable input
     - up to about 0.30 V peak differential; above it the loop overloads

Every figure below was simulated with the input and reference sources named here, so a stiffer
source only helps.

Driving Gazrel
--------------

Connect ``vrefp``, ``vrefn`` and ``vcm`` to low-noise references. Gazrel decouples them on chip,
because each DAC transfer draws a charge from the references in every cycle. The difference
``vrefp`` - ``vrefn`` sets the quantizer step (100 mV for 0.35 V) and therefore the full scale, so
any error in it is a gain error. Feed ``ibias`` from a 10 uA current source referred to ``vdd``.

Drive ``clk`` at 64 MHz with a 50 +- 1% duty cycle. The clock generator derives the two
non-overlapping phases and the early phases for bottom-plate sampling from it, and the phase-2
window shrinks with the high time, so a duty cycle outside the range costs settling margin.

Hold ``rst_n`` low until the supply and the references are up, and release it at least three clock
cycles later. Discard the codes of the first 8 cycles after ``rst_n`` rises: in the start-up bench
both integrators' output common modes took up to 8 cycles after the release to settle within 20 mV
of vcm (ss_cold and ss_hot; 5 at tt and 4 at ff_cold; CI run on 32762fb). If the input has
overloaded the loop (a code stuck at 0 or 7), assert ``rst_n`` for one cycle to restart it.

``dout`` changes after ``clk`` falls, once the comparators have decided and the DWA has registered
their count (2.7 ns after the fall at ss_hot in the CI run on 830d59a). Sample it on the rising
edge of ``clk``.

Results
-------

The table comes from the CI run of ``.ci/run`` on a clean clone of 32762fb, and
``signoff/pending`` lists what is still open.

The table below lists every row that sign-off judges, with the worst figure of each corner.
The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 95 C) and ff_cold
(1.32 V, -20 C), with the kit's matching resistor and capacitor corners. The column "from" says
whether the figure comes from the schematic, the extracted layout of integrator 1, the
behavioural model (with its block parameters simulated at the same corner), or the logic flow.
Note that ngspice has no periodic noise analysis and its devices are silent in transient, so
thermal noise enters only the model, as an estimate from ``.noise``.

.. include:: datasheet_results.rst

Integrator 1 misses ``int1_residual`` for a two-step input that follows another step. Each phase 1
starts with the sampling capacitors at the last DAC levels, and through the allowed 250 ohm and
5 pF the input pins have not recovered from that charge when the sample is taken (the
``int1_residual`` figures in the table above). The six two-step inputs of that bench that follow a
rest cycle stay within 0.5% at every corner, the worst at 0.49% (ss_cold, drawn, CI run on
32762fb).

Supply current
--------------

The analog blocks draw 1.07 mA at tt with vin = 0 (``mod_dc`` in the CI run on 32762fb). The DWA
logic draws 0.060 mA at tt from its routed netlist simulated at transistor level over 256 cycles of
codes from a -3 dBFS sine (``make dwa_current`` on ce9911e). The whole supply current is therefore
about 1.13 mA at tt, against the specification's limit of 4.5 mA. The two figures come from
separate runs, because ``mod_dc`` still simulates the DWA as RTL, which draws no current.

Plots
-----

Each plot names the run that made it in its footnote.

.. figure:: plots/spectrum_tt.png

   Output spectrum of the transistor modulator at tt (schematic, mod_sine).

.. figure:: plots/int1_loop_gain.png

   Loop gain and phase of OTA1 in integrator 1, in both phases (schematic, int1_loop, tt).

.. figure:: plots/int1_step.png

   Output of integrator 1 over its step sequence at tt (schematic and extracted layout).

.. figure:: int1_layout.png

   Layout of integrator 1.

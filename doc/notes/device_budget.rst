Device budget of the whole modulator
====================================

The whole modulator has 558 MOSFETs and 23 rppd resistors, against a budget of 400 MOSFETs,
counted in the subcircuits of the netlist with the precharged latch drains. The budget is not met. An rppd is
an r3_cmc device and costs about as much as a MOSFET in every Newton iteration, so the table
counts both.

============  =======  ====  ============================================================
block         MOSFETs  rppd  note
============  =======  ====  ============================================================
int1          113            27 OTA1, 14 CMFB, 2 bootstraps of 9, 54 switches, inverter, dummy
int2          111            27 OTA2, 14 CMFB, 2 bootstraps of 9, 52 switches and inverter
comparator    7 x 27   7 x 2 preamplifier tails 2, pairs 4, loads 2 rppd, latch tail and
                             pair 3, latch 4, precharge 4, buffers 4, SR 6
dacdrv        84             static NAND and NOR gates and inverters, 12 an element
clkgen        50
bias          11       1     the comparator tail line adds 2
ladder                 8     one rppd for each two units between taps
total         558      23
============  =======  ====  ============================================================

On commit e7d6a42 the comparator had 25 MOSFETs and the modulator 544. The two PMOS that
precharge the inner drains of the latch came with the review of the flash (doc/design_review.rst,
row 48).

With the 4-input StrongARM of the first cut the count was 514 MOSFETs (commit 5161ae6)
and 15 rppd, with 21 MOSFETs a comparator and 14 rppd in the ladder. The flash note gives the
reasons for the added devices.

Each OTA holds one start-up device since commit 3002190, which carries no current outside reset.
Before that the count was 512 (commit 54cec1f).

Attempts
--------

Two cuts were tried inside the comparator and the DAC driver, without touching their ports.

#. Each gate of the DAC driver is precharged by its clock and evaluates through the series pair
   that it had before (-14 devices, dropped again). The output of an unselected element then
   floats at its rest level through the whole of phase 2 (7.8 ns), where the leakage of the
   off series pair at 95 C can discharge the PMOS switch gates, so the static gates came back. sel settles 3 ns after the comparators fire and p2
   rises about 7.8 ns after them, so sel changes only while the gate rests. The clock edges of
   the outputs go through the same devices as before, and clkgen_timing at tt gave a gap of
   449 ps, a lead of 224 ps and a window of 6.823 ns, against 445 ps, 225 ps and 6.821 ns with
   the static gates.
#. The set-reset latch of each comparator kept its two NMOS write devices and its two PMOS
   keepers, without the NMOS keepers (-14 devices). It was dropped again after mod_sine stopped
   with "timestep too small" during a flash decision. The final netlist with the keepers later
   stopped in the same way (see the note on that failure), so the lighter latch is not shown to
   be at fault, but it leaves a node floating for a phase.

Further cuts inside these two blocks cost more than they save. A latch without its output
inverters gives the stored-state hysteresis described in the comparator hysteresis note, and the
four outputs of each DAC element drive switches of both polarities, so each needs a full-swing
driver. The write devices of the latch cannot be PMOS driven straight from the StrongARM outputs
(-4 devices a comparator) for the same reason, because a PMOS write device loads its output by
the state stored on its drain. Integrator 2 alone would save 12 devices with the proposal below.
Moving the comparator clock onto the phase 1 edge saved 2% of the Newton iterations of 8 cycles
and was not kept (see the CPU time note).

Clock generator and integrator 2
--------------------------------

The clock generator has two chains of 18 devices (NOR gate, lead inverter, buffer, the late
drivers of pb and p, the early gate and its driver), the clock input inverter, the DAC-gate
replica, the p2d inverter and the gate and driver of clk_cmp. A cut there removes a buffer stage
from a chain, which changes the order of p and pb or the early lead that the gap and lead rows
measure, and saves at most 4 devices (under 1% of the modulator and of its CPU time). None was
tried. The bootstrapped sampling switches of integrator 2 are what lets it settle at ss_cold (see
the note on integrator 2 at the four corners), so they stay. No device was removed, and the cuts
that remain are those of the proposal below.

Proposal for the integrators
----------------------------

The budget needs a change to the DAC switch network inside int1 and int2, which this note only
proposes. Each integrator now has, for every side and each of the 7 elements, a transmission gate
to the input and a PMOS and an NMOS to the references on one shared sampling capacitor, 56
devices for the bottom plates.

In the proposal, each side samples the input on one capacitor of 7 units through one transmission
gate, and the DAC has its own 7 unit capacitors per side. Each DAC bottom plate is driven by an
inverter whose supplies are vrefp and vrefn (a PMOS to vrefp and an NMOS to vrefn, each with
0.775 V of gate drive), with selpb or selnb of the present driver as its input. In phase 1 every
inverter outputs vrefn, and in phase 2 the selected ones move to vrefp, so each element still
adds plus or minus half a step.

===========================  =======  =========
item                         now      proposal
===========================  =======  =========
int1 and int2 bottom plates  112      64
dacdrv                       70       42
whole modulator              481      405
===========================  =======  =========

dacdrv then needs only selpb and selnb. With sel and its complement both taken from the output
buffers of the DWA logic, each is one precharged gate of 3 devices, so the port lists of dacdrv
and of the DWA wrapper change. With the cost proportional to the device count (the PSP evaluations take about 90% of
the run time), the proposal would save about 16% of the time a cycle. It was not simulated. Its
costs are the kT/C noise and the lower feedback factor of the separate DAC capacitors, and a
common-mode step on each side every cycle that the CMFB must absorb. Even so, the modulator stays
5 devices over the budget, so the clock generator (50 devices) or the comparators would have to
give up about 20 more to leave room for the changes to integrator 1.

DWA logic
=========

The DWA (``rtl/dwa.sv``) turns the flash's thermometer code into the DAC selection. It counts the
ones of the code, so a bubble costs nothing, selects that many elements starting at the pointer,
advances the pointer by the count modulo 7 on the rising edge of clk_cmp, and registers the count
as dout.

========  =========  ====================================================
port      direction  function
========  =========  ====================================================
clk       in         clk_cmp, rising edge
rst_n     in         asynchronous reset, low active, clears pointer and dout
thermo    in [6:0]   flash code, from the SR latches
sel       out [6:0]  DAC element selection, to the DAC drivers
dout      out [2:0]  output code, the count of the previous cycle
========  =========  ====================================================

The whole modulator simulates the RTL through d_cosim. The testbench, the reset test and the flow
below are command benches of ``signoff/gazrel.toml`` with ``no_corners``. Each writes only into its
run folder, so you can also run them by hand with ``make dwa_tb``, ``make dwa_reset`` and
``make dwa_flow`` (into ``build/dwa_run``, or ``DWA_RUN=folder``).

Testbench
---------

``rtl/dwa_tb.sv`` drives the RTL in Icarus and keeps its own model of the DWA (a loop that counts
the ones, sets the elements from the pointer and advances it modulo 7). It applies a code 1 ns
after each rising edge and compares sel and dout 0.5 ns before the next one. The stimulus comes
from fixed seeds:

- every count from 0 to 7 in turn, eight times,
- 300 cycles of the empty and the full code back to back,
- 2000 random thermometer codes,
- 1000 codes with one bit flipped and 500 random 7-bit patterns,
- a reset in the middle of the run, then 300 more random codes.

The bench stops with an error if a count, a pointer wrap, a step between 0 and 7 or a bubbled code
was never applied. In the run ``signoff sim signoff/gazrel.toml dwa_tb`` on commit 840dc7c
(``build/dwa_try/tb``) it compared 4164 cycles with no failure, with 2100 pointer wraps, 317 steps
between 0 and 7 and 1232 bubbled codes. The testbench and the reset test took 6 s together.

The planted fault ``tests/faults/dwa_wrap8.patch`` lets the pointer wrap modulo 8. It was checked
by copying the tree, applying the patch with ``patch -p1`` and running ``signoff sim
signoff/gazrel.toml dwa_tb`` in the copy, which gave 2780 failures in 4164 cycles, so the
``dwa_bench`` row is missed. The whole ``signoff run --only faults`` was not run, because it also
reruns the other planted faults at every corner.

Reset test
----------

``rtl/dwa_reset_tb.sv`` holds rst_n low for four cycles with the clock running and the thermometer
inputs unknown, releases it 1 ns after a rising edge, and then drives 16 known codes. It counts the
unknown (x or z) bits of sel and dout once in reset and twice in each cycle after release, which
makes 330 examined bits. ``make dwa_reset`` runs it first on the RTL and then on the synthesized
netlist (``1_2_yosys.v`` of the flow's own Yosys step, made afresh in the run folder) with the
kit's Verilog cell models, which work in Icarus 13 with ``sg13g2_udp.v``. Both gave 0 unknown bits
of 330 in ``build/dwa_try/tb``. As a check of the test itself, a copy of the RTL whose pointer keeps
its value in reset gave 231 unknown bits of 330.

Place and route
---------------

``flow/dwa/run.sh`` runs the stock flow of OpenROAD-flow-scripts (``$FLOW_HOME/Makefile``,
platform ihp-sg13g2) to the routed database with ``flow/dwa/config.mk`` and
``flow/dwa/constraint.sdc``, then times the routed netlist with its extracted parasitics in
OpenSTA at both corners and prints the worst slacks and the detailed router's violation count.

The constraints are as follows.

=============================  ============================================================
item                           value
=============================  ============================================================
clock clk_cmp                  15.625 ns, rising at 0, falling at 7.656 ns (49% duty)
thermo and rst_n, input delay  1.0 ns maximum, 0.13 ns minimum, after the rising edge
input driver                   sg13g2_buf_1
sel, output delay              0.3 ns before the falling edge
dout, output delay             0.3 ns before the next rising edge
output load                    23 fF
derate                         0.95 early, 1.05 late
repair margins                 0.1 ns setup and hold
corners                        slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell
=============================  ============================================================

The thermometer and pointer paths to sel are therefore judged against the falling edge, and the
script fails unless the reported path from thermo ends at 7.656 ns (clock clk_cmp, fall edge). The
die is 130 um square with an 80 um core, because the platform's TopMetal ring and stripes need
about 40 um of core width.

Note that the stock ``write_ref_sdc.tcl`` redefines the clock after global routing with its period
alone, so every later step timed a falling edge at 7.8125 ns. ``flow/dwa/restore_clock.tcl`` reads
the constraints again at the end of global routing, and the script fails if ``6_final.sdc`` has lost
the 7.656 ns edge. The final timing reads ``constraint.sdc`` itself.

Results of ``signoff sim signoff/gazrel.toml dwa_flow`` on commit 840dc7c (``build/dwa_try/flow``):

=========================  ==========  ==========
figure                     slow        fast
=========================  ==========  ==========
worst setup slack          3.005 ns    5.042 ns
worst hold slack           0.370 ns    0.207 ns
=========================  ==========  ==========

The worst setup path runs from thermo[6] to sel[4]. It arrives at 4.351 ns against 7.356 ns, so
the DWA takes 3.351 ns of the 5.5 ns budget at the slow corner with the derate (3.165 ns of slack
without the derate). The worst hold item is the removal check of rst_n at the fast corner. The
detailed router left 0 violations.

The routed block has 155 logic cells (6 sg13g2_dfrbpq_1, 115 multi-input gates, 7 inverters,
24 buffers from port buffering and repair, and 3 clock buffers) and 425 fill cells, with 1762 um2 of cell
area, 29% of the core. The flow took 93.5 s of wall time and 122 s of user CPU time on 2 cores.

Cosim delays
------------

The routed slow-corner delays of that run, with the derate, are below. They were put into the
bridges of ``spice/dwa_cosim.sp`` and then taken out again, because the whole modulator lost its
feedback with them in the CI run on 47fc330 (``doc/notes/dwa_cosim_delays.rst``). The bridges
carry the hand figures. The input gate stands for the clock tree (0.260 ns) and the thermo input buffer
(0.264 ns), and the core for the register and output buffer of dout.

========================  ===========  =========
delay                     hand figure  routed
========================  ===========  =========
input bridge              0.1 ns       0.26 ns
d_cosim core              0.35 ns      0.485 ns
sel buffer                2.55 ns      2.606 ns
clk to dout               0.45 ns      0.745 ns
thermo to sel             3.0 ns       3.351 ns
clk to sel (pointer)      3.0 ns       3.351 ns
output edges              0.16 ns      0.17 ns rise, 0.15 ns fall
========================  ===========  =========

The bridge structure gives the pointer path the thermometer path's delay, 1.45 ns more than the
routed 1.897 ns. Both stay inside the 7.356 ns that the DAC gating leaves.

With these delays, ``signoff sim signoff/gazrel.toml mod_dc --corner tt --at vin=0 --out
build/dwa_try/dc`` gave a mean code error of 0.293% FS and a supply current of 0.950 mA. The CI
run on 830d59a, with the hand figures, gave 0.10% FS and 0.95 mA. The CI run on 47fc330 then
showed that the routed delays break the loop at other inputs and corners. The run took
6.5 minutes.

Supply current
--------------

``make dwa_current`` routes the block afresh in ``build/dwa_current``, converts ``6_final.v`` into a
SPICE subcircuit of the kit's sg13g2_stdcell netlists with the total capacitance of each routed net
from ``6_final.spef`` (``benches/dwa_netlist.py``), and simulates it in ``benches/dwa_current.sp``
at tt, 1.2 V and 27 C. The codes are those of the ideal loop for a -3 dBFS sine at 500 kHz over 256
cycles (``benches/dwa_codes.py``, written into the run folder). The clock runs at 64 MHz with
100 ps edges, the codes change 1.0 ns after each rising edge, and each sel output is loaded with
23 fF (10 fF on dout). The mean current is taken over the 256 code cycles. The check also compares
the time for which sel0 is high against the reference model's rotation, within 0.03, so a netlist
that does not rotate fails.

In ``make dwa_current`` on commit ce9911e (``build/dwa_current``) the DWA drew a mean of
59.97 uA (72 uW), with sel0 high 0.500 of the time as in the model. The transient took 31 minutes
of one core. The check at the end of that run stopped on the second listing of the measures,
which ngspice prints as failed, and was fixed to take the printed numbers. It was then run again
on the same log.

A first try named the clock and reset nets of the netlist differently from the subcircuit's ports,
so the registers never clocked and the pointer stayed at 0 (32.8 uA over 20 cycles, with sel0 high
99% of the time against 65% in the model). The rotation check was added after that. On that
netlist a maximum time step of 1 ns gave the same current as 50 ps within 0.1%, at a quarter of the
CPU time, so the bench uses 1 ns.

Open items
----------

- The figures at the end of ``flow/dwa/run.sh`` are parsed by a few lines of Python that have no
  unit test of their own, and their error paths have not been exercised.
- The README still says that the DWA benches and flow are not built.
- ``.ci/run`` installs no Icarus Verilog, Yosys or OpenROAD-flow-scripts. The benches use those
  of this machine (Icarus 13 in ``/usr/local/bin``, the flow in ``$FLOW_HOME``), as the other
  benches use its ngspice and Verilator.
- ``dwa_supply_current`` stays on the pending list, because mod_dc does not simulate the DWA's
  netlist.

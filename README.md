# Gazrel

Gazrel is a second-order, 3-bit switched-capacitor delta-sigma modulator on IHP SG13G2. It runs
from 1.2 V at 64 MS/s with an oversampling ratio of 16, so it digitizes a 2 MHz band, and it is
specified for 58 dB SNDR at the worst corner with a 0.8 Vpp differential full scale. It serves the
bias-control and pilot-tone monitor of an optical transmitter chip.

The loop is a cascade of two delaying integrators with distributed feedback. A 7-comparator flash
keeps the first integrator's input step near one quantizer step (100 mV), so OTA1 settles linearly
at a current that a one-bit loop would slew at. Data-weighted averaging (DWA) rotates the use of
the seven DAC elements so that their mismatch is shaped out of the band.

```
            vrefp vrefn            vrefp vrefn
               |   |                  |   |
 vin ---->( + )-[ int1 ]--y1-->( + )-[ int2 ]--y2--+--> flash (7 x preamplifier, StrongARM, SR; rppd ladder)
            ^   a1 = 1/2         ^   c2 = 2          |            |
            |                    |                   |       thermometer
            +---- DAC (7 x Cs) --+---- DAC (7 x Cs) -+            |
                      ^                                      DWA (d_cosim) ---> dout[2:0]
                      +-------- dacdrv <-------- sel[6:0] -------+
```

Every analog block is built from sg13_lv transistors, cap_cmim and rppd, all biased from one
10 uA bench current. The DWA logic is SystemVerilog, simulated inside ngspice through d_cosim and
Verilator.

## Results

Every figure below comes from the schematic, simulated in ngspice, unless marked as extracted or
as the model. "CI" is the `signoff run` of `.ci/run` on a clean clone of commit 32762fb (65.9
minutes of wall time and 287.7 CPU-minutes on 8 cores, the whole `.ci/run` counted, SIGNOFF OPEN
on gazrel and on int1), and the table's figures come from it. `doc/signoff_runs.rst` still lists
the figures of the run on 830d59a, before the model bench and the new flash. `doc/datasheet.rst`
is the user guide; its results table and its three plots come from the same run.

| figure | tt | worst corner | limit |
|---|---|---|---|
| SNDR, model, worst of three simulated threshold sets | 62.84 dB | 61.49 dB (ss_hot) | at least 58 dB |
| SNDR, transistors, -3 dBFS tone, 1024 samples | 62.76 dB | tt only | at least 58 dB |
| model band for the same record, 10th to 90th percentile | 61.80 to 64.42 dB | | |
| flash trip points from their taps, model bench | 1.78 mV | 2.26 mV (ss_hot) | at most 5 mV |
| mean code error at -0.2, 0 and +0.2 V | 0.20 % FS | 0.20 % FS (every corner) | at most 2 % FS |
| model against transistors on the mean code | 0.20 % FS | 0.20 % FS (every corner) | at most 1 % FS |
| in-band thermal noise, `.noise` estimate | -74.0 dBFS | -73.6 dBFS (ss_hot) | at most -70 dBFS |
| supply current at vin = 0 (DWA core not counted) | 1.07 mA | tt only | at most 4.5 mA |
| start-up, CMFB lines from either extreme | 5 cycles | 8 (ss_cold, ss_hot) | at most 32 cycles |
| OTA1 hold-phase margin | 75.2 deg | 60.4 deg (ss_cold) | at least 55 deg |
| integrator-1 residual, extracted, 21 two-step inputs (not met) | 0.45 % | 1.11 % (ss_cold) | at most 0.5 % |
| comparator offset sigma, 30 samples, comparator 4 and 7 | 7.4, 6.2 mV | tt only | at most 15 mV |
| overload recovery, OTA2 margins, clock rows | met | met | |

mod_sine's third harmonic (-75.3 dBc) and its share of codes 0 and 7 (0.145) lie inside the
model's band at tt (-81.1 to -72.3 dBc, 0.136 to 0.149). In that run every transistor row of
`signoff/gazrel.toml` holds at the four corners except `int1_residual`, which misses at tt
(0.54%) and ff_cold (0.90%) on the schematic of integrator 1, and `signoff/int1.toml` is open on
the same row. The
DWA benches give no mismatch in 4164 compared cycles, no unknown output among 330 checked bits
after reset, and a routed block with 3.0 ns of setup slack, 0.21 ns of hold slack and no DRC
violation. `settling_fit` still misses by 15.4 dB, the whole-modulator benches still simulate the
schematic of integrator 1, and `signoff/pending` lists every open item with its reason.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, Python 3 and
`signoff`, the project's sign-off tool. On a fresh machine these two commands set up and run it:

    make typ     # the whole modulator at 27 C and 1.2 V: mean code at 0 V, then SNDR
    make test    # unit tests, layout, then signoff run on every configuration, then the open items

`make typ` runs its two benches one after the other. It has not been timed as a whole: mod_dc at
vin = 0 took 519 CPU-seconds in a run of the CPU note and mod_sine 45 minutes of wall time in one
ngspice process in the CI run on 32762fb, so expect about 55 minutes (`doc/notes/cpu_time.rst`). `make test` took 65.9 minutes on 8 cores (287.7
CPU-minutes, the whole `.ci/run`) in the CI run on 32762fb (`doc/notes/cpu_time.rst`). A missing tool, kit or library stops either target with a message that
names it. Three more targets run outside CI:

    make layout     # draw integrator 1 in Magic, then sign it off alone (signoff/int1.toml)
    make corners    # mod_dc and mod_sine at the four corners, 30-sample flash mismatch, doc/corners.rst
    make crossings  # each block's shortest bench at the crossings of the ranges, doc/crossings.rst

`make corners` has not been run yet (about 5 CPU-hours, most of it in mod_sine at four corners),
so `doc/corners.rst` does not exist yet.

`signoff run` prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`, which
`make test` prints at the end.

While you work on one block, run one bench at one corner, for example

    signoff sim signoff/gazrel.toml int2_loop --corner tt

## Sign-off

The configuration `signoff/gazrel.toml` includes the locked limits of the specification
unchanged (`signoff/gazrel.limits.toml`) and adds the project's own rows:

| row | figure | limit |
|---|---|---|
| `overload_recovery` | mean code error after 32 cycles at +0.4 V and 32 at -0.4 V, then vin = 0.2 V | at most 2% FS |
| `ota1_cm_pm`, `ota1_cm_hold_pm` | phase margin of OTA1's common-mode loop in phase 2 and phase 1 | at least 55 deg |
| `ota2_cm_pm`, `ota2_cm_hold_pm` | the same for OTA2 | at least 55 deg |
| `clock_gap` | shortest non-overlap, with the DAC gates counted in phase 2 | at least 150 ps |
| `clock_lead` | lead of the early phases when they open | at least 100 ps |
| `clock_window` | integration window of phase 2 | at least 6.7 ns |
| `threshold_error` | model bench: largest distance of a flash trip point from its tap, driven by OTA2 in hold, over y2 common modes of vcm - 10 mV, vcm and vcm + 10 mV, no mismatch | at most 5 mV |

The three clock rows hold at 49, 50 and 51% clock duty, because the datasheet allows 50 +- 1%.

Integrator 1 is drawn by `layout/int1.tcl` and has its own configuration, `signoff/int1.toml`
(kind analog), which includes the locked `signoff/int1.limits.toml` and judges DRC, LVS and
`int1_residual` on the extracted netlist at every corner. The layout passes DRC and LVS, but it
misses `int1_residual` for a two-step input that follows another step (see the results table).
Each phase 1 starts with the bottom plates at the
last DAC levels, and the datasheet's 250 ohm and 5 pF source has not restored the pins from that
charge when the sample is taken (`doc/notes/int1_input_memory.rst`). `signoff/gazrel.toml` still simulates the schematic of
integrator 1 (without estimated wire loads), because on the extracted netlist `int1_loop` holds
the output common mode 16 mV to 26 mV from vcm, beyond its 10 mV check
(`doc/notes/int1_extracted_cm.rst`). `make build/layout/int1.merged.spice` writes the extracted
netlist with its parallel fingers merged, which the whole modulator will simulate at about 10%
more CPU time than the schematic, against 32% to 38% for Magic's netlist
(`doc/notes/cpu_time.rst`).

The rows `sndr`, `sndr_stretch` and `thermal_noise` come from the model bench (`model`,
`doc/notes/model_bench.rst`). At each corner it simulates both integrators in their own loops for
the slew rate, loop unity gain and switch time constants, a `.noise` estimate of the kT/C noise,
the seven trip points of the flash at three y2 common modes, and the gain of OTA1 and OTA2
against their outputs, then runs the model on those figures. `sndr` is the worst of the three
simulated threshold sets. Beside it the bench prints the 10th percentile of 20 seeds of random
comparator offsets (at 15 mV and at the sigma that comp_offset measured) and the model's band
for mod_sine's record (10th and 90th percentiles of SNDR, third harmonic and the share of codes 0
and 7). `mod_dc` runs the same gain decks and the model's mean code at its own input, and prints
`model_gap_pct` for `model_agreement`.

Four faults are planted. `tests/faults/clkgen_no_replica.patch` starts phase 1 from the p2 line
instead of the DAC-gate replica, and `clock_gap` must catch it.
`tests/faults/ladder_unit_length.patch` types one two-unit body of the threshold ladder ten times
too long, and `sndr` must catch it through the model bench.
`tests/faults/int1_unit_gap.patch` packs the capacitor units of integrator 1 too close, and DRC
must catch it.

The DWA core is simulated as zero-delay RTL with estimated path delays in its bridges (see
`spice/dwa_cosim.sp`). The bridges hand the thermometer code to the RTL once a cycle, 1.0 ns after
clk_cmp, because d_cosim loses output changes when input bits reach it apart within one analog
step (`doc/notes/dwa_cosim_sampling.rst`). The routed netlist's slow-corner delays made the loop lose its feedback in
the CI run on 47fc330, so they are not used yet (`doc/notes/dwa_cosim_delays.rst`). The RTL draws no supply current in `mod_dc`. Its routed
netlist draws 0.060 mA at tt at transistor level (`make dwa_current` on ce9911e), so with the
1.07 mA of the analog blocks in `mod_dc` (CI run on 32762fb) the whole supply current is about
1.13 mA. `dwa_tb` (self-checking testbench), `dwa_reset` (Icarus reset test, RTL and gate
netlist) and `dwa_flow` (the kit's stock OpenROAD flow, slow and fast corners with a 5% derate) are
command benches of `signoff/gazrel.toml`, and `tests/faults/dwa_wrap8.patch`, a pointer that wraps
modulo 8, must be caught by `dwa_tb`.

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `gazrel.sp` |
| `layout/int1.tcl` | Magic script that draws integrator 1, `layout/int1_png.py` for its picture, and `layout/merge_fingers.py`, which merges the parallel fingers of its extracted netlist |
| `rtl/dwa.sv` | DWA logic, with its testbench `rtl/dwa_tb.sv` and reset test `rtl/dwa_reset_tb.sv` |
| `flow/dwa/` | OpenROAD flow script and constraints of the DWA |
| `model/` | behavioural model of the loop (`python3 -m model figures BLOCKS`, `mean_code`, `settling_fit`) |
| `doc/datasheet.rst` | datasheet, with `doc/make_datasheet.py` (results table) and `doc/make_plots.py` (plots in `doc/plots/`) |
| `spice/dwa_cosim.v`, `spice/dwa_cosim.sp` | d_cosim wrapper and its bridges |
| `benches/` | ngspice testbenches, one a figure group |
| `measure/` | code, spectrum, start-up and OTA gain measurements of the bench records, the runner of the command benches, and the mod_dc and model command benches |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `mk/` | make fragments: the DWA library, and the configurations of `make typ`, `make corners` and `make crossings` |
| `tests/` | unit tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/signoff_runs.rst` | figures of a whole sign-off run at every corner, written by `doc/make_runs.py` |
| `doc/int1_layout.png` | picture of the integrator 1 layout, written by `layout/int1_png.py` |
| `doc/design_review.rst` | review findings and the runs that cover them |
| `doc/notes/` | design failures met on the way, with cause and fix |

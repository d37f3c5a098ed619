Behavioural model
=================

The model in ``model/`` is a time-domain run of the Gazrel loop with the settling, gain and
threshold figures of one corner, and a closed form of the settling noise after Sections II and III
of "Analytical Settling Noise Models of Single-Loop Sigma-Delta ADCs". It reads the block-figures
file that the model bench writes, and it is run from the project root.

.. list-table::
   :header-rows: 1

   * - command
     - prints
   * - ``python3 -m model figures BLOCKS``
     - ``sndr_db``, ``settling_dbfs``, ``thermal_dbfs`` and the recorded figures below
   * - ``python3 -m model mean_code BLOCKS --vin V``
     - ``model_mean_v`` (low-CM thresholds) and ``model_mean_v_high``
   * - ``python3 -m model settling_fit``
     - the sweep table and ``gap_db``

Every command exits with 1 and a message on stderr that names the file and the key when the block
file is missing, holds an unknown or missing key, a value that is not a number, a non-finite value,
a list of the wrong length, or a gain sweep that is not ascending or does not cover -0.3 to 0.3 V
(y1) and -0.4 to 0.4 V (y2).

Loop
----

Each cycle the code k is the number of the seven thresholds that y2 exceeds. The DWA selects k of
the seven DAC elements from its pointer, and the pointer then advances by k modulo 7. Each element
adds plus or minus half its value, so equal elements give v = (k - 3.5) 0.1 V. Both integrators
then step on the same v::

    y1[n+1] = p1 y1[n] + g1 (a1 (Vs1 - e1s) - e1i)      Vs1 = u[n] - v[n],   a1 = 1/2
    y2[n+1] = p2 y2[n] + g2 (c2 (Vs2 - e2s) - e2i)      Vs2 = y1[n] - v[n],  c2 = 2

The output is the code read as (k - 3.5) 0.1 V, while the loop feeds back the analog level of the
elements that were chosen, so a mismatch of the elements shows in the output. The elements are a
parameter of ``loop.run`` (equal by default). With a fixed pattern of up to 2% mismatch, the SNDR is
63.3 dB with rotation and 53.7 dB with the pointer held at zero (``test_rotation_shapes_element_mismatch``).

The input u is the -3 dBFS tone (0.283 V peak at bin 256 of 32768, 500 kHz) after 1024 warm-up
cycles, plus white Gaussian noise of variance ``thermal_v2`` x 16, so that its power in the band is
``thermal_v2``. The noise has a fixed seed (1). The SNDR comes from ``measure.spectrum.sndr_db``
with a Hann window over bins 2 to 1024.

Finite gain
~~~~~~~~~~~

Charge conservation on the summing node, which sits at -y/A in both phases, gives the pole and
input gain of each integrator with a = Cs/Ci::

    p = (1 + 1/A) / (1 + (1 + a)/A)        g = 1 / (1 + (1 + a)/A)

A is interpolated in dB from the block file at the integrator's present output y[n]. Beyond the
swept outputs the gain is held at its end value, which is why the file must cover the swing of the
ideal loop (0.33 V on y1 and 0.43 V on y2) to within the margins above. ``mean_code`` runs the same loop without thermal noise, because the transistor benches it is
compared with have silent devices in transient. At a DC input of 0.1234 V
and 4096 cycles the mean code is 0.123413 V with A = 1e6 in both integrators and 0.111157 V with
A = 10 (``test_dc_mean_code_with_finite_gain``).

Settling
~~~~~~~~

Both integrators carry the sampling error e_s of eq. (1) with their own tau1 and the integration
error e_i of eqs. (2) to (4), with SR, tau2 = 1/(2 pi ugf) + Ron Cs and the stage's coefficient (a1
or c2). V_S is the charge that the integration phase moves, u - v for the first integrator and
y1 - v for the second, and the sampling error is taken on the same V_S, as in the paper. The step
that the sampling network itself sees is u[n] - v[n-1], but at tau1 = 0.15 ns the error is
exp(-45) of it and the choice changes no figure.

The settling time is the 6.7 ns floor of the ``clock_window`` row in place of T/2 = 7.8125 ns,
because the non-overlap gaps, the early-phase lead and the DAC gating take the rest of the half
period. The tests pass T/2 explicitly to check the equations as printed. The error is continuous
at both the partial-slew limit SR tau2 / a1 and the full-slew limit SR (T/2 + tau2) / a1.

Thresholds and offsets
~~~~~~~~~~~~~~~~~~~~~~

``sndr_db`` is the lower of the two runs with ``thresholds_low_mv`` and ``thresholds_high_mv``
(``loop.worse``). The recorded figures gate nothing:

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - ``sndr_thresholds_low_db``, ``sndr_thresholds_high_db``
     - each threshold set with every block figure
   * - ``sndr_nominal_thresholds_db``
     - the same with the thresholds at 0, +-100, +-200 and +-300 mV
   * - ``sndr_offset15_p10_db``
     - 10th percentile (linear interpolation) over seeds 0 to 19 of Gaussian offsets of 15 mV
       sigma added to the worse set
   * - ``sndr_offset_measured_p10_db``
     - the same with 14.9 mV, comparator 7 of ``comp_offset`` at tt over 30 samples in the CI
       run on commit 830d59a

Both offset figures use the same seeds, scaled. Note that a single record resolves SNDR to about
1 dB. Five ideal runs that differ only in a dither of 1e-12 V^2 span 63.3 to 65.0 dB
(``test_ideal_sqnr_matches_linear_theory``), because an exact tone at bin 256 repeats every 128
cycles and leaves the quantization noise partly tonal. A difference between the recorded figures
of less than that says nothing about the thresholds.

Closed form
-----------

The integration error of eq. (9), continued by eq. (4) beyond the full-slew limit, is fitted by the
odd fifth-order polynomial of eq. (10) with the Gaussian weight of eqs. (11) and (12) over 0 to
V_H = 2 Vref = 0.8 V. Eq. (9) alone grows as exp(V/V_L) all the way to V_H and swamps the fit at low
slew rates, and eq. (4) is what the loop injects. Sigma of the weight is the standard deviation of
the first integrator's V_S in the model's own run (70.7 mV in ``figures`` on the tt case, 71 mV to
77 mV over the sweep). Eq. (5) gives 70 mV.

The PSD of V_S is eq. (6), scaled to that variance. The expected PSDs of V_S^3 and V_S^5 are
circular convolutions of it (eqs. (13) to (18)), with the convolution normalised so that the power
of a product of independent random-phase sequences is the product of their powers. Eq. (19) adds
the three heights as if they were fully correlated, and the convolutions count each pairing once.
For a Gaussian V_S the model splits V_S^3 = 3 m V_S + H3 and V_S^5 = 15 m^2 V_S + 10 m H3 + H5
(m the variance, H3 and H5 Hermite terms), adds the linear parts to alpha1, and adds H3 and H5 in
power with 3! and 5! times the convolved PSDs. This pair-counted PSD matches a Gaussian sequence
with the spectrum of eq. (6) through alpha1 V + alpha3 V^3 + alpha5 V^5 to within 0.2 dB
(``test_pair_counting_against_gaussian_sequence``). ``settling_fit`` prints the paper's literal
sum beside it.

Eq. (20) is at the integrator output, so it is divided by a1^2 to refer it to the modulator input,
as the loop injects e_i at y1 where a1 u enters. Eq. (7) is already at the input. ``settling_dbfs``
is the sum of both against 0.080 V^2, for the first integrator only. The second integrator's errors
reach the input through the first-order shaping of the first integrator, and only the time-domain
run carries them.

Settling fit
------------

``settling_fit`` runs nine loops with ideal gain and thresholds, no thermal noise, Ron Cs = 0.1 ns
and the 6.7 ns window. The time-domain figure is the in-band power of the recorded error e_i / a1
of the first integrator, from its Hann-windowed spectrum over bins 2 to 1024 without the tone's
bins 255 to 257. The tone's linear error a1 beta u (1 - z^-2) lies there, about 42 dB above the
noise, and the closed form leaves the tone out. The sweep spans SR 20 to 200 V/us and GBW 30 to
300 MHz. That takes the error from linear settling with beta up to 0.29 (GBW 30 MHz), through
partial slewing with V_L down to 25 mV, to an error 160 dB under full scale, and the recorded
sequence resolves every point because it is not masked by the quantization noise of the output.
The Gaussian column passes a Gaussian V_S with the spectrum of eq. (6), at the run's sigma, through
the same error.

The table is from ``python3 -m model settling_fit`` on commit 3ad6e6b.

.. list-table::
   :header-rows: 1

   * - SR (V/us)
     - GBW (MHz)
     - time domain (dBFS)
     - closed form (dBFS)
     - gap (dB)
     - paper literal gap (dB)
     - Gaussian V_S (dBFS)
   * - 20
     - 30
     - -75.7
     - -76.7
     - -1.1
     - -3.1
     - -76.6
   * - 20
     - 100
     - -69.4
     - -66.3
     - 3.2
     - -13.3
     - -65.8
   * - 20
     - 300
     - -88.5
     - -73.1
     - 15.4
     - 4.1
     - -70.7
   * - 60
     - 30
     - -75.4
     - -77.2
     - -1.8
     - -2.5
     - -77.2
   * - 60
     - 100
     - -99.0
     - -100.4
     - -1.4
     - -3.6
     - -100.2
   * - 60
     - 300
     - -130.3
     - -127.7
     - 2.6
     - -12.9
     - -127.3
   * - 200
     - 30
     - -75.4
     - -77.2
     - -1.8
     - -2.5
     - -77.2
   * - 200
     - 100
     - -99.1
     - -101.4
     - -2.3
     - -2.4
     - -101.4
   * - 200
     - 300
     - -158.7
     - -159.2
     - -0.5
     - -0.9
     - -159.1

``gap_db = 15.4``, so the specification's 3 dB is missed at two points of the nine, both at
20 V/us. The closed form follows the Gaussian column to within 0.5 dB at eight points and 2.4 dB at
the ninth, so the fit and the convolutions hold. The loop's own V_S is not the Gaussian of eq. (5)
but is bounded (its peak is 0.21 V to 0.25 V over the sweep, near four half steps of the quantizer
plus the tone's 28 mV), and where
V_L falls to a third of sigma the error exp(V/V_L) is set by the tails that the Gaussian has and
the loop has not. Both misses stay in the tests as expected failures with this reason. Weighting
the fit with the loop's own histogram of V_S in place of eq. (5) was not tried.

Results on the tt test case
---------------------------

The figures are from ``python3 -m model figures tests/cases/blocks_tt.txt`` on commit 3ad6e6b, a
typed-in test case and not a simulation. Its two threshold sets are equal, so the pick of the worse
set is shown by ``test_figures_gate_the_worse_set`` instead.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``sndr_db``
     - 63.15 dB
   * - ``settling_dbfs``
     - -188.7 dBFS
   * - ``thermal_dbfs``
     - -73.0 dBFS (an estimate from .noise)
   * - ``sndr_thresholds_low_db``, ``sndr_thresholds_high_db``
     - 63.15 dB, 63.15 dB
   * - ``sndr_nominal_thresholds_db``
     - 62.60 dB
   * - ``sndr_offset15_p10_db``
     - 58.60 dB
   * - ``sndr_offset_measured_p10_db``
     - 58.69 dB

At 300 V/us and 420 MHz OTA1 settles linearly (V_L = 0.29 V against a V_S peak near 0.22 V), and
beta = exp(-6.7 ns / 0.48 ns) puts the settling noise far below every other source. The command
took 7.7 s of wall time and 7.1 CPU-seconds pinned to one core with one BLAS thread, and
``settling_fit`` took 2.9 s. ``make pytest`` with the model's tests took 24 s.

Misses
------

The ideal loop (no errors, nominal thresholds, no dither) gives an SQNR of 63.47 dB at bin 256,
not the 61.8 dB of the plan, and ``test_ideal_sqnr_matches_architecture`` stays in as an expected
failure. Linear theory with Delta^2/12 white noise and an NTF of (1 - z^-1)^2 gives 64.1 dB, and the
median of five dithered runs is 64.6 dB, within 1.5 dB of it (``test_ideal_sqnr_matches_linear_theory``).
The loop equations were checked against the plan, and the source of the plan's 61.8 dB was not
found.

The settling fit misses 3 dB at 20 V/us and 100 MHz (3.2 dB) and at 20 V/us and 300 MHz (15.4 dB),
as described above.

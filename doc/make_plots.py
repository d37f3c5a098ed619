"""Datasheet plots

Usage: python3 doc/make_plots.py GAZREL_RUN INT1_RUN "RUN DESCRIPTION" [OUT_FOLDER]

GAZREL_RUN and INT1_RUN are the spec folders of signoff runs of signoff/gazrel.toml and
signoff/int1.toml (build/signoff/NAME/spec after `make test`).
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError, codes, record  # noqa: E402
from measure.post import OSR, SINE_SAMPLES, read_codes  # noqa: E402

RATE = 64e6
FULL_SCALE_POWER = 0.08


def figure(title, source):
    """Start a small plot whose footnote names where its data came from."""
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=6.5, color="#555555")
    axis.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axis


def save(fig, folder, name):
    path = os.path.join(folder, name)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def spectrum_dbfs(samples):
    """One-sided spectrum in dB against a full-scale sine, Hann window."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    window = np.hanning(count + 1)[:count]
    amplitude = np.abs(np.fft.rfft((samples - samples.mean()) * window)) * 2 / window.sum()
    power = amplitude ** 2 / 2
    frequency = np.arange(power.size) * RATE / count
    return frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / FULL_SCALE_POWER)


def plot_spectrum(axis, frequency, dbfs, label):
    axis.semilogx(frequency, dbfs, linewidth=0.8, label=label)
    axis.axvline(RATE / (2 * OSR), color="#aa3333", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Hann window)")


def transistor_spectrum(run, source, folder):
    """Output spectrum of the transistor modulator at tt."""
    _, code = read_codes(os.path.join(run, "mod_sine", "tt", "codes.dat"), SINE_SAMPLES)
    frequency, dbfs = spectrum_dbfs(codes.levels(code))
    fig, axis = figure("Output spectrum, transistors at tt, -3 dBFS tone, 1024 samples",
                       f"schematic, mod_sine at tt; {source}")
    plot_spectrum(axis, frequency, dbfs, "transistors")
    save(fig, folder, "spectrum_tt.png")


def loop_gain(run, source, folder):
    """OTA1 loop gain and phase in both phases at tt."""
    fig, axis = figure("OTA1 loop gain in integrator 1 at tt (Tian's method)",
                       f"schematic, int1_loop at tt; {source}")
    phase_axis = axis.twinx()
    for phase, style in (("2", "-"), ("1", "--")):
        path = os.path.join(run, "int1_loop", "tt", f"loop_phase{phase}.dat")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: record missing")
        data = np.loadtxt(path, skiprows=1)
        frequency = data[:, 0]
        axis.semilogx(frequency, data[:, 1], style, color="#335599", linewidth=1,
                      label=f"gain, phase {phase}")
        phase_axis.semilogx(frequency, data[:, 2], style, color="#cc6622", linewidth=1,
                            label=f"phase, phase {phase}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB)", color="#335599")
    phase_axis.set_ylabel("phase (deg)", color="#cc6622")
    axis.axhline(0, color="#888888", linewidth=0.6)
    axis.legend(fontsize=7, loc="lower left")
    phase_axis.legend(fontsize=7, loc="upper right")
    save(fig, folder, "int1_loop_gain.png")


def step_settling(gazrel_run, int1_run, source, folder):
    """Integrator 1 step response at tt, schematic and extracted."""
    fig, axis = figure("Integrator 1 output, step sequence at tt",
                       f"schematic (gazrel int1_step) and extracted layout (int1 int1_step), tt; {source}")
    for run, label in ((gazrel_run, "schematic"), (int1_run, "extracted")):
        data = record.read(os.path.join(run, "int1_step", "tt", "step.dat"))
        time = record.column(data, "time")
        axis.plot(time * 1e9, record.column(data, "y1d"), linewidth=0.9, label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("y1, differential (V)")
    axis.legend(fontsize=7)
    save(fig, folder, "int1_step.png")


def main(arguments):
    if len(arguments) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    gazrel_run, int1_run, source = arguments[:3]
    folder = arguments[3] if len(arguments) == 4 else os.path.join(os.path.dirname(__file__), "plots")
    os.makedirs(folder, exist_ok=True)
    try:
        transistor_spectrum(gazrel_run, source, folder)
        loop_gain(gazrel_run, source, folder)
        step_settling(gazrel_run, int1_run, source, folder)
    except MeasureError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Block-figures file"""
import dataclasses
import math
import pathlib

import numpy as np

from model import ModelError

SCALARS = (
    "ota1_slew_v_per_us", "ota1_ugf_mhz", "int1_ron_cs_ns", "int1_sample_tau_ns",
    "ota2_slew_v_per_us", "ota2_ugf_mhz", "int2_ron_cs_ns", "int2_sample_tau_ns",
    "thermal_v2",
)
THRESHOLD_SETS = ("thresholds_low_mv", "thresholds_mid_mv", "thresholds_high_mv")
LISTS = ("ota1_gain_y1_v", "ota1_gain_db", "ota2_gain_y2_v", "ota2_gain_db") + THRESHOLD_SETS
KEYS = SCALARS + LISTS
DC_KEYS = LISTS

# The sweep must reach the output swing of the ideal loop (0.33 V on y1, 0.43 V on y2) less a
# margin, because the gain is held at its end value beyond the sweep.
GAIN_SPAN = {"ota1_gain_y1_v": 0.3, "ota2_gain_y2_v": 0.4}
NOMINAL_THRESHOLDS_MV = (-300, -200, -100, 0, 100, 200, 300)


@dataclasses.dataclass
class Stage:
    """One integrator as the loop sees it."""
    slew: float            # V/s
    ugf: float             # Hz
    ron_cs: float          # s
    sample_tau: float      # s
    gain_y: np.ndarray     # V
    gain_db: np.ndarray

    @property
    def tau(self):
        if self.ugf is None:
            return None
        return 1.0 / (2.0 * math.pi * self.ugf) + self.ron_cs


@dataclasses.dataclass
class Blocks:
    stage1: Stage
    stage2: Stage
    thresholds_low: np.ndarray    # V, y2 common mode at vcm - 10 mV
    thresholds_mid: np.ndarray    # V, at vcm
    thresholds_high: np.ndarray   # V, at vcm + 10 mV
    thermal_v2: float
    source: str


def parse(text, source, required=KEYS):
    """Return the raw values of a block file as a dict of float lists."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise ModelError(f"{source}:{number}: not a 'name = value' line: {line!r}")
        if name not in KEYS:
            raise ModelError(f"{source}:{number}: unknown key {name}")
        if name in values:
            raise ModelError(f"{source}:{number}: key {name} given twice")
        fields = rest.split()
        if not fields:
            raise ModelError(f"{source}:{number}: key {name} has no value")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{source}:{number}: key {name} has a value that is not a number: "
                             f"{rest.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ModelError(f"{source}:{number}: key {name} has a non-finite value")
        values[name] = numbers
    missing = [name for name in required if name not in values]
    if missing:
        raise ModelError(f"{source}: missing key {', '.join(missing)}")
    return values


def check(values, source):
    """Refuse values that are out of shape or out of sense."""
    for name in (name for name in SCALARS if name in values):
        if len(values[name]) != 1:
            raise ModelError(f"{source}: key {name} takes one value, not {len(values[name])}")
        if values[name][0] <= 0 and name != "thermal_v2":
            raise ModelError(f"{source}: key {name} must be positive")
    if values.get("thermal_v2", [0])[0] < 0:
        raise ModelError(f"{source}: key thermal_v2 must not be negative")

    for y_name, db_name in (("ota1_gain_y1_v", "ota1_gain_db"), ("ota2_gain_y2_v", "ota2_gain_db")):
        outputs, gains = values[y_name], values[db_name]
        if len(outputs) < 5:
            raise ModelError(f"{source}: key {y_name} needs at least 5 values, not {len(outputs)}")
        if len(gains) != len(outputs):
            raise ModelError(f"{source}: key {db_name} has {len(gains)} values, "
                             f"{y_name} has {len(outputs)}")
        if any(b <= a for a, b in zip(outputs, outputs[1:])):
            raise ModelError(f"{source}: key {y_name} is not ascending")
        span = GAIN_SPAN[y_name]
        if outputs[0] > -span or outputs[-1] < span:
            raise ModelError(f"{source}: key {y_name} must cover -{span} to {span} V")

    for name in THRESHOLD_SETS:
        if len(values[name]) != 7:
            raise ModelError(f"{source}: key {name} takes 7 values, not {len(values[name])}")
        if any(b <= a for a, b in zip(values[name], values[name][1:])):
            raise ModelError(f"{source}: key {name} is not ascending")


def scalar(values, name, scale):
    """A scalar in SI units, or None where a DC-only file leaves it out."""
    return values[name][0] * scale if name in values else None


def stage(values, ota, integrator, output):
    return Stage(
        slew=scalar(values, f"ota{ota}_slew_v_per_us", 1e6),
        ugf=scalar(values, f"ota{ota}_ugf_mhz", 1e6),
        ron_cs=scalar(values, f"int{integrator}_ron_cs_ns", 1e-9),
        sample_tau=scalar(values, f"int{integrator}_sample_tau_ns", 1e-9),
        gain_y=np.array(values[f"ota{ota}_gain_{output}_v"]),
        gain_db=np.array(values[f"ota{ota}_gain_db"]),
    )


def write(path, values, comments=()):
    """Write a block-figures file from a dict of numbers and number lists, in the order of KEYS."""
    lines = [f"# {comment}" for comment in comments]
    if comments:
        lines.append("")
    for name in KEYS:
        if name not in values:
            raise ModelError(f"{path}: no value for key {name}")
        value = np.atleast_1d(np.asarray(values[name], dtype=float))
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{path}: key {name} has a non-finite value")
        lines.append(f"{name} = {' '.join(f'{number:.6g}' for number in value)}")
    unknown = sorted(set(values) - set(KEYS))
    if unknown:
        raise ModelError(f"{path}: unknown key {', '.join(unknown)}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path, dc_only=False):
    """Read and check a block-figures file.

    With dc_only, only the gain curves and thresholds are read, which are all that a DC mean
    code depends on, and the stages settle completely.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: missing block-figures file") from None
    except OSError as error:
        raise ModelError(f"{path}: cannot read: {error.strerror}") from None
    source = str(path)
    values = parse(text, source, DC_KEYS if dc_only else KEYS)
    if dc_only:
        values = {name: values[name] for name in DC_KEYS}
    check(values, source)
    return Blocks(
        stage1=stage(values, 1, 1, "y1"),
        stage2=stage(values, 2, 2, "y2"),
        thresholds_low=np.array(values["thresholds_low_mv"]) * 1e-3,
        thresholds_mid=np.array(values["thresholds_mid_mv"]) * 1e-3,
        thresholds_high=np.array(values["thresholds_high_mv"]) * 1e-3,
        thermal_v2=scalar(values, "thermal_v2", 1.0),
        source=source,
    )

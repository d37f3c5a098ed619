"""ngspice runs of the command benches"""
import os
import pathlib
import re
import subprocess

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|"
                     r".*no such vector|.*could not find|.*cannot open shared library|"
                     r".*failed to load)", re.IGNORECASE)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff as a command bench")
    return value


def spiceinit(folder):
    """Write the .spiceinit that ngspice reads from the run folder."""
    kit = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / model}" for model in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def resolve(line, folder):
    """Fill in $ROOT on a line, and in the file that an .include line names.

    ngspice expands no $ROOT, and d_cosim hands its library path straight to dlopen, so a file
    that names $ROOT is included as a copy in the run folder with the root filled in.
    """
    line = line.replace("$ROOT", str(ROOT))
    fields = line.split()
    if len(fields) != 2 or fields[0].lower() != ".include":
        return line
    source = pathlib.Path(fields[1])
    if not source.is_absolute():
        source = ROOT / source
    if not source.is_file():
        return line
    text = source.read_text()
    if "$ROOT" not in text:
        return line
    copy = pathlib.Path(folder) / source.name
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return f".include {copy}"


def compose(name, body, params=None, folder=None):
    """Write deck NAME.sp in the run folder: the corner's header and cells, then the body deck.

    The body is a plain deck of benches/ whose title line and .end are dropped.
    """
    folder = pathlib.Path(folder or environment("SIGNOFF_DIR"))
    source = ROOT / body
    if not source.is_file():
        raise MeasureError(f"{source}: body deck missing")
    lines = source.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{source}: empty deck")
    text = [f"Gazrel {name}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    for key, value in (params or {}).items():
        text.append(f".param {key} = {value}")
    text += [resolve(line, folder) for line in lines[1:] if line.strip().lower() != ".end"]
    text.append(".end")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def parse(text, source="ngspice"):
    """Figures printed as 'name = number', the last value of each name; fail on an error line."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.match(line):
            raise MeasureError(f"{source}:{number}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(path, minutes=10):
    """Run one deck in its folder, log it beside the deck, and return its figures."""
    path = pathlib.Path(path)
    spiceinit(path.parent)
    log = path.with_suffix(".log")
    print(f"ngspice: {path.name}", flush=True)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path.name}: ngspice ran past {minutes} minutes; see {log}") from None
    except FileNotFoundError:
        raise MeasureError("ngspice not found on PATH") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{path.name}: ngspice exited with {result.returncode}; see {log}")
    figures = parse(text, str(log))
    if not figures:
        raise MeasureError(f"{path.name}: ngspice printed no figure; see {log}")
    return figures


def simulate(name, body, params=None, minutes=10, need=()):
    """Compose, run and check one block run; need lists the figures that must be printed."""
    figures = run(compose(name, body, params), minutes)
    missing = [figure for figure in need if figure not in figures]
    if missing:
        raise MeasureError(f"{name}: no figure {', '.join(missing)} in {name}.log")
    return figures

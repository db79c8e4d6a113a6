"""ngspice runs of the command benches, on the sign-off header and netlist of the corner."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

TRIM_CELSIUS = 27.0
TRIM_VDD = 1.2

CELL_INCLUDE = re.compile(r"(?i)^\.inc\w*\s+['\"]?\S*build/xschem/\S+")
INCLUDE = re.compile(r"(?i)^(\.inc\w*)\s+['\"]?([^'\"\s]+)['\"]?\s*$")
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b).*|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open input file|undefined parameter|too (few|many) parameters for subcircuit|"
                   r"is not a valid .* line, ignored")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(Exception):
    """A simulation failed or its deck could not be made."""


def spiceinit():
    """The kit's lines that load the OSDI models, paths spelled out, on one thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if re.match(r"\s*osdi\s", line)]
    if not lines:
        raise SpiceError(f"{path} loads no OSDI models")
    expanded = [line.replace("$PDK_ROOT", root).replace("$PDK", KIT) for line in lines]
    return "\n".join(["set num_threads=1", "set norefvalue", *expanded]) + "\n"


def bench_body(path, title=True):
    """A bench deck without its title, .end and cell netlists; its other includes with whole paths.

    An included file that itself includes cell netlists is written out in place, filtered the same way.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    kept = []
    for line in lines[1:] if title else lines:
        if CELL_INCLUDE.match(line) or line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line.strip())
        if match:
            included = (path.parent / match[2]).resolve()
            if not included.is_file():
                raise SpiceError(f"{path}: {line.strip()}: no such file")
            if any(CELL_INCLUDE.match(inner) for inner in included.read_text().splitlines()):
                kept.append(bench_body(included, title=False))
                continue
            line = f'{match[1]} "{included}"'
        kept.append(line)
    return "\n".join(kept)


def at_condition(header, celsius=None, vdd=None):
    """The header with its temperature and supply replaced."""
    for key, value, pattern in (("temp", celsius, r"(?im)^\.temp\s+\S+\s*$"), ("vdd", vdd, r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$")):
        if value is None:
            continue
        if len(re.findall(pattern, header)) != 1:
            raise SpiceError(f"the header has no single {key} line to replace")
        line = f".temp {value:g}" if key == "temp" else f".param vdd={value:g}"
        header = re.sub(pattern, line, header)
    return header


def compose(title, header, netlist, body_path, celsius=None, vdd=None):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no such file")
    return f"* {title}\n{at_condition(header, celsius, vdd)}\n.include \"{netlist.resolve()}\"\n{bench_body(body_path)}\n.end\n"


def run(deck, folder, name, minutes=30):
    """Run a deck in its own folder; the log's text, or SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{log}: ngspice ran past {minutes} minutes") from None
    except OSError as error:
        raise SpiceError(f"ngspice: {error}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"{log}: ngspice exited with {done.returncode}")
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if errors:
        raise SpiceError(f"{log}: {errors[0]}")
    return text


def values(text):
    """The last value printed under each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}

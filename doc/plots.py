"""Datasheet plots of the residue amplifier: residue transfer and loop gain.

Generated files: doc/residue_transfer.png and doc/loop_gain.png come from this script
(`make plots`), run on the bench outputs that the datasheet names.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from viepipe.linearity import analyse, read_points  # noqa: E402


def residue_transfer(runs, png):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for label, path in runs:
        x, out = read_points(path)
        result = analyse(x, out)
        cubic = np.column_stack([np.ones_like(x), x, x**3])
        coefficients, *_ = np.linalg.lstsq(cubic, out, rcond=None)
        departure_uv = (out - cubic @ coefficients) / abs(result.gain) * 1e6
        top.plot(x * 1e3, out * 1e3, ".-", label=label)
        bottom.plot(x * 1e3, departure_uv, ".-", label=label)
    top.set_ylabel("residue resp - resn (mV)")
    top.grid(True)
    top.legend()
    bottom.set_xlabel("amplifier input x (mV, differential)")
    bottom.set_ylabel("departure from gain + cubic\ninput-referred (uV)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def loop_gain(runs, png):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for label, path in runs:
        table = np.loadtxt(path, skiprows=1)
        frequency = table[:, 0]
        magnitude.semilogx(frequency, table[:, 1], label=f"{label}, differential")
        magnitude.semilogx(frequency, table[:, 3], "--", label=f"{label}, common mode")
        phase.semilogx(frequency, table[:, 2], label=f"{label}, differential")
        phase.semilogx(frequency, table[:, 4], "--", label=f"{label}, common mode")
    magnitude.axhline(0, color="black", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 110)
    magnitude.grid(True, which="both")
    magnitude.legend(fontsize=7)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--residue", nargs=2, action="append", metavar=("LABEL", "FILE"), default=[])
    parser.add_argument("--loop", nargs=2, action="append", metavar=("LABEL", "FILE"), default=[])
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    if not arguments.residue or not arguments.loop:
        parser.error("give at least one --residue and one --loop run")
    out = Path(arguments.out)
    residue_transfer(arguments.residue, out / "residue_transfer.png")
    loop_gain(arguments.loop, out / "loop_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

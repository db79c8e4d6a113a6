"""Datasheet plots: residue transfer and loop gain of ra, and the model's correction and spectrum.

Generated files: doc/residue_transfer.png, doc/loop_gain.png, doc/correction.png and doc/spectrum.png
come from this script (`make plots`), run on the bench outputs that the datasheet names.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from viepipe import logic, model, words  # noqa: E402
from viepipe.linearity import analyse, read_points  # noqa: E402
from viepipe.model_bench import MODEL_SEED  # noqa: E402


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


def model_run(folder):
    """Parameters of a model bench run and the trim words it used."""
    parameters, record = model.load(Path(folder) / model.RECORD_NAME)
    return parameters, record["table_words"]


def correction(runs, png):
    """Error of the corrected residue against the amplifier input, before and after correction."""
    figure, axes = plt.subplots(figsize=(6, 4))
    x = np.linspace(-0.75 * words.DELTA, 0.75 * words.DELTA, 301)
    for label, folder in runs:
        parameters, trim = model_run(folder)
        residue = words.residue_word(parameters.transfer(x))
        for name, pair, style in (("correction off", model.untrimmed_words(), "--"), ("trimmed", trim, "-")):
            error = (words.corrected_units(residue, *pair) - x / words.UNIT) * words.CODES_PER_UNIT
            axes.plot(x * 1e3, error, style, label=f"{label}, {name}")
    axes.axvspan(-words.DELTA / 2 * 1e3, words.DELTA / 2 * 1e3, color="0.9")
    axes.set_xlabel("residue at the stage input x (mV)")
    axes.set_ylabel("corrected residue - x (10-bit LSB)")
    axes.grid(True)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def spectrum(runs, png):
    """Output spectrum of the model's -1 dBFS record near Nyquist, trimmed and with the correction off."""
    logic.build()
    figure, axes = plt.subplots(figsize=(6, 4))
    for label, folder in runs:
        parameters, trim = model_run(folder)
        for name, pair in (("correction off", model.untrimmed_words()), ("trimmed", trim)):
            flash, residues = model.Stage(parameters, seed=MODEL_SEED).convert(model.sine())
            codes = logic.convert(flash, residues, *pair).astype(float)
            power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(len(codes)))) ** 2
            decibels = 10 * np.log10(power / power.max() + 1e-20)
            frequency = np.arange(len(power)) / len(codes) * 2.0
            sndr = model.sndr_db(codes)
            axes.plot(frequency, decibels, linewidth=0.6, label=f"{label}, {name} (SNDR {sndr:.1f} dB)")
    axes.set_xlabel("frequency (MHz, 2 MS/s)")
    axes.set_ylabel("power (dB, carrier 0 dB, Hann window)")
    axes.set_ylim(-130, 5)
    axes.grid(True)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--residue", nargs=2, action="append", metavar=("LABEL", "FILE"), default=[])
    parser.add_argument("--loop", nargs=2, action="append", metavar=("LABEL", "FILE"), default=[])
    parser.add_argument("--model", nargs=2, action="append", metavar=("LABEL", "FOLDER"), default=[],
                        help="a model bench run folder")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    if not (arguments.residue or arguments.loop or arguments.model):
        parser.error("give at least one --residue, --loop or --model run")
    out = Path(arguments.out)
    if arguments.residue:
        residue_transfer(arguments.residue, out / "residue_transfer.png")
    if arguments.loop:
        loop_gain(arguments.loop, out / "loop_gain.png")
    if arguments.model:
        correction(arguments.model, out / "correction.png")
        spectrum(arguments.model, out / "spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

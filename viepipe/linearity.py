"""Linearity of the residue amplifier from the ra_linearity bench.

The deck writes one line per input level: the differential input x at the
amplifier (V) and the residue resp - resn at the end of phi2 (V). We fit
out = a0 + a1 x + a3 x^3 by least squares and report the largest departure
from it referred to the input, the second- and fifth-order terms of a full
fifth-order fit, and the calibration bias the fifth-order term predicts at the
residue edge. Mismatch makes the even orders that a gain-plus-cubic correction
cannot remove.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DELTA = 0.150
STEP = DELTA / 4
LSB = 1.2 / 1024
BIAS_FACTOR = 20.5
MIN_POINTS = 11
FILE_NAME = "ra_linearity.txt"


class MeasurementError(Exception):
    """The bench data can't give a linearity figure."""


@dataclass
class Linearity:
    gain: float
    fit_dev_mv: float
    a2_rel: float
    a5_rel: float

    @property
    def cal_bias_lsb(self):
        return BIAS_FACTOR * self.a5_rel * STEP**5 / LSB


def read_points(path):
    """Input levels and residues from a two-column wrdata file, sorted by input."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise MeasurementError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(sorted(rows))
    x, out = data[:, 0], data[:, 1]
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{path}: repeated input level")
    return x, out


def analyse(x, out):
    """Gain-plus-cubic fit and fifth-order term of a residue transfer."""
    x = np.asarray(x, dtype=float)
    out = np.asarray(out, dtype=float)
    if x.shape != out.shape or x.size < MIN_POINTS:
        raise MeasurementError(f"need at least {MIN_POINTS} paired points")

    cubic = np.column_stack([np.ones_like(x), x, x**3])
    (a0, a1, a3), *_ = np.linalg.lstsq(cubic, out, rcond=None)
    if not abs(a1) > 0:
        raise MeasurementError("no gain")
    departure = out - cubic @ np.array([a0, a1, a3])
    fit_dev_mv = float(np.max(np.abs(departure)) / abs(a1) * 1e3)

    # fifth order with all terms, so that even distortion does not leak into a5
    quintic = np.vander(x, 6, increasing=True)
    coefficients, *_ = np.linalg.lstsq(quintic, out, rcond=None)
    return Linearity(gain=float(a1), fit_dev_mv=fit_dev_mv, a2_rel=float(coefficients[2] / coefficients[1]),
                     a5_rel=float(coefficients[5] / coefficients[1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{FILE_NAME})")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / FILE_NAME
    try:
        result = analyse(*read_points(path))
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"fit_dev_mv = {result.fit_dev_mv:.5f}")
    print(f"a2_rel = {result.a2_rel:.5g}")
    print(f"a5_rel = {result.a5_rel:.5g}")
    print(f"cal_bias_lsb = {result.cal_bias_lsb:.5f}")
    print(f"gain = {result.gain:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

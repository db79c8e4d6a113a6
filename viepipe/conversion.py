"""Conversion error of the whole stage from a transistor run.

We take each sampling instant from the falling edge of phi1e, read the committed
flash9 code d1 in the following amplification phase and the flash17 code d2 after
the next clk rise, recombine them ideally and compare with the input at the
sampling instant (zero in calibration, where the stage holds its input at zero and
the sequences move the DAC by S = t1 + t2 + t3 units of delta/4).
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DELTA = 0.150
FLASH9_BITS = 8
FLASH17_BITS = 16
COLUMNS = (["vin", "v(xdut.phi1e)", "v(cal)", "v(t1)", "v(t2)", "v(t3)"]
           + [f"v(d1_{index})" for index in range(FLASH9_BITS)]
           + [f"v(d2_{index})" for index in range(FLASH17_BITS)])


class MeasurementError(Exception):
    """The run's data can't give a conversion error."""


@dataclass
class Sample:
    time: float
    reference: float
    calibration: bool
    sequence: int
    flash9: int
    flash17: int
    pattern: int = None

    @property
    def estimate(self):
        return recombine(self.flash9, self.flash17, self.sequence)

    @property
    def error_lsb(self):
        return (self.estimate - self.reference) / (DELTA / 8)


def recombine(flash9, flash17, sequence=0):
    """Input estimate in volts: DAC level (4 p + S - 16) delta/4 plus the back-end code (q - 8) delta/8."""
    return (4 * flash9 + sequence - 16) * DELTA / 4 + (flash17 - 8) * DELTA / 8


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} column names")
    table = {name: rows[:, index] for index, name in enumerate(names)}
    missing = [name for name in ["time", *COLUMNS] if name not in table]
    if missing:
        raise MeasurementError(f"{path}: missing columns {', '.join(missing)}")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return table


def falling_edges(time, signal, level):
    """Times where the signal falls through the level, linearly interpolated."""
    above = signal >= level
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[indices], signal[indices + 1]
    return time[indices] + (start - level) / (start - stop) * (time[indices + 1] - time[indices])


def logic_value(table, name, when, vdd):
    """0 or 1 from a node voltage; a level between 25% and 75% of the supply is undecided and fails."""
    time = table["time"]
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{name} is read at {when:.4g} s, outside the run")
    value = float(np.interp(when, time, table[name]))
    if 0.25 * vdd < value < 0.75 * vdd:
        raise MeasurementError(f"{name} is undecided ({value:.3f} V) at {when * 1e9:.1f} ns")
    return int(value >= 0.5 * vdd)


def samples(table, vdd, warmup, expected, after=0.0):
    """Every scored sample of the run, in time order; instants before after (s) are left out too."""
    time = table["time"]
    instants = falling_edges(time, table["v(xdut.phi1e)"], vdd / 2)
    instants = instants[instants >= after]
    if len(instants) < warmup + 2:
        raise MeasurementError(f"only {len(instants)} sampling instants in the run")
    period = float(np.median(np.diff(instants)))
    if period <= 0:
        raise MeasurementError("sampling instants are not distinct")
    scored = instants[warmup:]
    scored = scored[scored + 0.7 * period <= time[-1]]
    if len(scored) != expected:
        raise MeasurementError(f"{len(scored)} scored samples, expected {expected}")
    found = []
    for instant in scored:
        calibration = bool(logic_value(table, "v(cal)", instant, vdd))
        bits = [logic_value(table, f"v(t{index})", instant - 1e-9, vdd) for index in (1, 2, 3)]
        sequence = sum(2 * bit - 1 for bit in bits) if calibration else 0
        pattern = bits[0] + 2 * bits[1] + 4 * bits[2] if calibration else None
        flash9 = sum(logic_value(table, f"v(d1_{index})", instant + 0.3 * period, vdd) for index in range(FLASH9_BITS))
        flash17 = sum(logic_value(table, f"v(d2_{index})", instant + 0.7 * period, vdd) for index in range(FLASH17_BITS))
        reference = 0.0 if calibration else float(np.interp(instant, time, table["vin"]))
        found.append(Sample(float(instant), reference, calibration, sequence, flash9, flash17, pattern))
    return found


def worst(values):
    """Largest magnitude, keeping its sign."""
    if not len(values):
        raise MeasurementError("no samples to judge")
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def figures(found, calibration_samples=None):
    """Worst and rms errors; calibration_samples, where given, is how many of them must be in calibration."""
    normal = [sample.error_lsb for sample in found if not sample.calibration]
    calibration = [sample.error_lsb for sample in found if sample.calibration]
    if calibration_samples is not None and len(calibration) != calibration_samples:
        raise MeasurementError(f"{len(calibration)} calibration samples, expected {calibration_samples}")
    results = {"conv_err_lsb": abs(worst(normal + calibration))}
    if normal:
        results["conv_err_normal_lsb"] = abs(worst(normal))
    if calibration:
        results["conv_err_cal_lsb"] = abs(worst(calibration))
    results["conv_err_rms_lsb"] = float(np.sqrt(np.mean(np.square(normal + calibration))))
    return results


def taken_residues(table, found, vdd, settle=0.0):
    """Differential residue at the phi2e fall that takes each sample, or settle seconds before that fall."""
    for name in ("v(resp)", "v(resn)", "v(phi2e)"):
        if name not in table:
            raise MeasurementError(f"the run has no column {name}")
    time = table["time"]
    residue = table["v(resp)"] - table["v(resn)"]
    edges = falling_edges(time, table["v(phi2e)"], vdd / 2)
    taken = []
    for sample in found:
        later = edges[edges > sample.time]
        if not len(later):
            raise MeasurementError(f"no phi2e fall after the sample at {sample.time * 1e9:.1f} ns")
        taken.append(float(np.interp(later[0] - settle, time, residue)))
    return np.array(taken)


def residue_hold(table, found, vdd, settle=2.5e-9):
    """Largest change of the differential residue between its settled level and the phi2e fall that takes it.

    For each sample the residue is taken at the first phi2e fall after the sampling instant, and its level
    is read settle seconds before that fall, ahead of the clk rise that precedes it.
    """
    changes = taken_residues(table, found, vdd) - taken_residues(table, found, vdd, settle)
    return abs(worst(changes))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", nargs="?", help="wrdata file (default: stage1.dat in $SIGNOFF_DIR)")
    parser.add_argument("--warmup", type=int, default=1, help="sampling instants left out at the start")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must score")
    parser.add_argument("--after", type=float, default=0.0, help="sampling instants before this time (s) left out")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--calibration", type=int, help="how many of the samples must be calibration cycles")
    parser.add_argument("--hold", action="store_true", help="print residue_hold_mv too")
    parser.add_argument("--table", action="store_true", help="print every sample too")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.data or Path(os.environ["SIGNOFF_DIR"]) / "stage1.dat"
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"conversion: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        table = read_table(path)
        found = samples(table, vdd, arguments.warmup, arguments.samples, arguments.after)
        results = figures(found, arguments.calibration)
        if arguments.hold:
            results["residue_hold_mv"] = 1e3 * residue_hold(table, found, vdd)
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    if arguments.table:
        for sample in found:
            print(f"# t={sample.time * 1e9:9.2f} ns cal={int(sample.calibration)} S={sample.sequence:+d} "
                  f"p={sample.flash9} q={sample.flash17} vin={sample.reference * 1e3:8.2f} mV err={sample.error_lsb:+.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Agreement of the model with the whole stage on transistors.

Each sample's committed flash9 code, sequence bits and sampling instant (the phi1e fall) come from the
whole-stage run, and the model, with its offsets, mismatch and noise off, gives the residue for the same
code and the input at the same instant. The sampling network tracks the input with a lag, which the same
run shows on the plates of Cs (the bottom plates, and the summing nodes that the reset switches hold), so
the model takes the input that much before the instant. The figure is the RMS difference of the two
residues, referred to the input, as a share of the 1.2 V full scale. Taking the codes from the run
matters: one different flash9 decision would move a residue by delta."""

import numpy as np

from viepipe import conversion
from viepipe.conversion import MeasurementError

FULL_SCALE = 1.2
WARMUP = 4
NORMAL = 12
CALIBRATION = 4
LAG_READ_AHEAD = 0.5e-9
PLATES = ("v(xdut.botp)", "v(xdut.sump)", "v(xdut.botn)", "v(xdut.sumn)")


def residue_rms_pct(transistor, model, gain):
    """RMS of the residue difference divided by the gain, in percent of full scale."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or not transistor.size:
        raise MeasurementError("the transistor and model residues do not pair up")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise MeasurementError("a residue is not finite")
    if not gain > 0:
        raise MeasurementError(f"gain {gain} is not positive")
    return float(100 * np.sqrt(np.mean(np.square((transistor - model) / gain))) / FULL_SCALE)


def sampled_inputs(table, found, lag=0.0):
    """The input that each sample holds: the source lag seconds before its instant, zero in calibration."""
    return np.array([0.0 if sample.calibration else float(np.interp(sample.time - lag, table["time"], table["vin"]))
                     for sample in found])


def model_residues(found, inputs, residue_of):
    """The model's residue for each sample, from the run's own code and sequence and the sampled input.

    residue_of(vin, flash, pattern) gives the amplifier output in volts; pattern is None in normal mode.
    """
    return np.array([residue_of(vin, sample.flash9, sample.pattern) for sample, vin in zip(found, inputs)], dtype=float)


def compare(table, vdd, residue_of, gain, lag=0.0, warmup=WARMUP, expected=NORMAL + CALIBRATION, calibration=CALIBRATION):
    """Scored samples, the two sets of residues and the agreement figure of one run."""
    found = conversion.samples(table, vdd, warmup, expected)
    if sum(sample.calibration for sample in found) != calibration:
        raise MeasurementError(f"expected {calibration} calibration samples")
    transistor = conversion.taken_residues(table, found, vdd)
    model = model_residues(found, sampled_inputs(table, found, lag), residue_of)
    return found, transistor, model, residue_rms_pct(transistor, model, gain)


def sampling_lag(table, found, summing_weight, read_ahead=LAG_READ_AHEAD):
    """Lag of the sampled charge behind the source in the tracking phase, seconds.

    The summing node holds Ctot vsum - Cs vbot when its reset opens, so the input that a sample takes is
    vbot - (Ctot/Cs) vsum, differential; summing_weight is Ctot/Cs. Just ahead of each normal sample's
    instant, clear of the switches' kick, that voltage trails the source by lag times its slope, and the
    lag is the least-squares fit of that.
    """
    for name in PLATES:
        if name not in table:
            raise MeasurementError(f"the run has no column {name}")
    if not summing_weight >= 1:
        raise MeasurementError(f"summing-node weight {summing_weight} is below 1")
    time = table["time"]
    when = np.array([sample.time - read_ahead for sample in found if not sample.calibration])
    if len(when) < 2:
        raise MeasurementError("fewer than two normal samples to find the sampling lag")
    source = np.interp(when, time, table["vin"])
    held = (table[PLATES[0]] - table[PLATES[2]]) - summing_weight * (table[PLATES[1]] - table[PLATES[3]])
    taken = np.interp(when, time, held)
    step = 0.5e-9
    slope = (np.interp(when + step, time, table["vin"]) - np.interp(when - step, time, table["vin"])) / (2 * step)
    if not np.sum(slope ** 2) > 0:
        raise MeasurementError("the source does not move at the sampling instants")
    lag = float(np.sum((source - taken) * slope) / np.sum(slope ** 2))
    if not 0 < lag < 5e-9:
        raise MeasurementError(f"sampling lag {lag * 1e12:.0f} ps is outside 0 to 5 ns")
    return lag

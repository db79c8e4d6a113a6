"""Agreement of the model with the whole stage on transistors.

The stage1 deck runs a short record. Each sample's committed flash9 code, sequence bits and sampling
instant (the phi1e fall) come from that run, and the model, with its offsets, mismatch and noise off,
gives the residue for the same code and the input at the same instant. The figure is the RMS difference
of the two residues, referred to the input, as a share of the 1.2 V full scale. Taking the codes from the
run matters: one different flash9 decision would move a residue by delta.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from viepipe import conversion
from viepipe.conversion import MeasurementError

FULL_SCALE = 1.2
WARMUP = 2
NORMAL = 8
CALIBRATION = 4
PHASE = 71
DATA = "stage1.dat"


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


def model_residues(found, residue_of):
    """The model's residue for each sample, from the run's own code, sequence and input at its instant.

    residue_of(vin, flash, pattern) gives the amplifier output in volts; pattern is None in normal mode.
    """
    return np.array([residue_of(sample.reference, sample.flash9, sample.pattern) for sample in found], dtype=float)


def compare(table, vdd, residue_of, gain, warmup=WARMUP, expected=NORMAL + CALIBRATION, calibration=CALIBRATION):
    """Scored samples, the two sets of residues and the agreement figure of one run."""
    found = conversion.samples(table, vdd, warmup, expected)
    if sum(sample.calibration for sample in found) != calibration:
        raise MeasurementError(f"expected {calibration} calibration samples")
    transistor = conversion.taken_residues(table, found, vdd)
    model = model_residues(found, residue_of)
    return found, transistor, model, residue_rms_pct(transistor, model, gain)

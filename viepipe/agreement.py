"""Agreement of the model with the whole stage on transistors.

The stage1 deck runs a short record. Each sample's committed flash9 code, sequence bits and sampling
instant (the phi1e fall) come from that run, and the model, with its offsets, mismatch and noise off,
gives the residue for the same code and the input at the same instant. The sampling network tracks
the input with a lag, which the blk_bootstrap bench measures at the same corner, so the model takes the
input that much before the instant. The figure is the RMS difference of the two residues, referred to
the input, as a share of the 1.2 V full scale. Taking the codes from the run matters: one different
flash9 decision would move a residue by delta."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from viepipe import conversion, model, model_bench, spice, words
from viepipe.conversion import MeasurementError

FULL_SCALE = 1.2
WARMUP = 2
NORMAL = 8
CALIBRATION = 4
PHASE = 71
DATA = "stage1.dat"
STAGE_BENCH = spice.ROOT / "benches/stage1.sp"
STAGE_MINUTES = 80
LAG_BENCH = spice.ROOT / "benches/blk_bootstrap.sp"
LAG_MINUTES = 20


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


def stage_deck(corner, normal=NORMAL, phase=PHASE):
    """The stage1 deck for a short record: fewer normal samples and another input phase."""
    deck = spice.compose(f"agreement: stage1 with {normal} normal and {CALIBRATION} calibration samples", corner.header,
                         corner.netlist, STAGE_BENCH)
    for name, value in (("normal", normal), ("phase", phase)):
        pattern = rf"(?m)^(\.param\b.*\b{name}=)\S+"
        if len(re.findall(pattern, deck)) != 1:
            raise MeasurementError(f"{STAGE_BENCH}: no single .param {name}")
        deck = re.sub(pattern, rf"\g<1>{value}", deck)
    return deck


def run_lag(corner):
    """Lag of the sampling network (bootstrap switch, source and Cs) behind the input, seconds."""
    deck = spice.compose("agreement: lag of the sampling network", corner.header, corner.netlist, LAG_BENCH)
    lag = spice.values(spice.run(deck, corner.folder / "lag", "lag", LAG_MINUTES)).get("sample_lag_ps")
    if lag is None or not 0 < lag < 5000:
        raise MeasurementError(f"{LAG_BENCH.name} gave no sampling lag (sample_lag_ps = {lag})")
    return lag * 1e-12


def run_stage(corner):
    folder = corner.folder / "stage"
    spice.run(stage_deck(corner), folder, "stage", STAGE_MINUTES)
    return conversion.read_table(folder / DATA)


def main():
    try:
        corner = model_bench.corner_from_environment()
        caps = model.read_capacitances(corner.netlist.read_text())
        with ThreadPoolExecutor(2) as pool:
            stage_run = pool.submit(run_stage, corner)
            transfer_run = pool.submit(model_bench.run_transfer, corner, "corner")
            lag_run = pool.submit(run_lag, corner)
            table, transfer_points, lag = stage_run.result(), transfer_run.result(), lag_run.result()
        transfer = model.Transfer.fit(transfer_points.x, transfer_points.out)
        stage = model.Stage(model.Parameters(caps, transfer, 0.0, corner.celsius), mismatch=False, offsets=False, noise=False)

        def residue_of(vin, flash, pattern):
            sequences = None if pattern is None else words.pattern_bits(pattern)
            return float(transfer(stage.residue(vin, flash, sequences)))

        found, transistor, modelled, figure = compare(table, corner.vdd, residue_of, transfer.coefficients[1], lag)
    except (MeasurementError, model_bench.BenchError, spice.SpiceError, model.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"# model: residue transfer of ra at {corner.name} ({len(transfer_points.x)} levels, {transfer_points.deck}), "
          f"Cs/Cdac {stage.sampling_gain:.5f} from the netlist, sampling lag {lag * 1e12:.0f} ps from {LAG_BENCH.name}, "
          "offsets, mismatch and noise off")
    for sample, vin, ours, theirs in zip(found, sampled_inputs(table, found, lag), modelled, transistor):
        print(f"# t = {sample.time * 1e9:8.2f} ns  cal {int(sample.calibration)}  p {sample.flash9}  S {sample.sequence:+d}  "
              f"vin {vin * 1e3:8.2f} mV  transistors {theirs * 1e3:8.3f} mV  model {ours * 1e3:8.3f} mV")
    print(f"residue_rms_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

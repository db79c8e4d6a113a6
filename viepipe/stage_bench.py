"""The whole-stage bench: the stage on transistors once a corner, its conversion error, power and agreement."""

import sys

from viepipe import agreement, conversion, model, model_bench, spice, words
from viepipe.conversion import MeasurementError

STAGE_BENCH = spice.ROOT / "benches/stage1.sp"
DATA = "stage1.dat"
STAGE_MINUTES = 60


def run_stage(corner):
    """The stage1 deck at the corner: its log's figures and its data table."""
    folder = corner.folder / "stage"
    deck = spice.compose("stage1: the whole stage", corner.header, corner.netlist, STAGE_BENCH)
    printed = spice.values(spice.run(deck, folder, "stage", STAGE_MINUTES))
    if "power_mw" not in printed:
        raise MeasurementError(f"{folder}: the stage run printed no power_mw")
    return printed["power_mw"], conversion.read_table(folder / DATA)


def residue_model(caps, celsius, transfer):
    """The model's residue for a code and input, offsets, mismatch and noise off."""
    stage = model.Stage(model.Parameters(caps, transfer, 0.0, celsius), mismatch=False, offsets=False, noise=False)

    def residue_of(vin, flash, pattern):
        sequences = None if pattern is None else words.pattern_bits(pattern)
        return float(transfer(stage.residue(vin, flash, sequences)))

    return stage, residue_of


def main():
    try:
        corner = model_bench.corner_from_environment()
        power, table = run_stage(corner)
        found = conversion.samples(table, corner.vdd, agreement.WARMUP, agreement.NORMAL + agreement.CALIBRATION)
        results = conversion.figures(found, agreement.CALIBRATION)
        caps = model_bench.netlist_capacitances(corner)
        lag = agreement.sampling_lag(table, found, caps.summing / caps.sampling)

        # ra's transfer at the same corner, after the stage so that the bench holds one core
        transfer_points = model_bench.run_transfer(corner, "transfer")
        transfer = model.Transfer.fit(transfer_points.x, transfer_points.out)
        stage, residue_of = residue_model(caps, corner.celsius, transfer)
        found, transistor, modelled, figure = agreement.compare(table, corner.vdd, residue_of, transfer.coefficients[1], lag)
    except (MeasurementError, model_bench.BenchError, spice.SpiceError, model.ModelError, OSError) as error:
        print(f"stage1: {error}", file=sys.stderr)
        return 1

    for sample, vin, ours, theirs in zip(found, agreement.sampled_inputs(table, found, lag), modelled, transistor):
        print(f"# t = {sample.time * 1e9:8.2f} ns  cal {int(sample.calibration)}  p {sample.flash9}  q {sample.flash17:2d}  "
              f"S {sample.sequence:+d}  vin {vin * 1e3:8.2f} mV  error {sample.error_lsb:+.3f} LSB6  "
              f"residue {theirs * 1e3:8.3f} mV  model {ours * 1e3:8.3f} mV")
    print(f"# model: residue transfer of ra at {corner.name} ({len(transfer_points.x)} levels, {transfer_points.deck}), "
          f"Cs/Cdac {stage.sampling_gain:.5f} and Ctot/Cs {caps.summing / caps.sampling:.4f} from the netlist, "
          "offsets, mismatch and noise off")
    print(f"power_mw = {power:.4f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"sample_lag_ps = {lag * 1e12:.1f}")
    print(f"residue_rms_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

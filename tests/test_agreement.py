import numpy as np
import pytest

from viepipe import agreement
from viepipe.conversion import DELTA, MeasurementError

VDD = 1.2
PERIOD = 500e-9
FIRST = 20e-9
GAIN = 4.0
FREQUENCY = 5 / (12 * PERIOD)
AMPLITUDE = 0.5348
PATTERNS = (0, 2, 5, 7)
WEIGHT = 2.4


def vin_at(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 1.1)


def dac(flash, pattern):
    sequence = 0 if pattern is None else sum(2 * ((pattern >> bit) & 1) - 1 for bit in range(3))
    return (4 * flash + sequence - 16) * DELTA / 4


def ideal_residue(vin, flash, pattern):
    return GAIN * (vin - dac(flash, pattern))


def run_table(normal=12, calibration=4, warmup=agreement.WARMUP, phi1e_shift=0.0, lower_code_at=None, lag=0.0, plate_lag=None, top_share=0.0):
    """An ideal stage's run in the columns of the stage1 deck, with its residue held until phi2e falls.

    lower_code_at moves the input of that normal sample to 0.5 mV above the +75 mV threshold and lets the
    flash decide the lower code, as an offset would. lag makes the stage hold the input that long before
    its instant, as a sampling network that tracks behind the source does. The charge that the summing
    nodes hold, as an input (bottom plates less WEIGHT times the summing nodes), tracks the source plate_lag
    behind it (lag where not given) in each tracking phase, and the plates sit at vcm otherwise. top_share of
    that lag comes from the summing nodes, which move with the charging current.
    """
    plate_lag = lag if plate_lag is None else plate_lag
    cycles = warmup + normal + calibration
    time = np.arange(0, FIRST + (cycles + 0.6) * PERIOD, 0.25e-9)
    vin = vin_at(time)
    columns = {name: np.zeros_like(time) for name in ("v(xdut.phi1e)", "v(phi2e)", "v(resp)", "v(resn)",
                                                       "v(cal)", "v(t1)", "v(t2)", "v(t3)")}
    columns.update({name: np.full_like(time, 0.6) for name in agreement.PLATES})
    columns.update({f"v(d1_{index})": np.zeros_like(time) for index in range(8)})
    columns.update({f"v(d2_{index})": np.zeros_like(time) for index in range(16)})
    for cycle in range(cycles):
        rise = FIRST + cycle * PERIOD
        instant = rise + PERIOD / 2 + 0.5e-9
        # phi1e falls through vdd/2 exactly at the (shifted) instant, with a 0.2 ns edge
        window = (time >= rise + 5e-9) & (time < rise + PERIOD)
        columns["v(xdut.phi1e)"][window] = VDD * np.clip((instant + phi1e_shift + 0.1e-9 - time[window]) / 0.2e-9, 0, 1)
        columns["v(phi2e)"][(time >= instant + 8e-9) & (time < rise + PERIOD + 0.5e-9)] = VDD
        in_calibration = cycle >= warmup + normal
        if not in_calibration:
            tracking = (time >= rise + 5e-9) & (time < instant)
            bottom = vin_at(time[tracking] - (1 - top_share) * plate_lag)
            summing = (bottom - vin_at(time[tracking] - plate_lag)) / WEIGHT
            columns["v(xdut.botp)"][tracking] = 0.6 + bottom / 2
            columns["v(xdut.botn)"][tracking] = 0.6 - bottom / 2
            columns["v(xdut.sump)"][tracking] = 0.6 + summing / 2
            columns["v(xdut.sumn)"][tracking] = 0.6 - summing / 2
        pattern = PATTERNS[cycle - warmup - normal] if in_calibration else None
        after = time >= rise + 1e-9
        if in_calibration:
            columns["v(cal)"][after] = VDD
            for bit in range(3):
                columns[f"v(t{bit + 1})"][after] = VDD * ((pattern >> bit) & 1)
            sampled, flash = 0.0, 4
        else:
            sampled = float(vin_at(instant - lag))
            if cycle == lower_code_at:
                vin[(time > rise) & (time < rise + PERIOD)] = 0.0755
                sampled = 0.0755
            flash = int(sum(sampled > (k - 4.5) * DELTA for k in range(1, 9)))
            if cycle == lower_code_at:
                flash -= 1
        residue = ideal_residue(sampled, flash, pattern)
        held = (time >= instant + 8e-9) & (time < rise + PERIOD + 5e-9)
        columns["v(resp)"][held] = 0.6 + residue / 2
        columns["v(resn)"][held] = 0.6 - residue / 2
        for index in range(8):
            columns[f"v(d1_{index})"][time >= instant + 8e-9] = VDD * (index < flash)
    return {"time": time, "vin": vin, **columns}


def test_identical_residues_agree_exactly():
    *_, figure = agreement.compare(run_table(), VDD, ideal_residue, GAIN)
    assert figure == pytest.approx(0.0, abs=1e-9)


def test_one_flash_flip_gives_delta_over_root_twelve():
    flipped = []

    def residue_of(vin, flash, pattern):
        if pattern is None and not flipped:
            flipped.append(True)
            flash += 1
        return ideal_residue(vin, flash, pattern)

    *_, figure = agreement.compare(run_table(normal=8), VDD, residue_of, GAIN, expected=12)
    assert figure == pytest.approx(100 * DELTA / np.sqrt(12) / 1.2, rel=1e-6)


def test_sampling_instant_one_nanosecond_late_gives_the_slope():
    found, transistor, model, figure = agreement.compare(run_table(phi1e_shift=1e-9), VDD, ideal_residue, GAIN)
    instants = np.array([sample.time for sample in found if not sample.calibration]) - 1e-9
    slopes = 2 * np.pi * FREQUENCY * AMPLITUDE * np.cos(2 * np.pi * FREQUENCY * instants + 1.1)
    expected = 100 * np.sqrt(np.sum(np.square(slopes * 1e-9)) / len(found)) / 1.2
    assert figure == pytest.approx(expected, rel=0.02)
    assert figure > 0.05


def test_sample_above_a_threshold_keeps_the_run_own_code():
    found, transistor, model, figure = agreement.compare(run_table(lower_code_at=agreement.WARMUP + 2), VDD, ideal_residue, GAIN)
    assert [sample.flash9 for sample in found][2] == 4
    assert figure == pytest.approx(0.0, abs=1e-6)


def test_calibration_samples_use_their_pattern():
    found, transistor, model, _ = agreement.compare(run_table(), VDD, ideal_residue, GAIN)
    calibration = [sample for sample in found if sample.calibration]
    assert [sample.pattern for sample in calibration] == list(PATTERNS)
    assert [sample.sequence for sample in calibration] == [-3, -1, 1, 3]
    assert np.allclose(transistor[-4:], [GAIN * 3 * DELTA / 4, GAIN * DELTA / 4, -GAIN * DELTA / 4, -GAIN * 3 * DELTA / 4])


def test_missing_residue_column_fails():
    table = run_table()
    del table["v(resp)"]
    with pytest.raises(MeasurementError):
        agreement.compare(table, VDD, ideal_residue, GAIN)


def test_model_that_gives_no_number_fails():
    with pytest.raises(MeasurementError):
        agreement.compare(run_table(), VDD, lambda vin, flash, pattern: float("nan"), GAIN)


def test_short_run_fails():
    with pytest.raises(MeasurementError):
        agreement.compare(run_table(normal=6), VDD, ideal_residue, GAIN)


def test_unequal_lengths_and_bad_gain_fail():
    with pytest.raises(MeasurementError):
        agreement.residue_rms_pct([0.1, 0.2], [0.1], GAIN)
    with pytest.raises(MeasurementError):
        agreement.residue_rms_pct([0.1], [0.1], 0.0)


def test_sampling_lag_is_taken_before_the_instant():
    table = run_table(lag=0.6e-9)
    *_, with_lag = agreement.compare(table, VDD, ideal_residue, GAIN, lag=0.6e-9)
    *_, without = agreement.compare(table, VDD, ideal_residue, GAIN)
    *_, wrong_way = agreement.compare(table, VDD, ideal_residue, GAIN, lag=-0.6e-9)
    assert with_lag == pytest.approx(0.0, abs=1e-4)
    assert without > 0.03
    assert wrong_way > 1.8 * without


def found_samples(table):
    return agreement.conversion.samples(table, VDD, agreement.WARMUP, agreement.NORMAL + agreement.CALIBRATION)


@pytest.mark.parametrize("lag", [0.4e-9, 0.8e-9, 1.6e-9])
def test_sampling_lag_across_the_capacitors(lag):
    table = run_table(plate_lag=lag)
    assert agreement.sampling_lag(table, found_samples(table), WEIGHT) == pytest.approx(lag, rel=0.02)


def test_summing_nodes_count_with_their_weight():
    table = run_table(plate_lag=0.8e-9, top_share=0.5)
    assert agreement.sampling_lag(table, found_samples(table), WEIGHT) == pytest.approx(0.8e-9, rel=0.02)
    assert agreement.sampling_lag(table, found_samples(table), 1.0) == pytest.approx(0.4e-9 + 0.4e-9 / WEIGHT, rel=0.05)
    table["v(xdut.sump)"] = table["v(xdut.sumn)"] = np.full_like(table["time"], 0.6)
    assert agreement.sampling_lag(table, found_samples(table), WEIGHT) == pytest.approx(0.4e-9, rel=0.05)


def test_bottom_plates_ahead_of_the_source_fail():
    table = run_table(plate_lag=-0.6e-9)
    with pytest.raises(MeasurementError):
        agreement.sampling_lag(table, found_samples(table), WEIGHT)


def test_lag_needs_its_columns_and_normal_samples():
    table = run_table(plate_lag=0.6e-9)
    found = found_samples(table)
    del table["v(xdut.botn)"]
    with pytest.raises(MeasurementError):
        agreement.sampling_lag(table, found, WEIGHT)
    with pytest.raises(MeasurementError):
        agreement.sampling_lag(run_table(plate_lag=0.6e-9), [sample for sample in found if sample.calibration], WEIGHT)
    with pytest.raises(MeasurementError):
        agreement.sampling_lag(run_table(plate_lag=0.6e-9), found, 0.5)

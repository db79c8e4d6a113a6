import numpy as np
import pytest

from viepipe import conversion
from viepipe.conversion import DELTA, MeasurementError

VDD = 1.2
PERIOD = 500e-9
FIRST = 20e-9


def ideal_codes(vin, sequence, calibration, gain=4.0, flip_back_end=False):
    """Codes of an ideal stage: flash9 on the input, DAC of 4 p + S units, flash17 on gain times the residue."""
    if calibration:
        flash9, vin = 4, 0.0
    else:
        flash9 = int(sum(vin > (k - 4.5) * DELTA for k in range(1, 9)))
    residue = vin - (4 * flash9 + sequence - 16) * DELTA / 4
    output = gain * residue * (-1 if flip_back_end else 1)
    flash17 = int(sum(output > 0.0375 * (2 * k - 17) for k in range(1, 17)))
    return flash9, flash17


def synthetic_run(path, cycles=17, calibration_from=13, sequences=(-3, -1, 1, 3), gain=4.0,
                  flip_back_end=False, amplitude=0.5348, undecided=None):
    """An ngspice-like wrdata file of an ideal stage with the bench's timing."""
    time = np.arange(0, FIRST + (cycles + 0.3) * PERIOD, 1e-9)
    frequency = 5 / (12 * PERIOD)
    vin = amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    phi1e = np.zeros_like(time)
    cal = np.zeros_like(time)
    bits_t = np.zeros((3, len(time)))
    d1 = np.zeros((8, len(time)))
    d2 = np.zeros((16, len(time)))
    patterns = {-3: (0, 0, 0), -1: (0, 1, 0), 1: (1, 0, 1), 3: (1, 1, 1)}
    for cycle in range(cycles):
        rise = FIRST + cycle * PERIOD
        instant = rise + PERIOD / 2 + 0.5e-9
        phi1e[(time >= rise + 5e-9) & (time < instant)] = VDD
        calibration = cycle >= calibration_from
        sequence = sequences[cycle - calibration_from] if calibration else 0
        after = time >= rise + 1e-9
        if calibration:
            cal[after] = VDD
            for index, bit in enumerate(patterns[sequence]):
                bits_t[index, after] = bit * VDD
        flash9, flash17 = ideal_codes(float(np.interp(instant, time, vin)), sequence, calibration, gain, flip_back_end)
        held = time >= instant + 8e-9
        for index in range(8):
            d1[index, held] = VDD * (index < flash9)
        decided = time >= instant + PERIOD / 2
        for index in range(16):
            d2[index, decided] = VDD * (index < flash17)
    if undecided is not None:
        d2[undecided, time > FIRST + 5 * PERIOD] = 0.5 * VDD
    columns = [time, vin, phi1e, cal, *bits_t, *d1, *d2]
    names = ["time", *conversion.COLUMNS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run_figures(path, samples=16):
    return conversion.figures(conversion.samples(conversion.read_table(path), VDD, 1, samples), 4)


def test_recombination_known_codes():
    assert conversion.recombine(4, 8) == pytest.approx(0.0)
    assert conversion.recombine(8, 16) == pytest.approx(0.75)
    assert conversion.recombine(0, 0) == pytest.approx(-0.75)
    # calibration codes 13, 15, 17 and 19 land flash17 on 14, 10, 6 and 2 and recombine to zero
    for sequence, flash17 in zip((-3, -1, 1, 3), (14, 10, 6, 2)):
        assert conversion.recombine(4, flash17, sequence) == pytest.approx(0.0)
        assert ideal_codes(0.3, sequence, True) == (4, flash17)


def test_ideal_stage_gives_quantisation_error(tmp_path):
    results = run_figures(synthetic_run(tmp_path / "run.dat"))
    assert 0.2 < results["conv_err_normal_lsb"] <= 0.55
    assert results["conv_err_cal_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert results["conv_err_lsb"] == pytest.approx(results["conv_err_normal_lsb"])


def test_gain_twice_too_high_is_caught(tmp_path):
    results = run_figures(synthetic_run(tmp_path / "run.dat", gain=8.0))
    assert results["conv_err_lsb"] > 1.0
    assert results["conv_err_cal_lsb"] > 1.0


def test_back_end_sign_swapped_is_caught(tmp_path):
    results = run_figures(synthetic_run(tmp_path / "run.dat", flip_back_end=True))
    assert results["conv_err_cal_lsb"] >= 4.0


def test_calibration_reference_is_zero_while_input_moves(tmp_path):
    found = conversion.samples(conversion.read_table(synthetic_run(tmp_path / "run.dat")), VDD, 1, 16)
    calibration = [sample for sample in found if sample.calibration]
    assert [sample.sequence for sample in calibration] == [-3, -1, 1, 3]
    assert all(sample.reference == 0.0 for sample in calibration)
    assert len(found) - len(calibration) == 12


def test_falling_edges_only():
    time = np.arange(10.0)
    signal = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0], dtype=float)
    assert conversion.falling_edges(time, signal, 0.5) == pytest.approx([3.5, 8.5])


def test_worst_keeps_sign_in_either_order():
    assert conversion.worst([0.2, -0.9]) == -0.9
    assert conversion.worst([-0.9, 0.2]) == -0.9
    assert conversion.worst([0.9, -0.2]) == 0.9
    assert conversion.worst([-0.2, 0.9]) == 0.9
    with pytest.raises(MeasurementError):
        conversion.worst([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        conversion.read_table(tmp_path / "absent.dat")
    assert conversion.main([str(tmp_path / "absent.dat"), "--samples", "16", "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        conversion.read_table(path)


def test_missing_column_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(d2_15)", "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(MeasurementError):
        conversion.read_table(path)


def test_wrong_number_of_calibration_samples_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.dat", calibration_from=14, sequences=(-1, 1, 3))
    with pytest.raises(MeasurementError):
        run_figures(path)


def hold_table(step_at):
    """A residue that settles at 0.3 V and steps by 5 mV at step_at; phi2e falls at 100 ns."""
    time = np.arange(0, 200e-9, 0.1e-9)
    resp = 0.75 + 0.0025 * (time >= step_at)
    resn = 0.45 - 0.0025 * (time >= step_at)
    phi2e = VDD * (time < 100e-9)
    return {"time": time, "v(resp)": resp, "v(resn)": resn, "v(phi2e)": phi2e}


def sample_at(time):
    return conversion.Sample(time, 0.0, True, 3, 4, 2)


def test_residue_hold_sees_an_early_step():
    assert conversion.residue_hold(hold_table(99e-9), [sample_at(50e-9)], VDD) == pytest.approx(5e-3, rel=1e-3)


def test_residue_hold_ignores_a_step_after_phi2e():
    assert conversion.residue_hold(hold_table(101e-9), [sample_at(50e-9)], VDD) == pytest.approx(0.0, abs=1e-9)


def test_residue_hold_needs_its_columns():
    table = hold_table(101e-9)
    del table["v(phi2e)"]
    with pytest.raises(MeasurementError):
        conversion.residue_hold(table, [sample_at(50e-9)], VDD)


def test_short_run_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.dat", cycles=10, calibration_from=6)
    with pytest.raises(MeasurementError):
        run_figures(path)


def test_undecided_bit_fails(tmp_path):
    path = synthetic_run(tmp_path / "run.dat", undecided=7)
    with pytest.raises(MeasurementError):
        run_figures(path)


def test_main_prints_figures(tmp_path, capsys):
    path = synthetic_run(tmp_path / "run.dat")
    assert conversion.main([str(path), "--samples", "16", "--vdd", "1.2"]) == 0
    printed = capsys.readouterr().out
    assert "conv_err_lsb = " in printed
    assert "conv_err_cal_lsb = 0.0000" in printed


def test_instants_before_a_time_are_left_out(tmp_path):
    table = conversion.read_table(synthetic_run(tmp_path / "run.dat"))
    start = FIRST + 6 * PERIOD
    found = conversion.samples(table, VDD, 0, 11, after=start)
    assert found[0].time == pytest.approx(start + PERIOD / 2 + 0.5e-9, abs=2e-9)
    assert all(sample.time >= start for sample in found)
    with pytest.raises(MeasurementError):
        conversion.samples(table, VDD, 0, 16, after=start)


def test_a_cut_after_the_last_instant_fails(tmp_path):
    table = conversion.read_table(synthetic_run(tmp_path / "run.dat"))
    with pytest.raises(MeasurementError):
        conversion.samples(table, VDD, 0, 1, after=FIRST + 20 * PERIOD)

import numpy as np
import pytest

from viepipe import linearity
from viepipe.linearity import LSB, STEP, MeasurementError, analyse, main, read_points

X = np.linspace(-0.1125, 0.1125, 31)


def write(path, x, out):
    path.write_text("".join(f"{a:.10e} {b:.10e}\n" for a, b in zip(x, out)))
    return path


def test_gain_and_cubic_leave_no_departure():
    result = analyse(X, 1e-3 + 4.0 * X - 2.0 * X**3)
    assert result.gain == pytest.approx(4.0, rel=1e-9)
    assert result.fit_dev_mv < 1e-9
    assert result.a5_rel == pytest.approx(0.0, abs=1e-6)


def test_fifth_order_term_and_calibration_bias():
    a5 = 300.0
    result = analyse(X, 4.0 * X + a5 * X**5)
    assert result.a5_rel == pytest.approx(a5 / 4.0, rel=1e-6)
    assert result.cal_bias_lsb == pytest.approx(20.5 * (a5 / 4.0) * STEP**5 / LSB, rel=1e-6)
    assert result.cal_bias_lsb > 0


@pytest.mark.parametrize("a2", [0.5, -0.5])
def test_second_order_term_keeps_its_sign(a2):
    result = analyse(X, 4.0 * X + 4.0 * a2 * X**2 - 2.0 * X**3)
    assert result.a2_rel == pytest.approx(a2, rel=1e-6)
    assert result.a5_rel == pytest.approx(0.0, abs=1e-6)


def test_departure_is_input_referred_in_millivolts():
    # one point off by 0.4 mV at the output of a gain of 4: about 0.1 mV at the input
    out = 4.0 * X
    out[20] += 0.4e-3
    result = analyse(X, out)
    assert 0.08 < result.fit_dev_mv < 0.1


@pytest.mark.parametrize("first, second", [(1e-3, -0.3e-3), (-0.3e-3, 1e-3), (-1e-3, 0.3e-3), (0.3e-3, -1e-3)])
def test_largest_departure_wins_in_either_order(first, second):
    # 1 mV at the output is 0.25 mV at the input; the fit takes up less than a third of one spike
    out = 4.0 * X
    out[8] += first
    out[22] += second
    result = analyse(X, out)
    assert 0.17 < result.fit_dev_mv < 0.27


def test_negative_gain_is_kept_and_departure_stays_positive():
    result = analyse(X, -4.0 * X + 5.0 * X**5)
    assert result.gain < 0
    assert result.fit_dev_mv > 0


def test_file_order_does_not_matter(tmp_path):
    out = 4.0 * X + 100.0 * X**5
    forward = analyse(*read_points(write(tmp_path / "a.txt", X, out)))
    backward = analyse(*read_points(write(tmp_path / "b.txt", X[::-1], out[::-1])))
    assert forward == backward


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / linearity.FILE_NAME, X, 4.0 * X + 100.0 * X**5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"fit_dev_mv", "a2_rel", "a5_rel", "cal_bias_lsb", "gain"}
    assert float(figures["gain"]) == pytest.approx(4.0, rel=0.01)


def test_missing_file_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) != 0
    assert capsys.readouterr().out == ""
    with pytest.raises(MeasurementError):
        read_points(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "0.1 0.4\n0.2\n",
    "0.1 0.4 0.5\n" * 31,
    "".join(f"{x} nan\n" for x in X),
    "".join(f"{x} abc\n" for x in X),
    "".join(f"{x} {4 * x}\n" for x in X[:5]),
    "".join(f"0.01 {4 * x}\n" for x in X),
])
def test_garbled_file_fails(tmp_path, capsys, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_points(path)
    assert main([str(path)]) != 0
    assert capsys.readouterr().out == ""

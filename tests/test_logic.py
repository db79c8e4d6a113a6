import shutil

import numpy as np
import pytest

from viepipe import logic, logic_bench, logic_reset, words
from viepipe.logic import LogicError
from viepipe.logic_reset import ResetTestError

@pytest.fixture(scope="module")
def patterns():
    return logic.sequence(logic.SAMPLES)


def test_every_aligned_block_holds_every_pattern(patterns):
    assert patterns.shape == (logic.SAMPLES,)
    blocks = np.sort(patterns.reshape(-1, 8), axis=1)
    assert (blocks == np.arange(8)).all()
    # the order changes from block to block
    assert len({tuple(block) for block in patterns[:800].reshape(-1, 8)}) > 20


def test_sequence_prefix_and_range(patterns):
    assert np.array_equal(logic.sequence(16), patterns[:16])
    with pytest.raises(LogicError):
        logic.sequence(logic.SAMPLES + 1)


def test_sequences_have_no_cross_moments(patterns):
    bits = words.pattern_bits(patterns)
    for first, second in ((0, 1), (0, 2), (1, 2)):
        assert np.sum(bits[:, first] * bits[:, second]) == 0
    assert np.sum(bits.prod(axis=1)) == 0


@pytest.mark.parametrize("gain, cubic", [(1991.0, 0.0), (1990.75, 0.25), (2101.5, -4.5)])
def test_calibration_gives_the_words_of_a_known_transfer(patterns, gain, cubic):
    residues = words.calibration_residues(logic_bench.levels_of(gain, cubic), patterns, 0.0, 1)
    assert logic.calibrate(residues) == (words.alpha1_word(gain), words.alpha3_word(cubic))


def test_calibration_pairs_residues_with_their_own_patterns(patterns):
    # the same cubic read one sample late gives nothing like its words
    residues = words.calibration_residues(logic_bench.levels_of(1950.5, 2.5), patterns, 0.0, 1)
    alpha1, alpha3 = logic.calibrate(np.roll(residues, 1))
    assert abs(alpha1 - words.alpha1_word(1950.5)) > 1000


def test_calibration_rounds_and_clamps_as_defined(patterns):
    residues = np.random.default_rng(2).integers(-8192, 8192, logic.SAMPLES)
    assert logic.calibrate(residues) == logic_bench.exact_words(residues, patterns)
    assert logic.calibrate(8191 * words.pattern_bits(patterns).prod(axis=1)) == (262143, -32768)


def test_calibration_needs_every_sample():
    with pytest.raises(LogicError):
        logic.calibrate(np.zeros(1000, dtype=int))
    with pytest.raises(LogicError):
        logic.calibrate(np.full(logic.SAMPLES, 9000))


@pytest.mark.parametrize("gain, cubic", [(1991.2, 2.93), (2100.0, -5.1)])
def test_conversion_matches_the_reference(gain, cubic):
    rng = np.random.default_rng(4)
    flash, residues = rng.integers(0, 9, 5000), rng.integers(-8192, 8192, 5000)
    trim = words.alpha1_word(gain), words.alpha3_word(cubic)
    difference = np.abs(logic.convert(flash, residues, *trim) - words.output_code(flash, residues, *trim))
    assert difference.max() <= 1
    assert np.count_nonzero(difference) <= 5


def test_nominal_words_recombine_exactly():
    flash = np.array([0, 0, 4, 4, 4, 8, 8, 3])
    residues = np.array([-8192, 31, 32, -32, -33, 8191, 4000, 100])
    codes = logic.convert(flash, residues, words.NOMINAL_ALPHA1, 0)
    assert codes.tolist() == [0, 0, 513, 512, 511, 1023, 1023, 386]


def test_new_words_take_effect_without_a_reset(tmp_path):
    rng = np.random.default_rng(6)
    flash, residues = rng.integers(0, 9, 2000), rng.integers(-8192, 8192, 2000)
    logic.write_numbers(tmp_path / "samples.txt", np.stack([flash, residues], axis=1))
    lines = logic.run([f"reset {logic.RESET_CYCLES}", f"words {words.NOMINAL_ALPHA1} 0", "settle 1000",
                       "words 96000 1280", "settle 1000", "convert samples.txt codes.txt"], tmp_path)
    assert logic.fields(lines[2], "settle")["cycles"] > 100
    difference = np.abs(logic.read_codes(tmp_path, len(flash)) - words.output_code(flash, residues, 96000, 1280))
    assert difference.max() <= 1


def test_conversion_rejects_bad_samples():
    with pytest.raises(LogicError):
        logic.convert([9], [0], words.NOMINAL_ALPHA1, 0)
    with pytest.raises(LogicError):
        logic.convert([1, 2], [0], words.NOMINAL_ALPHA1, 0)


def test_garbled_harness_lines_fail():
    assert logic.fields(["settle", "cycles", "12"], "settle") == {"cycles": 12}
    with pytest.raises(LogicError):
        logic.fields(["settle", "cycles", "x"], "settle")
    with pytest.raises(LogicError):
        logic.fields(["reset", "cal", "0"], "settle")


# reset test in Icarus

LOG = """unknown_bit dout[0]
unknown_bit cal
reset_test outputs 50 cycles 300 unknown 2 dout_valid 1
"""


def test_reset_log_counts_unknown_outputs():
    assert logic_reset.parse(LOG) == 2
    assert logic_reset.parse("reset_test outputs 50 cycles 300 unknown 0 dout_valid 1\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "unknown_bit cal\nreset_test outputs 50 cycles 300 unknown 0 dout_valid 1\n",
    "reset_test outputs 50 cycles 300 unknown two dout_valid 1\n",
    "reset_test outputs 50 cycles 300\n",
    LOG + LOG,
])
def test_garbled_reset_log_fails(log):
    with pytest.raises(ResetTestError):
        logic_reset.parse(log)


def test_reset_main_prints_the_figure_or_fails(tmp_path, capsys):
    log = tmp_path / "reset.log"
    log.write_text(LOG)
    assert logic_reset.main(["--log", str(log)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "unknown_outputs = 2"
    assert logic_reset.main(["--log", str(tmp_path / "missing.log")]) != 0


def test_reset_test_finds_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl, ignore=shutil.ignore_patterns("sim"))
    assert logic_reset.parse(logic_reset.run(tmp_path / "clean", rtl)) == 0
    correction = rtl / "viepipe_correction.sv"
    text = correction.read_text()
    assert "      dout       <= '0;\n" in text
    correction.write_text(text.replace("      dout       <= '0;\n", "", 1))
    assert logic_reset.parse(logic_reset.run(tmp_path / "broken", rtl)) == 10


# logic bench

def test_levels_follow_the_residue_sign():
    levels = logic_bench.levels_of(2000.0, 1.0, offset=5.0)
    # pattern 7 is t = (+1, +1, +1), so S = 3 and u = -3
    assert levels[7] == 5.0 - 6000.0 - 27.0
    assert levels[0] == 5.0 + 6000.0 + 27.0
    assert levels[1] == 5.0 + 2000.0 + 1.0


@pytest.fixture(scope="module")
def bench():
    return logic_bench.Bench()


def test_missing_model_cases_count_as_failures(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "CASES", tmp_path)
    bench.failures = 0
    bench.all()
    out = capsys.readouterr().out
    assert bench.failures == 2
    assert "calibration_tt.toml is missing" in out


@pytest.mark.parametrize("text", [
    'name = "tt"\nlevels = [1, 2, 3, 4, 5, 6, 7, 8]\n',
    'name = "tt"\nsource = "x"\nlevels = [1, 2]\nnoise = 1\nseed = 1\nalpha1 = 2000.0\nalpha3 = 1.0\n',
    'name = tt\n',
])
def test_garbled_model_case_fails(bench, tmp_path, capsys, text):
    path = tmp_path / "calibration_tt.toml"
    path.write_text(text)
    bench.failures = 0
    bench.run("model case tt", lambda: bench.model_case(path))
    assert bench.failures == 1
    assert "FAIL" in capsys.readouterr().out


def test_model_case_is_judged_at_the_range_edge(bench, tmp_path, capsys):
    path = tmp_path / "calibration_tt.toml"
    levels = ", ".join(f"{level:.3f}" for level in logic_bench.levels_of(1991.2, 2.93))
    case = f'name = "tt"\nsource = "test"\nlevels = [{levels}]\nnoise = 9.5\nseed = 7\nalpha3 = 2.93\n'
    path.write_text(case + "alpha1 = 1991.2\n")
    bench.failures = 0
    bench.run("model case tt", lambda: bench.model_case(path))
    assert bench.failures == 0
    # a gain 0.1% away from the words moves the edge by about 0.064 LSB, and 0.3% by about 0.19
    path.write_text(case + "alpha1 = 1997.2\n")
    bench.run("model case tt", lambda: bench.model_case(path))
    assert bench.failures == 1

"""Self-checking bench of the correction logic in Verilator, against the word formats and the model's cases."""

import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from viepipe import logic, words
from viepipe.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REQUIRED_CASES = ("tt",)
CASE_COUNT = 2
EDGE_LIMIT_LSB = 0.1
OFF_BY_ONE_LIMIT = 0.005
CASE_KEYS = ("name", "source", "levels", "noise", "seed", "alpha1", "alpha3")

# input thresholds of flash9 in DAC units (delta/4), and the full scale of +-16 units
THRESHOLDS = np.array([-14, -10, -6, -2, 2, 6, 10, 14])
UNITS = -words.pattern_bits(np.arange(8)).sum(axis=1)
CUBES = words.pattern_bits(np.arange(8)).prod(axis=1)


class CaseError(ValueError):
    """A model case file that can't be used."""


def levels_of(gain, cubic, offset=0.0, square=0.0):
    """Noise-free residue of each pattern for r = offset + gain u + square u^2 + cubic u^3 at u = -S."""
    return offset + gain * UNITS + square * UNITS**2 + cubic * UNITS**3


def exact_words(residues, patterns):
    """Trim words that the estimator must give for these residues: the definition, in integers."""
    bits = words.pattern_bits(patterns)
    residues = np.asarray(residues, dtype=np.int64)
    cubic_sum = int(np.sum(residues * bits.prod(axis=1)))
    linear_sum = int(np.sum(residues * bits.sum(axis=1)))
    scale = 6 * len(residues) // 2**words.TRIM_FRACTION
    alpha3 = (-cubic_sum + scale // 2) // scale
    alpha1 = (7 * cubic_sum - 2 * linear_sum + scale // 2) // scale
    alpha1 = min(max(alpha1, 0), 2**words.ALPHA1_BITS - 1)
    alpha3 = min(max(alpha3, -(2 ** (words.ALPHA3_BITS - 1))), 2 ** (words.ALPHA3_BITS - 1) - 1)
    return alpha1, alpha3


def sine_samples(gain, cubic, count=400, amplitude=15.0, cycles=37.3):
    """Flash counts and residue words of a sine at the stage input (DAC units) through a known residue transfer."""
    units = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    flash = np.sum(units[:, None] > THRESHOLDS, axis=1)
    residue = units - 4 * (flash - 4)
    steps = gain * residue + cubic * residue**3
    return flash, words.residue_word(steps * words.RESIDUE_LSB)


def compare_codes(found, expected):
    """Largest difference and count of samples off by one code."""
    difference = np.abs(np.asarray(found) - np.asarray(expected))
    return int(difference.max(initial=0)), int(np.count_nonzero(difference == 1))


def read_case(path):
    try:
        case = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path.name}: {error}") from None
    missing = [key for key in CASE_KEYS if key not in case]
    if missing:
        raise CaseError(f"{path.name}: missing {', '.join(missing)}")
    if len(case["levels"]) != 8:
        raise CaseError(f"{path.name}: levels needs 8 values")
    return case


class Bench:
    def __init__(self):
        self.failures = 0
        self.patterns = logic.sequence(logic.SAMPLES)

    def report(self, name, passed, message):
        if not passed:
            self.failures += 1
        print(f"# {'pass' if passed else 'FAIL'} {name}: {message}")

    def run(self, name, check):
        try:
            passed, message = check()
        except (LogicError, OSError, LookupError, ValueError) as error:
            passed, message = False, str(error)
        self.report(name, passed, message)

    def words_within(self, levels, gain, cubic, noise=0.0, seed=1):
        residues = words.calibration_residues(levels, self.patterns, noise, seed)
        found = logic.calibrate(residues)
        wanted = (words.alpha1_word(gain), words.alpha3_word(cubic))
        passed = all(abs(a - b) <= 1 for a, b in zip(found, wanted))
        return passed, f"alpha1_est {found[0]} (want {wanted[0]}), alpha3_est {found[1]} (want {wanted[1]})"

    # cases

    def sequence(self):
        blocks = np.sort(self.patterns.reshape(-1, 8), axis=1)
        complete = int(np.count_nonzero((blocks == np.arange(8)).all(axis=1)))
        return complete == len(blocks), f"{complete} of {len(blocks)} blocks of 8 hold every pattern once"

    def linear(self):
        return self.words_within(levels_of(1991.0, 0.0), 1991.0, 0.0)

    def cubic(self):
        results = [self.words_within(levels_of(gain, cubic), gain, cubic)
                   for gain, cubic in ((1990.75, 0.25), (1950.5, 2.5), (2101.5, -4.5))]
        return all(passed for passed, _ in results), "; ".join(message for _, message in results)

    def even_orders(self):
        return self.words_within(levels_of(1950.5, 2.5, offset=41.0, square=13.0), 1950.5, 2.5)

    def rounding(self):
        rng = np.random.default_rng(11)
        sets = [rng.integers(-8192, 8192, logic.SAMPLES),
                words.calibration_residues(levels_of(2033.3, -3.7, offset=5.2), self.patterns, 9.5, 3),
                words.calibration_residues(-8191.0 * CUBES, self.patterns, 0.0, 1),
                words.calibration_residues(8191.0 * CUBES, self.patterns, 0.0, 1)]
        found = [logic.calibrate(residues) for residues in sets]
        wanted = [exact_words(residues, self.patterns) for residues in sets]
        return found == wanted, f"estimator {found}, exact {wanted}"

    def model_case(self, path):
        case = read_case(path)
        residues = words.calibration_residues(case["levels"], self.patterns, case["noise"], case["seed"])
        alpha1, alpha3 = logic.calibrate(residues)
        error = words.edge_error_lsb(alpha1, alpha3, case["alpha1"], case["alpha3"])
        return error <= EDGE_LIMIT_LSB, (f"alpha1_est {alpha1}, alpha3_est {alpha3}, edge error {error:.4f} LSB "
                                         f"against alpha1 {case['alpha1']}, alpha3 {case['alpha3']} ({case['source']})")

    def restored(self):
        gain, cubic = 1991.2, 2.93
        residues = words.calibration_residues(levels_of(gain, cubic), self.patterns, 9.5, 7)
        flash, samples = sine_samples(gain, cubic)
        with tempfile.TemporaryDirectory() as folder:
            logic.write_numbers(Path(folder) / "residues.txt", residues)
            logic.write_numbers(Path(folder) / "samples.txt", np.stack([flash, samples], axis=1))
            lines = logic.run([f"reset {logic.RESET_CYCLES}",
                               f"calibrate residues.txt patterns.txt {logic.CALIBRATION_LIMIT}",
                               f"reset {logic.RESET_CYCLES}", "words saved", f"settle {logic.SETTLE_LIMIT}",
                               "convert samples.txt codes.txt"], folder)
            calibration = logic.fields(lines[1], "calibration")
            logic.check_calibration(calibration, logic.SAMPLES)
            after_reset = logic.fields(lines[2], "reset")
            settle = logic.fields(lines[3], "settle")
            codes = logic.read_codes(folder, len(flash))

        saved = calibration["alpha1_est"], calibration["alpha3_est"]
        cleared = not any(after_reset.values())
        largest, off = compare_codes(codes, words.output_code(flash, samples, *saved))
        passed = cleared and settle["cycles"] > 0 and largest <= 1 and off <= OFF_BY_ONE_LIMIT * len(codes)
        return passed, (f"words {saved} saved, reset clears outputs: {cleared}, dout_valid after {settle['cycles']} "
                        f"cycles, {len(codes)} codes, largest difference {largest}, {off} off by one")

    def random_codes(self):
        rng = np.random.default_rng(5)
        count = 20000
        messages, passed = [], True
        for gain, cubic in ((1991.2, 2.93), (2100.0, -5.1), (1500.0, 20.0)):
            trim = words.alpha1_word(gain), words.alpha3_word(cubic)
            flash, residues = rng.integers(0, 9, count), rng.integers(-8192, 8192, count)
            largest, off = compare_codes(logic.convert(flash, residues, *trim), words.output_code(flash, residues, *trim))
            passed = passed and largest <= 1 and off <= OFF_BY_ONE_LIMIT * count
            messages.append(f"words {trim}: largest difference {largest}, {off} of {count} off by one")
        return passed, "; ".join(messages)

    def correction_off(self):
        rng = np.random.default_rng(9)
        residues = np.concatenate([np.arange(-8192, 8192, 32), rng.integers(-8192, 8192, 2000)])
        flash = rng.integers(0, 9, len(residues))
        codes = logic.convert(flash, residues, words.NOMINAL_ALPHA1, 0)
        expected = np.clip(128 * flash + (residues + 32) // 64, 0, 1023)
        wrong = int(np.count_nonzero(codes != expected))
        return wrong == 0, f"{len(codes)} codes against 128 p + r/64 rounded half up, {wrong} differ"

    def all(self):
        self.run("sequence", self.sequence)
        self.run("linear", self.linear)
        self.run("cubic", self.cubic)
        self.run("offset and second order", self.even_orders)
        self.run("rounding and clamps", self.rounding)

        found = sorted(CASES.glob("calibration_*.toml"))
        for path in found:
            self.run(f"model case {path.stem.removeprefix('calibration_')}", lambda path=path: self.model_case(path))
        names = {path.stem.removeprefix("calibration_") for path in found}
        absent = [name for name in REQUIRED_CASES if name not in names]
        for name in absent:
            self.report(f"model case {name}", False, f"tests/cases/calibration_{name}.toml is missing")
        for _ in range(CASE_COUNT - len(found) - len(absent)):
            self.report("model case", False, f"{CASE_COUNT} model cases needed, {len(found)} found")

        self.run("restored words", self.restored)
        self.run("random codes", self.random_codes)
        self.run("correction off", self.correction_off)


def main():
    try:
        logic.build()
        bench = Bench()
        bench.all()
    except LogicError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {bench.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

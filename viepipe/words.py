"""Digital words that cross between the stage, the correction logic and the model.

The residue word r is the back end's reading of the amplifier output, 14-bit two's complement
with 1.2 V / 2^14 a step, so one DAC unit (delta/4 at the input, delta at the output) is 2048
steps at the nominal gain of 4. The trim words hold the residue transfer r = alpha1 u + alpha3 u^3,
where u is the residue in DAC units at the stage input.
"""

import numpy as np

DELTA = 0.150
UNIT = DELTA / 4
LSB10 = 1.2 / 1024

RESIDUE_BITS = 14
RESIDUE_LSB = 1.2 / 2**RESIDUE_BITS
UNIT_STEPS = 2048

ALPHA1_BITS = 18
ALPHA3_BITS = 16
TRIM_FRACTION = 6

CODE_BITS = 10
CODES_PER_UNIT = 32
CODES_PER_FLASH_STEP = 128

NOMINAL_ALPHA1 = UNIT_STEPS << TRIM_FRACTION


class WordError(ValueError):
    """A value that does not fit its word."""


def residue_word(volts):
    """14-bit residue word of a differential amplifier output, rounded and clipped at the back end's range."""
    steps = np.floor(np.asarray(volts, dtype=float) / RESIDUE_LSB + 0.5)
    limit = 2 ** (RESIDUE_BITS - 1)
    return np.clip(steps, -limit, limit - 1).astype(np.int64)


def alpha1_word(gain):
    """Unsigned 18-bit word, 6 fractional bits, of alpha1 in residue steps per DAC unit."""
    word = int(np.floor(gain * 2**TRIM_FRACTION + 0.5))
    if not 0 < word < 2**ALPHA1_BITS:
        raise WordError(f"alpha1 = {gain} does not fit {ALPHA1_BITS} unsigned bits")
    return word


def alpha3_word(cubic):
    """Signed 16-bit word, 6 fractional bits, of alpha3 in residue steps per DAC unit cubed."""
    word = int(np.floor(cubic * 2**TRIM_FRACTION + 0.5))
    if not -(2 ** (ALPHA3_BITS - 1)) <= word < 2 ** (ALPHA3_BITS - 1):
        raise WordError(f"alpha3 = {cubic} does not fit {ALPHA3_BITS} signed bits")
    return word


def alpha_values(alpha1, alpha3):
    """Real values of a pair of trim words."""
    return alpha1 / 2**TRIM_FRACTION, alpha3 / 2**TRIM_FRACTION


def pattern_bits(pattern):
    """Sequence values t1, t2, t3 (each +1 or -1) of a pattern number t1 + 2 t2 + 4 t3 with bit 1 for +1."""
    pattern = np.asarray(pattern)
    return np.stack([2 * ((pattern >> index) & 1) - 1 for index in range(3)], axis=-1)


def corrected_units(residue, alpha1, alpha3):
    """Residue in DAC units after the correction u = v - (alpha3/alpha1) v^3 with v = r/alpha1, from trim words."""
    return inverse_cubic(residue, *alpha_values(alpha1, alpha3))


def inverse_cubic(residue, gain, cubic):
    """The correction with real coefficients."""
    first = np.asarray(residue, dtype=float) / gain
    return first - cubic / gain * first**3


def edge_error_lsb(alpha1, alpha3, gain, cubic, edge=2.0):
    """Largest error of the corrected residue at u = +-edge, in 10-bit LSB, of trim words against real coefficients.

    The residue is the one that the real coefficients give there, r = gain u + cubic u^3.
    """
    errors = []
    for units in (edge, -edge):
        residue = gain * units + cubic * units**3
        errors.append(abs(float(corrected_units(residue, alpha1, alpha3) - inverse_cubic(residue, gain, cubic))))
    return CODES_PER_UNIT * max(errors)


def calibration_residues(levels, patterns, noise, seed):
    """Residue words of a calibration run: the noise-free level of each sample's pattern (residue steps),
    Gaussian noise of the given rms (residue steps, numpy's default generator with the seed), then the back end."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (8,):
        raise WordError("a calibration needs one level for each of the 8 patterns")
    patterns = np.asarray(patterns)
    steps = levels[patterns] + noise * np.random.default_rng(seed).standard_normal(patterns.shape)
    return residue_word(steps * RESIDUE_LSB)


def output_code(flash, residue, alpha1, alpha3):
    """10-bit output of the recombination 128 p + 32 u, rounded half up and clipped (real-number reference)."""
    value = CODES_PER_FLASH_STEP * np.asarray(flash) + CODES_PER_UNIT * corrected_units(residue, alpha1, alpha3)
    return np.clip(np.floor(value + 0.5), 0, 2**CODE_BITS - 1).astype(np.int64)
